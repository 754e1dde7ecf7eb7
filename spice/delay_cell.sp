* Delay cell, binary loads
.subckt delay_cell in out load_0 load_1 load_2 load_3 load_4 vdd vss start=0 code=0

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

* Buffer the load enables
* The varactor channel charge flows through these inverters on every edge, so they grow with the
* weight. The quarters on rising and falling nodes move in opposite directions and mostly cancel here.
Nen0_p load0_b load_0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin for the single unit
Nen0_n load0_b load_0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin for the single unit
Nen0_tp load0_t load0_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin for the single unit
Nen0_tn load0_t load0_b vss vss nmos_lvt l=20n nfin=1 $ 1 fin for the single unit
Nen1_p load1_b load_1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin for 2 units
Nen1_n load1_b load_1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin for 2 units
Nen1_tp load1_t load1_b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin for 2 units
Nen1_tn load1_t load1_b vss vss nmos_lvt l=20n nfin=1 $ 1 fin for 2 units
Nen2_p load2_b load_2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins for 4 units
Nen2_n load2_b load_2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins for 4 units
Nen2_tp load2_t load2_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins for 4 units
Nen2_tn load2_t load2_b vss vss nmos_lvt l=20n nfin=2 $ 2 fins for 4 units
Nen3_p load3_b load_3 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins for 8 units
Nen3_n load3_b load_3 vss vss nmos_lvt l=20n nfin=4 $ 4 fins for 8 units
Nen3_tp load3_t load3_b vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins for 8 units
Nen3_tn load3_t load3_b vss vss nmos_lvt l=20n nfin=4 $ 4 fins for 8 units
Nen4_p load4_b load_4 vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins for 16 units
Nen4_n load4_b load_4 vss vss nmos_lvt l=20n nfin=8 $ 8 fins for 16 units
Nen4_tp load4_t load4_b vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins for 16 units
Nen4_tn load4_t load4_b vss vss nmos_lvt l=20n nfin=8 $ 8 fins for 16 units

