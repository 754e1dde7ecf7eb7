* DQS receiver
.subckt dqs_rx inp inn out sign mag_0 mag_1 mag_2 mag_3 mag_4 vbp vdd vss start=0 state=0 negative=0

* Input pair
Ntail tail vbp vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins of vbp: 120 uA for 4 GHz at the slow crossings
Npair_p da inp tail vdd pmos_slvt l=20n nfin=12 $ 12 fins: tail near 0.4 V at the pad common mode of 0.11 V
Npair_n db inn tail vdd pmos_slvt l=20n nfin=12 $ matches the other side

* Baseline pair
* A quarter-size pair on the pads' 0.4 ns average, wired against the input pair, moves the
* threshold toward the level of a long static phase. The first strobe pulse after the static
* preamble then crosses it with margin, and at a steady 50 % strobe the average is zero.
Rbase_t inp base_t {40k*rscale} $ 40 kohm and 10 fF: 0.4 ns
Rbase_c inn base_c {40k*rscale} $ same as the t side
Cbase_t base_t vss {10f*cscale} $ averaging capacitor
Cbase_c base_c vss {10f*cscale} $ same as the t side
Nbase_tail tail_base vbp vdd vdd pmos_lvt l=20n nfin=6 $ a quarter of the input tail, 30 uA
Nbase_t db base_t tail_base vdd pmos_slvt l=20n nfin=3 $ drains to the other side's diode
Nbase_c da base_c tail_base vdd pmos_slvt l=20n nfin=3 $ same as the t side

* Diode loads, both sides alike
Nload_a da da vss vss nmos_slvt l=20n nfin=16 $ diode holds da near 0.25 V, pair stays saturated
Nload_b db db vss vss nmos_slvt l=20n nfin=16 $ same as the a side

* Copy each side's current
Ncopy_a pa da vss vss nmos_slvt l=20n nfin=8 $ half of the diode: a copy at half the current
Ncopy_b pb db vss vss nmos_slvt l=20n nfin=8 $ same as the a side
Npdio_a pa pa vdd vdd pmos_lvt l=20n nfin=8 $ p diode of the a copy, equal to the pull-ups
Npdio_b pb pb vdd vdd pmos_lvt l=20n nfin=8 $ same as the a side

* Compare the currents, one output for each side
Npup_a xa pb vdd vdd pmos_lvt l=20n nfin=8 $ b current pulls xa up, 1:1 with its diode
Ndn_a xa da vss vss nmos_slvt l=20n nfin=8 $ a current pulls xa down, equal to the copy
Npup_b xb pa vdd vdd pmos_lvt l=20n nfin=8 $ a current pulls xb up
Ndn_b xb db vss vss nmos_slvt l=20n nfin=8 $ b current pulls xb down

* Restore
* The cross pair flips on whichever copy output falls first. That is the fast edge of the copy
* stage, and it comes from the a side on one strobe edge and from the b side on the next.
Ninv_a_p ya xa vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, as strong as the cross pair
Ninv_a_n ya xa vss vss nmos_lvt l=20n nfin=2 $ equal to the p side
Ninv_b_p yb xb vdd vdd pmos_lvt l=20n nfin=2 $ same as the a side
Ninv_b_n yb xb vss vss nmos_lvt l=20n nfin=2 $ same as the a side
Nx_ab_p yb ya vdd vdd pmos_lvt l=20n nfin=2 $ a weaker pair lets the slow x edge set one strobe edge
Nx_ab_n yb ya vss vss nmos_lvt l=20n nfin=2 $ equal to the p side
Nx_ba_p ya yb vdd vdd pmos_lvt l=20n nfin=2 $ same as the other half
Nx_ba_n ya yb vss vss nmos_lvt l=20n nfin=2 $ same as the other half
Nout_p out ya vdd vdd pmos_lvt l=20n nfin=4 $ drives the gate and its wire
Nout_n out ya vss vss nmos_lvt l=20n nfin=4 $ equal to the p side
Ndum_p dum yb vdd vdd pmos_lvt l=20n nfin=4 $ loads yb like out loads ya
Ndum_n dum yb vss vss nmos_lvt l=20n nfin=4 $ equal to the p side

* Trim sign
Nsgn_p sign_b sign vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nsgn_n sign_b sign vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* Trim unit
* The trim sinks current from one diode load. A unit is 5 uA spread over an 8-fin diode, about
* 0.6 uA a fin, which moves the duty cycle by about 1 ps at typical.
Nunit_src unit vbp vdd vdd pmos_lvt l=20n nfin=1 $ one fin of vbp, 5 uA
Nunit_dio unit unit vss vss nmos_lvt l=20n nfin=8 $ 8 fins set 0.6 uA a fin

* Trim bit 0
Nsrc0 src0 unit vss vss nmos_lvt l=20n nfin=1 $ 1 unit
Nsel_a0 sel_a0 sign_b src0 vss nmos_lvt l=20n nfin=1 $ sign low: toward da, out high longer
Nsel_b0 sel_b0 sign src0 vss nmos_lvt l=20n nfin=1 $ sign high: toward db
Nmag_a0 da mag_0 sel_a0 vss nmos_lvt l=20n nfin=1 $ off leaves da and db loaded alike
Nmag_b0 db mag_0 sel_b0 vss nmos_lvt l=20n nfin=1 $ same as the a side

