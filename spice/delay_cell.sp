* Delay cell
.subckt delay_cell in out load_0 load_1 load_2 load_3 load_4 vdd vss

* Inverter pair
Nmid_p mid in vdd vdd pmos_lvt l=20n nfin=9 $ 9 fins keep a fully loaded mid near an 80 ps edge
Nmid_n mid in vss vss nmos_lvt l=20n nfin=8 $ ratio sets equal rise and fall steps
Nout_p out mid vdd vdd pmos_lvt l=20n nfin=4 $ drives the next cell, whose load never changes
Nout_n out mid vss vss nmos_lvt l=20n nfin=4 $ equal to the p side

* Buffer the load enables
* The varactor channel charge flows through these inverters on every edge, so they grow with the
* weight and keep it off the code lines.
Nen0_p load0_b load_0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin for the single unit
Nen0_n load0_b load_0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin for the single unit
Nen0_tp load0_t load0_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin for the single unit
Nen0_tn load0_t load0_b vss vss nmos_lvt l=20n nfin=1 $ 1 fin for the single unit
Nen1_p load1_b load_1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, in step with the weight
Nen1_n load1_b load_1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins, in step with the weight
Nen1_tp load1_t load1_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, in step with the weight
Nen1_tn load1_t load1_b vss vss nmos_lvt l=20n nfin=2 $ 2 fins, in step with the weight
Nen2_p load2_b load_2 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins, in step with the weight
Nen2_n load2_b load_2 vss vss nmos_lvt l=20n nfin=4 $ 4 fins, in step with the weight
Nen2_tp load2_t load2_b vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins, in step with the weight
Nen2_tn load2_t load2_b vss vss nmos_lvt l=20n nfin=4 $ 4 fins, in step with the weight
Nen3_p load3_b load_3 vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins, in step with the weight
Nen3_n load3_b load_3 vss vss nmos_lvt l=20n nfin=8 $ 8 fins, in step with the weight
Nen3_tp load3_t load3_b vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins, in step with the weight
Nen3_tn load3_t load3_b vss vss nmos_lvt l=20n nfin=8 $ 8 fins, in step with the weight
Nen4_p load4_b load_4 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin, in step with the weight
Nen4_n load4_b load_4 vss vss nmos_lvt l=20n nfin=1 $ 1 fin, in step with the weight
Nen4_tp load4_t load4_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin, in step with the weight
Nen4_tn load4_t load4_b vss vss nmos_lvt l=20n nfin=1 $ 1 fin, in step with the weight

* Varactors on mid
* Every load sits on mid, so the output edge and with it the next cell do not depend on the code.
* An n and a p varactor of equal size slow the rising and the falling edge alike.
Ncap0_n load0_b mid load0_b vss nmos_lvt l=20n nfin=22 $ 22 fins a unit: about 1.2 ps a code at typical
Ncap0_p load0_t mid load0_t vdd pmos_lvt l=20n nfin=22 $ equal to the n varactor
Ncap1_n load1_b mid load1_b vss nmos_lvt l=20n nfin=44 $ 44 fins, 2 units
Ncap1_p load1_t mid load1_t vdd pmos_lvt l=20n nfin=44 $ 44 fins, 2 units
Ncap2_n load2_b mid load2_b vss nmos_lvt l=20n nfin=88 $ 88 fins, 4 units
Ncap2_p load2_t mid load2_t vdd pmos_lvt l=20n nfin=88 $ 88 fins, 4 units
Ncap3_n load3_b mid load3_b vss nmos_lvt l=20n nfin=176 $ 176 fins, 8 units
Ncap3_p load3_t mid load3_t vdd pmos_lvt l=20n nfin=176 $ 176 fins, 8 units
Ncap4_n load4_b mid load4_b vss nmos_lvt l=20n nfin=22 $ 22 fins, 1 unit
Ncap4_p load4_t mid load4_t vdd pmos_lvt l=20n nfin=22 $ 22 fins, 1 unit

* Wire loads
Cw_mid mid 0 {cwire*cscale}
Cw_load0_b load0_b 0 {cwire*cscale}
Cw_load0_t load0_t 0 {cwire*cscale}
Cw_load1_b load1_b 0 {cwire*cscale}
Cw_load1_t load1_t 0 {cwire*cscale}
Cw_load2_b load2_b 0 {cwire*cscale}
Cw_load2_t load2_t 0 {cwire*cscale}
Cw_load3_b load3_b 0 {cwire*cscale}
Cw_load3_t load3_t 0 {cwire*cscale}
Cw_load4_b load4_b 0 {cwire*cscale}
Cw_load4_t load4_t 0 {cwire*cscale}
.ends delay_cell
