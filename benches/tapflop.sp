* Tap two step from a real flop

* supplies, reference and bias
Vdd vdd 0 {vdd}
Iref iref 0 20u
Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd 0 bias
Vvref vref_source 0 0.114
Rvref vref_source vref 50
Cvref vref 0 1p

* DQ held at Vref behind the 40 ohm channel and the pad
Vdq dq_source 0 0.228
Rdq dq_source dq 40
Xpad dq 0 pad_term

* static codes
Vhigh high 0 {vdd}

* bench drivers
.subckt bench_inv a y vdd vss pfin=2 nfin=2
Np y a vdd vdd pmos_slvt l=20n nfin={pfin}
Nn y a vss vss nmos_slvt l=20n nfin={nfin}
.ends

* strobe through two inverters into the clock generator
Vclock clock_source 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Xclock_a clock_source clock_a vdd 0 bench_inv pfin=3 nfin=2
Xclock_b clock_a clock_in vdd 0 bench_inv pfin=6 nfin=4
.nodeset v(clock_a)={vdd} v(clock_in)=0
Xclock clock_in ck_e ckb_e ck_o ckb_o vdd 0 clk_gen
Xdivider ck_e ckb_e nck nib_clk vdd 0 div2 state=1

* Change d between odd-clock edges, so fe1_q rises and falls every second edge from about 0.5 ns.
Vdata data_source 0 pwl(0 0 380p 0 400p {vdd} 880p {vdd} 900p 0 1380p 0 1400p {vdd} 1880p {vdd} 1900p 0)
Xdata_a data_source data_a vdd 0 bench_inv pfin=3 nfin=2
Xdata_b data_a lat_e_q vdd 0 bench_inv pfin=3 nfin=2
.nodeset v(data_a)={vdd} v(lat_e_q)=0

* flop under test and the flops that the slice hangs on fe1_q
Xfe1 lat_e_q ck_o fe1_q fe1_qb vdd 0 dff clock=1
Xfe2 fe1_q ck_o fe2_q fe2_qb vdd 0 dff clock=1
Xfe3 fe1_q ck_e fe3_q fe3_qb vdd 0 dff
Xnib2 fe1_q nck nibble_2 nib2_b vdd 0 dff clock=1
.ic v(fe1_q)=0 v(fe1_qb)={vdd} v(xfe1.s1)={vdd} v(xfe1.s2)=0

* other flop clock pins of the slice
Xfo1 0 ck_e fo1_q fo1_qb vdd 0 dff
Xfo2 0 ck_e fo2_q fo2_qb vdd 0 dff
Xfo3 0 ck_o fo3_q fo3_qb vdd 0 dff clock=1
Xfx1 0 ck_o fx1_q fx1_qb vdd 0 dff clock=1
Xfx2 0 ck_o fx2_q fx2_qb vdd 0 dff clock=1

* Summer E with every DAC, slicer E and the error slicer
* Tap one holds a decision at full code, tap two steps at full code, taps three and four
* and the trim idle at code zero.
Xsum_e dq vref sum_e_p sum_e_n vbp_sum vbn vcm_ref vdd 0 summer
Xtap1_e sum_e_p sum_e_n high 0 0 high high high high high vbp_tap1 vdd 0 tap_dac magnitude=31
Xtap2_e sum_e_p sum_e_n fe1_q fe1_qb 0 high high high high high vbp_tap vdd 0 tap_dac_small magnitude=31
Xtap3_e sum_e_p sum_e_n 0 high 0 0 0 0 0 0 vbp_tap vdd 0 tap_dac_small
Xtap4_e sum_e_p sum_e_n 0 high 0 0 0 0 0 0 vbp_tap vdd 0 tap_dac_small
Xtrim_e sum_e_p sum_e_n 0 0 0 0 0 0 0 0 vbp_trim vdd 0 trim_dac
Xsl_e sum_e_p sum_e_n ckb_e sl_e_p sl_e_n vdd 0 slicer
Xlat_e sl_e_p sl_e_n lat_q lat_qb vdd 0 sr_latch state=1
Xerr sum_e_p sum_e_n ckb_e 0 0 0 0 0 0 0 0 er_p er_n vbp_err vdd 0 err_slicer
Xlat_x er_p er_n lat_x_q lat_x_qb vdd 0 sr_latch state=1
.ic v(lat_q)={vdd} v(lat_qb)=0 v(lat_x_q)={vdd} v(lat_x_qb)=0

* wire loads
Cw_dq dq 0 {cwire*cscale}
Cw_clock_a clock_a 0 {cwire*cscale}
Cw_clock_in clock_in 0 {cwire*cscale}
Cw_ck_e ck_e 0 {cwire*cscale}
Cw_ckb_e ckb_e 0 {cwire*cscale}
Cw_ck_o ck_o 0 {cwire*cscale}
Cw_ckb_o ckb_o 0 {cwire*cscale}
Cw_nck nck 0 {cwire*cscale}
Cw_data_a data_a 0 {cwire*cscale}
Cw_lat_e_q lat_e_q 0 {cwire*cscale}
Cw_fe1_q fe1_q 0 {cwire*cscale}
Cw_fe1_qb fe1_qb 0 {cwire*cscale}
Cw_sum_e_p sum_e_p 0 {cwire*cscale}
Cw_sum_e_n sum_e_n 0 {cwire*cscale}
Cw_sl_e_p sl_e_p 0 {cwire*cscale}
Cw_sl_e_n sl_e_n 0 {cwire*cscale}
Cw_er_p er_p 0 {cwire*cscale}
Cw_er_n er_n 0 {cwire*cscale}

* KLU and a 2 ps step ceiling, ending 1 ps past a whole number of steps, where ngspice cannot
* fall a rounding error short of the end
.options klu
.tran 1p 2.401n 0 2p

.control
set wr_singlescale
set wr_vecnames
run
wrdata tapflop.txt v(sum_e_p) v(sum_e_n) v(ck_o) v(ckb_e) v(fe1_q) v(fe1_qb) v(xtap2_e.steer_0)
.endc
.end
