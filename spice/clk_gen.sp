* Clock generator
.subckt clk_gen in ck_e ckb_e ck_o ckb_o vdd vss start=0

* Split into true and complement
Nsplit_p in_b in vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives the 8-fin true driver
Nsplit_n in_b in vss vss nmos_lvt l=20n nfin=3 $ equal to the p side
Npass_n in_t vdd in vss nmos_lvt l=20n nfin=2 $ pass gate matches the delay of the split inverter
Npass_p in_t vss in vdd pmos_lvt l=20n nfin=2 $ pass gate p half

* Second stage
* Each branch is sized to its outputs' load, so both run at a fanout near 3.
Nbuf_t_p true in_b vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives the ckb_e and ck_o inverters, 24 fins
Nbuf_t_n true in_b vss vss nmos_lvt l=20n nfin=4 $ equal to the p side
Nbuf_c_p comp in_t vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the ck_e and ckb_o inverters, 12 fins
Nbuf_c_n comp in_t vss vss nmos_lvt l=20n nfin=2 $ equal to the p side

* Align true and complement
Nx_tc_p comp true vdd vdd pmos_lvt l=20n nfin=1 $ weak cross pair pulls the edges together
Nx_tc_n comp true vss vss nmos_lvt l=20n nfin=1 $ weak
Nx_ct_p true comp vdd vdd pmos_lvt l=20n nfin=1 $ weak
Nx_ct_n true comp vss vss nmos_lvt l=20n nfin=1 $ weak

* Even phase
Nck_e_p ck_e comp vdd vdd pmos_lvt l=20n nfin=3 $ 3 dff clock pins and the divider, 18 gate fins
Nck_e_n ck_e comp vss vss nmos_lvt l=20n nfin=3 $ equal to the p side
Nckb_e_p ckb_e true vdd vdd pmos_lvt l=20n nfin=9 $ even and error slicers and the divider, 56 gate fins
Nckb_e_n ckb_e true vss vss nmos_lvt l=20n nfin=9 $ equal to the p side

* Odd phase
Nck_o_p ck_o true vdd vdd pmos_lvt l=20n nfin=3 $ 5 dff clock pins, 20 gate fins
Nck_o_n ck_o true vss vss nmos_lvt l=20n nfin=3 $ equal to the p side
Nckb_o_p ckb_o comp vdd vdd pmos_lvt l=20n nfin=3 $ odd slicer, 18 gate fins
Nckb_o_n ckb_o comp vss vss nmos_lvt l=20n nfin=3 $ equal to the p side

* Wire loads
Cw_in_b in_b 0 {cwire*cscale}
Cw_in_t in_t 0 {cwire*cscale}
Cw_true true 0 {cwire*cscale}
Cw_comp comp 0 {cwire*cscale}

* Start state, from the level of in at time zero
.nodeset v(in_b)={vdd*(1-start)} v(in_t)={vdd*start} v(true)={vdd*start} v(comp)={vdd*(1-start)}
.nodeset v(ck_e)={vdd*start} v(ckb_e)={vdd*(1-start)} v(ck_o)={vdd*(1-start)} v(ckb_o)={vdd*start}
.ends clk_gen
