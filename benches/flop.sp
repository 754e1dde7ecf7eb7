* Flop and divider timing

* supplies
Vdd vdd 0 {vdd}

* bench drivers
.subckt bench_inv a y vdd vss pfin=2 nfin=2
Np y a vdd vdd pmos_slvt l=20n nfin={pfin}
Nn y a vss vss nmos_slvt l=20n nfin={nfin}
.ends

* flop clock, rising at 493 ps and every 250 ps after
Vclock clock_source 0 pulse({vdd} 0 100p 20p 20p 105p 250p)
Xclock_a clock_source clock_a vdd 0 bench_inv pfin=3 nfin=2
Xclock_b clock_a clk vdd 0 bench_inv pfin=6 nfin=4
.nodeset v(clock_a)=0 v(clk)={vdd}

* Change d in the middle of the low phase, so q rises at the second clock edge and falls at the third.
Vdata data_source 0 pwl(0 0 400p 0 420p {vdd} 650p {vdd} 670p 0)
Xdata_a data_source data_a vdd 0 bench_inv pfin=3 nfin=2
Xdata_b data_a d vdd 0 bench_inv pfin=3 nfin=2
.nodeset v(data_a)={vdd} v(d)=0

* tap DAC bias, with its outputs held at the summer's common mode
Iref iref 0 20u
Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd 0 bias
Vsummer summer 0 0.2
Vhigh high 0 {vdd}

* flop under test, loaded like fe1 in the slice
* q drives a tap DAC and three flop inputs, whose masters are open while q moves; qb drives
* the tap DAC alone.
Xflop d clk q qb vdd 0 dff clock=1
Xtap summer summer q qb 0 high high high high high vbp_tap vdd 0 tap_dac_small magnitude=31
Xnext_1 q clock_a next_1 next_1b vdd 0 dff
Xnext_2 q clock_a next_2 next_2b vdd 0 dff
Xnext_3 q clock_a next_3 next_3b vdd 0 dff
.ic v(q)=0 v(qb)={vdd} v(xflop.s1)={vdd} v(xflop.s2)=0

* divider clock pair at 4 GHz
Vdivider_a divider_source_a 0 pulse({vdd} 0 100p 20p 20p 105p 250p)
Vdivider_b divider_source_b 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Xdivider_a1 divider_source_a divider_a vdd 0 bench_inv pfin=3 nfin=2
Xdivider_a2 divider_a dclk vdd 0 bench_inv pfin=6 nfin=4
Xdivider_b1 divider_source_b divider_b vdd 0 bench_inv pfin=3 nfin=2
Xdivider_b2 divider_b dclkb vdd 0 bench_inv pfin=6 nfin=4
.nodeset v(divider_a)=0 v(dclk)={vdd} v(divider_b)={vdd} v(dclkb)=0

* divider under test, six flop clocks on each output
Xdivider dclk dclkb dq dqb vdd 0 div2 clock=1
Xload_q1 d dq load_q1 load_q1b vdd 0 dff
Xload_q2 d dq load_q2 load_q2b vdd 0 dff
Xload_q3 d dq load_q3 load_q3b vdd 0 dff
Xload_q4 d dq load_q4 load_q4b vdd 0 dff
Xload_q5 d dq load_q5 load_q5b vdd 0 dff
Xload_q6 d dq load_q6 load_q6b vdd 0 dff
Xload_qb1 d dqb load_qb1 load_qb1b vdd 0 dff clock=1
Xload_qb2 d dqb load_qb2 load_qb2b vdd 0 dff clock=1
Xload_qb3 d dqb load_qb3 load_qb3b vdd 0 dff clock=1
Xload_qb4 d dqb load_qb4 load_qb4b vdd 0 dff clock=1
Xload_qb5 d dqb load_qb5 load_qb5b vdd 0 dff clock=1
Xload_qb6 d dqb load_qb6 load_qb6b vdd 0 dff clock=1

* Start a second divider from a metastable state to show that it divides from any power-up state.
Xdivider_cold dclk dclkb cq cqb vdd 0 div2 clock=1 state=0.5
Ccq cq 0 1.5f
Ccqb cqb 0 1.5f
.ic v(xdivider_cold.m1)={vdd/2} v(xdivider_cold.m2)={vdd/2} v(xdivider_cold.s1)={vdd/2} v(xdivider_cold.s2)={vdd/2} v(xdivider_cold.dm)={vdd/2}

