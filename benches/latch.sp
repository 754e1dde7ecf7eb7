* SR latch delay

* supplies
Vdd vdd 0 {vdd}

* bench drivers
.subckt bench_inv a y vdd vss pfin=2 nfin=2
Np y a vdd vdd pmos_slvt l=20n nfin={pfin}
Nn y a vss vss nmos_slvt l=20n nfin={nfin}
.ends

* slicer clock at 4 GHz, evaluating from 110 ps, 360 ps and 610 ps
Vclock clock_source 0 pulse({vdd} 0 100p 20p 20p 105p 250p)
Xclock_a clock_source clock_a vdd 0 bench_inv pfin=3 nfin=2
Xclock_b clock_a clk vdd 0 bench_inv pfin=8 nfin=6

* flop clocks in phase with the slicer clock, from their own buffer
Xclock_c clock_a load_clk vdd 0 bench_inv pfin=3 nfin=2

* Start the latch set, then reset it and set it again, so both measured decisions
* flip it. The operating point alone could leave it metastable.
Vinput_p input_source_p 0 pwl(0 0.21 230p 0.21 240p 0.19 480p 0.19 490p 0.21)
Vinput_n input_source_n 0 pwl(0 0.19 230p 0.19 240p 0.21 480p 0.21 490p 0.19)
Rinput_p input_source_p inp 2k
Rinput_n input_source_n inn 2k
Cinput_p inp 0 3f
Cinput_n inn 0 3f
Xslicer inp inn clk s r vdd 0 slicer

* tap-one DAC bias, with its outputs held at the summer's common mode
Iref iref 0 20u
Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd 0 bias
Vsummer summer 0 0.2
Vhigh high 0 {vdd}

* latch under test, loaded like latch O in the slice
* q drives the tap-one DAC of the other summer and two flop inputs, whose masters are open
* while the slicer evaluates; qb drives the tap-one DAC alone.
Xlatch s r q qb vdd 0 sr_latch state=1
Xtap1 summer summer q qb 0 high high high high high vbp_tap1 vdd 0 tap_dac magnitude=31
Xhistory q load_clk history_q history_qb vdd 0 dff clock=1 data=1 state=0
Xnibble q load_clk nibble_q nibble_qb vdd 0 dff clock=1 data=1 state=0
.ic v(q)={vdd} v(qb)=0

* start state of the bench inverters, with the clock source high
.nodeset v(clock_a)=0 v(clk)={vdd} v(load_clk)={vdd}

* wire loads
Cw_clock_a clock_a 0 {cwire*cscale}
Cw_clk clk 0 {cwire*cscale}
Cw_load_clk load_clk 0 {cwire*cscale}
Cw_s s 0 {cwire*cscale}
Cw_r r 0 {cwire*cscale}
Cw_q q 0 {cwire*cscale}
Cw_qb qb 0 {cwire*cscale}

.tran 1p 760p 0 1p

.control
run
let half = v(vdd)[0]/2
meas tran reset_start when v(r)=$&half rise=1 > /dev/null
meas tran set_start when v(s)=$&half rise=2 > /dev/null
let reset_from = reset_start - 5p
let set_from = set_start - 5p
meas tran reset_q when v(q)=$&half fall=1 td=$&reset_from > /dev/null
meas tran reset_qb when v(qb)=$&half rise=1 td=$&reset_from > /dev/null
meas tran set_q when v(q)=$&half rise=1 td=$&set_from > /dev/null
meas tran set_qb when v(qb)=$&half fall=1 td=$&set_from > /dev/null

* Each delay runs to the later of q and qb, and the figure is the worse of set and reset.
let reset_end = reset_q
if reset_qb > reset_end
  let reset_end = reset_qb
end
let set_end = set_q
if set_qb > set_end
  let set_end = set_qb
end
let latch_delay = reset_end - reset_start
if set_end - set_start > latch_delay
  let latch_delay = set_end - set_start
end
let latch_delay_ps = latch_delay*1e12
echo "latch_delay_ps = $&latch_delay_ps"
.endc
.end