* Trim bit 1
Nsrc1 src1 unit vss vss nmos_lvt l=20n nfin=2 $ 2 units
Nsel_a1 sel_a1 sign_b src1 vss nmos_lvt l=20n nfin=2 $ sign low: toward da, out high longer
Nsel_b1 sel_b1 sign src1 vss nmos_lvt l=20n nfin=2 $ sign high: toward db
Nmag_a1 da mag_1 sel_a1 vss nmos_lvt l=20n nfin=2 $ off leaves da and db loaded alike
Nmag_b1 db mag_1 sel_b1 vss nmos_lvt l=20n nfin=2 $ same as the a side

* Trim bit 2
Nsrc2 src2 unit vss vss nmos_lvt l=20n nfin=4 $ 4 units
Nsel_a2 sel_a2 sign_b src2 vss nmos_lvt l=20n nfin=4 $ sign low: toward da, out high longer
Nsel_b2 sel_b2 sign src2 vss nmos_lvt l=20n nfin=4 $ sign high: toward db
Nmag_a2 da mag_2 sel_a2 vss nmos_lvt l=20n nfin=4 $ off leaves da and db loaded alike
Nmag_b2 db mag_2 sel_b2 vss nmos_lvt l=20n nfin=4 $ same as the a side

* Trim bit 3
Nsrc3 src3 unit vss vss nmos_lvt l=20n nfin=8 $ 8 units
Nsel_a3 sel_a3 sign_b src3 vss nmos_lvt l=20n nfin=8 $ sign low: toward da, out high longer
Nsel_b3 sel_b3 sign src3 vss nmos_lvt l=20n nfin=8 $ sign high: toward db
Nmag_a3 da mag_3 sel_a3 vss nmos_lvt l=20n nfin=8 $ off leaves da and db loaded alike
Nmag_b3 db mag_3 sel_b3 vss nmos_lvt l=20n nfin=8 $ same as the a side

* Trim bit 4
Nsrc4 src4 unit vss vss nmos_lvt l=20n nfin=16 $ 16 units
Nsel_a4 sel_a4 sign_b src4 vss nmos_lvt l=20n nfin=16 $ sign low: toward da, out high longer
Nsel_b4 sel_b4 sign src4 vss nmos_lvt l=20n nfin=16 $ sign high: toward db
Nmag_a4 da mag_4 sel_a4 vss nmos_lvt l=20n nfin=16 $ off leaves da and db loaded alike
Nmag_b4 db mag_4 sel_b4 vss nmos_lvt l=20n nfin=16 $ same as the a side

* Wire loads
Cw_tail tail 0 {cwire*cscale}
Cw_tail_base tail_base 0 {cwire*cscale}
Cw_base_t base_t 0 {cwire*cscale}
Cw_base_c base_c 0 {cwire*cscale}
Cw_da da 0 {cwire*cscale}
Cw_db db 0 {cwire*cscale}
Cw_pa pa 0 {cwire*cscale}
Cw_pb pb 0 {cwire*cscale}
Cw_xa xa 0 {cwire*cscale}
Cw_xb xb 0 {cwire*cscale}
Cw_ya ya 0 {cwire*cscale}
Cw_yb yb 0 {cwire*cscale}
Cw_dum dum 0 {cwire*cscale}
Cw_sign_b sign_b 0 {cwire*cscale}
Cw_unit unit 0 {cwire*cscale}
Cw_src0 src0 0 {cwire*cscale}
Cw_sel_a0 sel_a0 0 {cwire*cscale}
Cw_sel_b0 sel_b0 0 {cwire*cscale}
Cw_src1 src1 0 {cwire*cscale}
Cw_sel_a1 sel_a1 0 {cwire*cscale}
Cw_sel_b1 sel_b1 0 {cwire*cscale}
Cw_src2 src2 0 {cwire*cscale}
Cw_sel_a2 sel_a2 0 {cwire*cscale}
Cw_sel_b2 sel_b2 0 {cwire*cscale}
Cw_src3 src3 0 {cwire*cscale}
Cw_sel_a3 sel_a3 0 {cwire*cscale}
Cw_sel_b3 sel_b3 0 {cwire*cscale}
Cw_src4 src4 0 {cwire*cscale}
Cw_sel_a4 sel_a4 0 {cwire*cscale}
Cw_sel_b4 sel_b4 0 {cwire*cscale}

* Start state
* start is the input at time zero, 1 with inp above inn, 0 below and 0.5 with both equal, and
* state the level of out. The restore holds its state against the input, and with the inputs equal
* it has a metastable operating point as well. negative is the sign of the trim code.
.nodeset v(tail)=0.425 v(tail_base)=0.42 v(unit)=0.245 v(sign_b)={vdd*(1-negative)}
.nodeset v(da)={0.3-0.066*start} v(db)={0.236+0.066*start} v(pa)={0.309+0.073*start} v(pb)={0.381-0.073*start}
.nodeset v(xa)={0.04+0.6*start} v(xb)={0.64-0.6*start}
.nodeset v(ya)={vdd*(1-state)} v(yb)={vdd*state} v(out)={vdd*state} v(dum)={vdd*(1-state)}
.ends dqs_rx
