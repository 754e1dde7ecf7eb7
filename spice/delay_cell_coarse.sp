* Delay cell, one coarse load
.subckt delay_cell_coarse in out load vdd vss

* Inverter chain
* m1 and m2 carry equal loads and switch in opposite directions, so every edge sees one n-pulled and
* one p-pulled loaded node. The cell inverts, and the line pairs it with a twin of the same code
* that cancels what is left of its rise and fall difference.
Nm1_p m1 in vdd vdd pmos_lvt l=20n nfin=9 $ 9 fins set a line step near 1.2 ps at typical with 4-fin units
Nm1_n m1 in vss vss nmos_lvt l=20n nfin=8 $ ratio sets equal rise and fall steps at typical
Nm2_p m2 m1 vdd vdd pmos_lvt l=20n nfin=9 $ equal to the m1 driver, so m2 mirrors m1
Nm2_n m2 m1 vss vss nmos_lvt l=20n nfin=8 $ equal to the m1 driver
Nout_p out m2 vdd vdd pmos_lvt l=20n nfin=4 $ drives the next cell, whose input never changes
Nout_n out m2 vss vss nmos_lvt l=20n nfin=4 $ equal to the p side

* Buffer the load enable
Nen_p load_b load vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins for 32 units, as in the binary cell
Nen_n load_b load vss vss nmos_lvt l=20n nfin=16 $ 16 fins for 32 units
Nen_tp load_t load_b vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins for 32 units
Nen_tn load_t load_b vss vss nmos_lvt l=20n nfin=16 $ 16 fins for 32 units

* Varactors on m1 and m2
* 32 units of the binary cell, one more than its full code, so a pair of these cells is one step
* more than a binary pair at full code.
Ncap_m1_n load_b m1 load_b vss nmos_lvt l=20n nfin=128 $ 128 fins, 32 units
Ncap_m1_p load_t m1 load_t vdd pmos_lvt l=20n nfin=128 $ equal to the n varactor
Ncap_m2_n load_b m2 load_b vss nmos_lvt l=20n nfin=128 $ 128 fins, 32 units
Ncap_m2_p load_t m2 load_t vdd pmos_lvt l=20n nfin=128 $ equal to the n varactor

* Wire loads
Cw_m1 m1 0 {cwire*cscale}
Cw_m2 m2 0 {cwire*cscale}
Cw_load_b load_b 0 {cwire*cscale}
Cw_load_t load_t 0 {cwire*cscale}
.ends delay_cell_coarse