* Varactors on m1 to m4
* A unit is an n and a p varactor of 2 fins on each inner node, about half a step of the line,
* because both cells of a pair carry the same code.
Ncap0_m1_n load0_b m1 load0_b vss nmos_lvt l=20n nfin=2 $ 2 fins, one unit
Ncap0_m1_p load0_t m1 load0_t vdd pmos_lvt l=20n nfin=2 $ equal to the n varactor
Ncap0_m2_n load0_b m2 load0_b vss nmos_lvt l=20n nfin=2 $ 2 fins, one unit
Ncap0_m2_p load0_t m2 load0_t vdd pmos_lvt l=20n nfin=2 $ equal to the n varactor
Ncap0_m3_n load0_b m3 load0_b vss nmos_lvt l=20n nfin=2 $ 2 fins, one unit
Ncap0_m3_p load0_t m3 load0_t vdd pmos_lvt l=20n nfin=2 $ equal to the n varactor
Ncap0_m4_n load0_b m4 load0_b vss nmos_lvt l=20n nfin=2 $ 2 fins, one unit
Ncap0_m4_p load0_t m4 load0_t vdd pmos_lvt l=20n nfin=2 $ equal to the n varactor
Ncap1_m1_n load1_b m1 load1_b vss nmos_lvt l=20n nfin=4 $ 4 fins, 2 units
Ncap1_m1_p load1_t m1 load1_t vdd pmos_lvt l=20n nfin=4 $ equal to the n varactor
Ncap1_m2_n load1_b m2 load1_b vss nmos_lvt l=20n nfin=4 $ 4 fins, 2 units
Ncap1_m2_p load1_t m2 load1_t vdd pmos_lvt l=20n nfin=4 $ equal to the n varactor
Ncap1_m3_n load1_b m3 load1_b vss nmos_lvt l=20n nfin=4 $ 4 fins, 2 units
Ncap1_m3_p load1_t m3 load1_t vdd pmos_lvt l=20n nfin=4 $ equal to the n varactor
Ncap1_m4_n load1_b m4 load1_b vss nmos_lvt l=20n nfin=4 $ 4 fins, 2 units
Ncap1_m4_p load1_t m4 load1_t vdd pmos_lvt l=20n nfin=4 $ equal to the n varactor
Ncap2_m1_n load2_b m1 load2_b vss nmos_lvt l=20n nfin=8 $ 8 fins, 4 units
Ncap2_m1_p load2_t m1 load2_t vdd pmos_lvt l=20n nfin=8 $ equal to the n varactor
Ncap2_m2_n load2_b m2 load2_b vss nmos_lvt l=20n nfin=8 $ 8 fins, 4 units
Ncap2_m2_p load2_t m2 load2_t vdd pmos_lvt l=20n nfin=8 $ equal to the n varactor
Ncap2_m3_n load2_b m3 load2_b vss nmos_lvt l=20n nfin=8 $ 8 fins, 4 units
Ncap2_m3_p load2_t m3 load2_t vdd pmos_lvt l=20n nfin=8 $ equal to the n varactor
Ncap2_m4_n load2_b m4 load2_b vss nmos_lvt l=20n nfin=8 $ 8 fins, 4 units
Ncap2_m4_p load2_t m4 load2_t vdd pmos_lvt l=20n nfin=8 $ equal to the n varactor
Ncap3_m1_n load3_b m1 load3_b vss nmos_lvt l=20n nfin=16 $ 16 fins, 8 units
Ncap3_m1_p load3_t m1 load3_t vdd pmos_lvt l=20n nfin=16 $ equal to the n varactor
Ncap3_m2_n load3_b m2 load3_b vss nmos_lvt l=20n nfin=16 $ 16 fins, 8 units
Ncap3_m2_p load3_t m2 load3_t vdd pmos_lvt l=20n nfin=16 $ equal to the n varactor
Ncap3_m3_n load3_b m3 load3_b vss nmos_lvt l=20n nfin=16 $ 16 fins, 8 units
Ncap3_m3_p load3_t m3 load3_t vdd pmos_lvt l=20n nfin=16 $ equal to the n varactor
Ncap3_m4_n load3_b m4 load3_b vss nmos_lvt l=20n nfin=16 $ 16 fins, 8 units
Ncap3_m4_p load3_t m4 load3_t vdd pmos_lvt l=20n nfin=16 $ equal to the n varactor
Ncap4_m1_n load4_b m1 load4_b vss nmos_lvt l=20n nfin=32 $ 32 fins, 16 units
Ncap4_m1_p load4_t m1 load4_t vdd pmos_lvt l=20n nfin=32 $ equal to the n varactor
Ncap4_m2_n load4_b m2 load4_b vss nmos_lvt l=20n nfin=32 $ 32 fins, 16 units
Ncap4_m2_p load4_t m2 load4_t vdd pmos_lvt l=20n nfin=32 $ equal to the n varactor
Ncap4_m3_n load4_b m3 load4_b vss nmos_lvt l=20n nfin=32 $ 32 fins, 16 units
Ncap4_m3_p load4_t m3 load4_t vdd pmos_lvt l=20n nfin=32 $ equal to the n varactor
Ncap4_m4_n load4_b m4 load4_b vss nmos_lvt l=20n nfin=32 $ 32 fins, 16 units
Ncap4_m4_p load4_t m4 load4_t vdd pmos_lvt l=20n nfin=32 $ equal to the n varactor

* Wire loads
Cw_m1 m1 0 {cwire*cscale}
Cw_m2 m2 0 {cwire*cscale}
Cw_m3 m3 0 {cwire*cscale}
Cw_m4 m4 0 {cwire*cscale}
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

* Start state
* The kit's model has no voltage limiting, so a chain of these inverters reaches its operating
* point in the direct Newton iteration only from a guess at its logic levels. start is the level of
* in and code the load code at time zero.
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}
.nodeset v(m1)={vdd*(1-start)} v(m2)={vdd*start} v(m3)={vdd*(1-start)} v(m4)={vdd*start}
.nodeset v(out)={vdd*(1-start)}
.nodeset v(load0_b)={vdd*(1-bit0)} v(load0_t)={vdd*bit0} v(load1_b)={vdd*(1-bit1)} v(load1_t)={vdd*bit1}
.nodeset v(load2_b)={vdd*(1-bit2)} v(load2_t)={vdd*bit2} v(load3_b)={vdd*(1-bit3)} v(load3_t)={vdd*bit3}
.nodeset v(load4_b)={vdd*(1-bit4)} v(load4_t)={vdd*bit4}
.ends delay_cell