* wire loads
Cw_clock_a clock_a 0 {cwire*cscale}
Cw_clk clk 0 {cwire*cscale}
Cw_data_a data_a 0 {cwire*cscale}
Cw_d d 0 {cwire*cscale}
Cw_q q 0 {cwire*cscale}
Cw_qb qb 0 {cwire*cscale}
Cw_divider_a divider_a 0 {cwire*cscale}
Cw_divider_b divider_b 0 {cwire*cscale}
Cw_dclk dclk 0 {cwire*cscale}
Cw_dclkb dclkb 0 {cwire*cscale}
Cw_dq dq 0 {cwire*cscale}
Cw_dqb dqb 0 {cwire*cscale}

* KLU and a 2 ps step ceiling, ending 1 ps past a whole number of steps, where ngspice cannot
* fall a rounding error short of the end
.options klu
.tran 1p 6.601n 0 2p

.control
run
let half = v(vdd)[0]/2

* flop clock to q and qb, both edges
meas tran flop_rise trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 > /dev/null
meas tran flop_fall trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1 > /dev/null
meas tran flop_fall_qb trig v(clk) val=$&half rise=2 targ v(qb) val=$&half fall=1 > /dev/null
meas tran flop_rise_qb trig v(clk) val=$&half rise=3 targ v(qb) val=$&half rise=1 > /dev/null

* divider: 20 clock periods from the fifth rising edge
meas tran clock_first when v(dclk)=$&half rise=5 > /dev/null
meas tran clock_last when v(dclk)=$&half rise=25 > /dev/null
meas tran divider_first when v(dq)=$&half cross=5 > /dev/null
meas tran divider_last when v(dq)=$&half cross=25 > /dev/null
meas tran divider_rise when v(dq)=$&half rise=3 > /dev/null
meas tran divider_next when v(dq)=$&half rise=4 > /dev/null
meas tran cold_first when v(cq)=$&half cross=5 > /dev/null
meas tran cold_last when v(cq)=$&half cross=25 > /dev/null
meas tran divider_delay_a trig v(dclk) val=$&half rise=5 targ v(dq) val=$&half cross=5 > /dev/null
meas tran divider_delay_b trig v(dclk) val=$&half rise=6 targ v(dq) val=$&half cross=6 > /dev/null
meas tran divider_delay_qb trig v(dclk) val=$&half rise=5 targ v(dqb) val=$&half cross=5 > /dev/null

* Every output edge must follow its own clock edge, so 20 clock periods span exactly
* 20 output edges and the output period is two clock periods.
let clock_period = (clock_last - clock_first)/20
let edge_error = abs((divider_last - divider_first) - (clock_last - clock_first))
let cold_error = abs((cold_last - cold_first) - (clock_last - clock_first))
let period_error = abs((divider_next - divider_rise) - 2*clock_period)
let delay_a = divider_delay_a
let delay_b = divider_delay_b
let div_ok = 0
if edge_error < 2e-12 & cold_error < 2e-12 & period_error < 2e-12 & delay_a > 0 & delay_a < clock_period/2 & delay_b > 0 & delay_b < clock_period/2
  let div_ok = 1
end

* The tap DAC needs both d and db, so the worst edge of q and qb counts.
* The skew between q and qb is the time that both tap switches are half on or half off.
let skew_rise = abs(flop_rise - flop_fall_qb)
let skew_fall = abs(flop_fall - flop_rise_qb)
let qb_skew = skew_rise
if skew_fall > qb_skew
  let qb_skew = skew_fall
end
let qb_skew_ps = qb_skew*1e12
let clk_q = flop_rise
if flop_fall > clk_q
  let clk_q = flop_fall
end
if flop_rise_qb > clk_q
  let clk_q = flop_rise_qb
end
if flop_fall_qb > clk_q
  let clk_q = flop_fall_qb
end
let clk_q_ps = clk_q*1e12
let div_clk_q = delay_a
if delay_b > div_clk_q
  let div_clk_q = delay_b
end
let div_clk_q_ps = div_clk_q*1e12

echo "clk_q_ps = $&clk_q_ps"
echo "qb_skew_ps = $&qb_skew_ps"
echo "div_ok = $&div_ok"
echo "div_clk_q_ps = $&div_clk_q_ps"
.endc
.end
