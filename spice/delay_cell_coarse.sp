* Delay cell, one coarse load
.subckt delay_cell_coarse in out load vdd vss start=0 code=0

* Inverter chain
* m1 to m4 carry equal loads and switch in alternate directions, so every edge is pulled through two
* loaded nodes by n devices and through two by p devices. The cell inverts, and the line pairs it
* with a twin of the same code that cancels what is left of its rise and fall difference.
* Four loaded nodes rather than two keep each node's edge short enough that the first, narrow
* strobe pulse after the static preamble survives the line and the deskew at full code.
Nm1_p m1 in vdd vdd pmos_lvt l=20n nfin=9 $ 9 fins set a line step near 1.2 ps at typical
Nm1_n m1 in vss vss nmos_lvt l=20n nfin=8 $ ratio sets equal rise and fall steps at typical
Nm2_p m2 m1 vdd vdd pmos_lvt l=20n nfin=9 $ equal to the m1 driver, so m2 mirrors m1
Nm2_n m2 m1 vss vss nmos_lvt l=20n nfin=8 $ equal to the m1 driver
Nm3_p m3 m2 vdd vdd pmos_lvt l=20n nfin=9 $ equal to the m1 driver
Nm3_n m3 m2 vss vss nmos_lvt l=20n nfin=8 $ equal to the m1 driver
Nm4_p m4 m3 vdd vdd pmos_lvt l=20n nfin=9 $ equal to the m1 driver
Nm4_n m4 m3 vss vss nmos_lvt l=20n nfin=8 $ equal to the m1 driver
Nout_p out m4 vdd vdd pmos_lvt l=20n nfin=4 $ drives the next cell, whose input never changes
Nout_n out m4 vss vss nmos_lvt l=20n nfin=4 $ equal to the p side

* Buffer the load enable
Nen_p load_b load vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins for 32 units, as in the binary cell
Nen_n load_b load vss vss nmos_lvt l=20n nfin=16 $ 16 fins for 32 units
Nen_tp load_t load_b vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins for 32 units
Nen_tn load_t load_b vss vss nmos_lvt l=20n nfin=16 $ 16 fins for 32 units

* Varactors on m1 to m4
* 32 units of the binary cell, one more than its full code, so a pair of these cells is one step
* more than a binary pair at full code.
Ncap_m1_n load_b m1 load_b vss nmos_lvt l=20n nfin=64 $ 64 fins, 32 units
Ncap_m1_p load_t m1 load_t vdd pmos_lvt l=20n nfin=64 $ equal to the n varactor
Ncap_m2_n load_b m2 load_b vss nmos_lvt l=20n nfin=64 $ 64 fins, 32 units
Ncap_m2_p load_t m2 load_t vdd pmos_lvt l=20n nfin=64 $ equal to the n varactor
Ncap_m3_n load_b m3 load_b vss nmos_lvt l=20n nfin=64 $ 64 fins, 32 units
Ncap_m3_p load_t m3 load_t vdd pmos_lvt l=20n nfin=64 $ equal to the n varactor
Ncap_m4_n load_b m4 load_b vss nmos_lvt l=20n nfin=64 $ 64 fins, 32 units
Ncap_m4_p load_t m4 load_t vdd pmos_lvt l=20n nfin=64 $ equal to the n varactor

* Wire loads
Cw_m1 m1 0 {cwire*cscale}
Cw_m2 m2 0 {cwire*cscale}
Cw_m3 m3 0 {cwire*cscale}
Cw_m4 m4 0 {cwire*cscale}
Cw_load_b load_b 0 {cwire*cscale}
Cw_load_t load_t 0 {cwire*cscale}

* Start state
* As in the binary cell, start is the level of in and code the level of load at time zero.
.nodeset v(m1)={vdd*(1-start)} v(m2)={vdd*start} v(m3)={vdd*(1-start)} v(m4)={vdd*start} v(out)={vdd*(1-start)}
.nodeset v(load_b)={vdd*(1-code)} v(load_t)={vdd*code}
.ends delay_cell_coarse
