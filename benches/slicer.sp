* Slicer and error slicer decisions

* supplies
Vdd vdd 0 {vdd}
Vslicer vdd_slicer 0 {vdd}
Vhigh high 0 {vdd}

* vbp_err as the bias block makes it, 5 uA a fin
Nbias vbp vbp vdd vdd pmos_lvt l=20n nfin=4
Ibias vbp 0 20u

* bench drivers
.subckt bench_inv a y vdd vss pfin=2 nfin=2
Np y a vdd vdd pmos_slvt l=20n nfin={pfin}
Nn y a vss vss nmos_slvt l=20n nfin={nfin}
.ends

* Strobe through the last deskew cell into the clock generator
* ckb_e falls about 55 ps after the source at tt, so the slicer evaluates from about
* 115 ps, 365 ps and 615 ps.
Vclock clock_source 0 pulse({vdd} 0 60p 20p 20p 105p 250p)
Xclock_a clock_source clock_a vdd 0 bench_inv pfin=3 nfin=2
Xclock_b clock_a clock_b vdd 0 bench_inv pfin=6 nfin=4
Xdeskew clock_b deskew_out 0 vdd 0 delay_cell_coarse start=1
Xclock deskew_out ck_e clk ck_o ckb_o vdd 0 clk_gen
.nodeset v(clock_a)=0 v(clock_b)={vdd} v(vbp)={vdd-0.37}

* Drive the slicer from the summer's output resistance at 0.2 V common mode with
* +2 mV, -2 mV and -2 mV, changing in the reset phase. The latch's state moves the
* slicer's threshold by under 1 mV towards a toggle, so the latch starts set and the
* first and last decisions both repeat the held state, against that pull.
Vinput_p input_source_p 0 pwl(0 0.201 280p 0.201 290p 0.199)
Vinput_n input_source_n 0 pwl(0 0.199 280p 0.199 290p 0.201)
Rinput_p input_source_p inp 2k
Rinput_n input_source_n inn 2k
Cinput_p inp 0 3f
Cinput_n inn 0 3f
Xslicer inp inn clk outp outn vdd_slicer 0 slicer
Xlatch outp outn q qb vdd 0 sr_latch state=1
.ic v(q)={vdd} v(qb)=0

* Error slicer of the slice on the same summer outputs and ckb_e, at code 0
Iref iref 0 20u
Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd 0 bias
Xerr inp inn clk 0 0 0 0 0 0 0 0 er_p er_n vbp_err vdd 0 err_slicer
Xlat_x er_p er_n lat_x_q lat_x_qb vdd 0 sr_latch state=1
.ic v(lat_x_q)={vdd} v(lat_x_qb)=0

* Odd slicer on ckb_o, from its own summer outputs
* It evaluates while the operating point is found, so its outputs start set.
Rodd_p input_source_n odd_inp 2k
Rodd_n input_source_p odd_inn 2k
Codd_p odd_inp 0 3f
Codd_n odd_inn 0 3f
Xodd odd_inp odd_inn ckb_o odd_outp odd_outn vdd 0 slicer start=0 decision=1
Xlat_o odd_outp odd_outn lat_o_q lat_o_qb vdd 0 sr_latch state=1
.ic v(odd_outp)={vdd} v(odd_outn)=0 v(lat_o_q)={vdd} v(lat_o_qb)=0

* Latch loads as latch O in the slice
* The tap DAC's outputs are held at the summer's common mode. The history flop runs on ck_e
* and the nibble flop on the divider's output, as fo1 and nib3.
Vsummer summer 0 0.2
Xtap1 summer summer q qb 0 high high high high high vbp_tap1 vdd 0 tap_dac magnitude=31
Xhistory q ck_e history_q history_qb vdd 0 dff data=1 state=1
Xnibble q nck nibble_q nibble_qb vdd 0 dff clock=1 data=1

* Other flop clock pins of the slice on ck_e and ck_o
Xfe3 0 ck_e fe3_q fe3_qb vdd 0 dff state=1
Xfo2 0 ck_e fo2_q fo2_qb vdd 0 dff state=1
Xfe1 0 ck_o fe1_q fe1_qb vdd 0 dff clock=1
Xfe2 0 ck_o fe2_q fe2_qb vdd 0 dff clock=1
Xfo3 0 ck_o fo3_q fo3_qb vdd 0 dff clock=1
Xfx1 0 ck_o fx1_q fx1_qb vdd 0 dff clock=1
Xfx2 0 ck_o fx2_q fx2_qb vdd 0 dff clock=1

* Divider on ck_e and ckb_e with the other nibble flops on its output
Xdiv ck_e clk nck nib_clk vdd 0 div2 state=1
Xnib0 0 nck nibble_0 nib0_b vdd 0 dff clock=1
Xnib1 0 nck nibble_1 nib1_b vdd 0 dff clock=1
Xnib2 0 nck nibble_2 nib2_b vdd 0 dff clock=1
Xnibx0 0 nck err_0 nibx0_b vdd 0 dff clock=1
Xnibx1 0 nck err_1 nibx1_b vdd 0 dff clock=1

* Start every flop and the divider in a defined state
* At time zero ck_e is low, ck_o high and the divider's output high. A flop whose clock is high
* is set in its master, one whose clock is low in its slave, so that no start state fights a gate.
.ic v(xhistory.s1)=0 v(xfe3.s1)=0 v(xfo2.s1)=0 v(xdiv.m1)=0 v(xdiv.s1)=0
.ic v(xfe1.m1)=0 v(xfe2.m1)=0 v(xfo3.m1)=0 v(xfx1.m1)=0 v(xfx2.m1)=0
.ic v(xnibble.m1)=0 v(xnib0.m1)=0 v(xnib1.m1)=0 v(xnib2.m1)=0 v(xnibx0.m1)=0 v(xnibx1.m1)=0

* Wire loads
Cw_clock_a clock_a 0 {cwire*cscale}
Cw_clock_b clock_b 0 {cwire*cscale}
Cw_deskew_out deskew_out 0 {cwire*cscale}
Cw_ck_e ck_e 0 {cwire*cscale}
Cw_clk clk 0 {cwire*cscale}
Cw_ck_o ck_o 0 {cwire*cscale}
Cw_ckb_o ckb_o 0 {cwire*cscale}
Cw_nck nck 0 {cwire*cscale}
Cw_nib_clk nib_clk 0 {cwire*cscale}
Cw_outp outp 0 {cwire*cscale}
Cw_outn outn 0 {cwire*cscale}
Cw_q q 0 {cwire*cscale}
Cw_qb qb 0 {cwire*cscale}
Cw_er_p er_p 0 {cwire*cscale}
Cw_er_n er_n 0 {cwire*cscale}
Cw_lat_x_q lat_x_q 0 {cwire*cscale}
Cw_lat_x_qb lat_x_qb 0 {cwire*cscale}
Cw_odd_outp odd_outp 0 {cwire*cscale}
Cw_odd_outn odd_outn 0 {cwire*cscale}
Cw_lat_o_q lat_o_q 0 {cwire*cscale}
Cw_lat_o_qb lat_o_qb 0 {cwire*cscale}

* error slicer clock, one evaluation from 30 ps
Verror_clock error_clock_source 0 pulse({vdd} 0 20p 20p 20p 400p 800p)
Xerror_clock_a error_clock_source error_clock_a vdd 0 bench_inv pfin=6 nfin=4
Xerror_clock_b error_clock_a error_clock vdd 0 bench_inv pfin=32 nfin=24
.nodeset v(error_clock_a)=0 v(error_clock)={vdd}

* Error slicers, one for each signed code in the monotonic test, each with its own
* input. Every search step starts from the operating point, where a latch could rest
* at its metastable point and pull its slicer hard, so each latch starts reset.
Verror_p_minus_127 error_source_p_minus_127 0 dc 0.2
Verror_n_minus_127 error_source_n_minus_127 0 dc 0.2
Rerror_p_minus_127 error_source_p_minus_127 error_inp_minus_127 2k
Rerror_n_minus_127 error_source_n_minus_127 error_inn_minus_127 2k
Xerror_minus_127 error_inp_minus_127 error_inn_minus_127 error_clock high high high high high high high high error_outp_minus_127 error_outn_minus_127 vbp vdd 0 err_slicer negative=1 magnitude=127
Xerror_latch_minus_127 error_outp_minus_127 error_outn_minus_127 error_q_minus_127 error_qb_minus_127 vdd 0 sr_latch
.ic v(error_q_minus_127)=0 v(error_qb_minus_127)={vdd}
Verror_p_minus_64 error_source_p_minus_64 0 dc 0.2
Verror_n_minus_64 error_source_n_minus_64 0 dc 0.2
Rerror_p_minus_64 error_source_p_minus_64 error_inp_minus_64 2k
Rerror_n_minus_64 error_source_n_minus_64 error_inn_minus_64 2k
Xerror_minus_64 error_inp_minus_64 error_inn_minus_64 error_clock high 0 0 0 0 0 0 high error_outp_minus_64 error_outn_minus_64 vbp vdd 0 err_slicer negative=1 magnitude=64
Xerror_latch_minus_64 error_outp_minus_64 error_outn_minus_64 error_q_minus_64 error_qb_minus_64 vdd 0 sr_latch
.ic v(error_q_minus_64)=0 v(error_qb_minus_64)={vdd}
Verror_p_minus_63 error_source_p_minus_63 0 dc 0.2
Verror_n_minus_63 error_source_n_minus_63 0 dc 0.2
Rerror_p_minus_63 error_source_p_minus_63 error_inp_minus_63 2k
Rerror_n_minus_63 error_source_n_minus_63 error_inn_minus_63 2k
Xerror_minus_63 error_inp_minus_63 error_inn_minus_63 error_clock high high high high high high high 0 error_outp_minus_63 error_outn_minus_63 vbp vdd 0 err_slicer negative=1 magnitude=63
Xerror_latch_minus_63 error_outp_minus_63 error_outn_minus_63 error_q_minus_63 error_qb_minus_63 vdd 0 sr_latch
.ic v(error_q_minus_63)=0 v(error_qb_minus_63)={vdd}
Verror_p_minus_0 error_source_p_minus_0 0 dc 0.2
Verror_n_minus_0 error_source_n_minus_0 0 dc 0.2
Rerror_p_minus_0 error_source_p_minus_0 error_inp_minus_0 2k
Rerror_n_minus_0 error_source_n_minus_0 error_inn_minus_0 2k
Xerror_minus_0 error_inp_minus_0 error_inn_minus_0 error_clock high 0 0 0 0 0 0 0 error_outp_minus_0 error_outn_minus_0 vbp vdd 0 err_slicer negative=1
Xerror_latch_minus_0 error_outp_minus_0 error_outn_minus_0 error_q_minus_0 error_qb_minus_0 vdd 0 sr_latch
.ic v(error_q_minus_0)=0 v(error_qb_minus_0)={vdd}
Verror_p_plus_0 error_source_p_plus_0 0 dc 0.2
Verror_n_plus_0 error_source_n_plus_0 0 dc 0.2
Rerror_p_plus_0 error_source_p_plus_0 error_inp_plus_0 2k
Rerror_n_plus_0 error_source_n_plus_0 error_inn_plus_0 2k
Xerror_plus_0 error_inp_plus_0 error_inn_plus_0 error_clock 0 0 0 0 0 0 0 0 error_outp_plus_0 error_outn_plus_0 vbp vdd 0 err_slicer
Xerror_latch_plus_0 error_outp_plus_0 error_outn_plus_0 error_q_plus_0 error_qb_plus_0 vdd 0 sr_latch
.ic v(error_q_plus_0)=0 v(error_qb_plus_0)={vdd}
Verror_p_plus_63 error_source_p_plus_63 0 dc 0.2
Verror_n_plus_63 error_source_n_plus_63 0 dc 0.2
Rerror_p_plus_63 error_source_p_plus_63 error_inp_plus_63 2k
Rerror_n_plus_63 error_source_n_plus_63 error_inn_plus_63 2k
Xerror_plus_63 error_inp_plus_63 error_inn_plus_63 error_clock 0 high high high high high high 0 error_outp_plus_63 error_outn_plus_63 vbp vdd 0 err_slicer magnitude=63
Xerror_latch_plus_63 error_outp_plus_63 error_outn_plus_63 error_q_plus_63 error_qb_plus_63 vdd 0 sr_latch
.ic v(error_q_plus_63)=0 v(error_qb_plus_63)={vdd}
Verror_p_plus_64 error_source_p_plus_64 0 dc 0.2
Verror_n_plus_64 error_source_n_plus_64 0 dc 0.2
Rerror_p_plus_64 error_source_p_plus_64 error_inp_plus_64 2k
Rerror_n_plus_64 error_source_n_plus_64 error_inn_plus_64 2k
Xerror_plus_64 error_inp_plus_64 error_inn_plus_64 error_clock 0 0 0 0 0 0 0 high error_outp_plus_64 error_outn_plus_64 vbp vdd 0 err_slicer magnitude=64
Xerror_latch_plus_64 error_outp_plus_64 error_outn_plus_64 error_q_plus_64 error_qb_plus_64 vdd 0 sr_latch
.ic v(error_q_plus_64)=0 v(error_qb_plus_64)={vdd}
Verror_p_plus_127 error_source_p_plus_127 0 dc 0.2
Verror_n_plus_127 error_source_n_plus_127 0 dc 0.2
Rerror_p_plus_127 error_source_p_plus_127 error_inp_plus_127 2k
Rerror_n_plus_127 error_source_n_plus_127 error_inn_plus_127 2k
Xerror_plus_127 error_inp_plus_127 error_inn_plus_127 error_clock 0 high high high high high high high error_outp_plus_127 error_outn_plus_127 vbp vdd 0 err_slicer magnitude=127
Xerror_latch_plus_127 error_outp_plus_127 error_outn_plus_127 error_q_plus_127 error_qb_plus_127 vdd 0 sr_latch
.ic v(error_q_plus_127)=0 v(error_qb_plus_127)={vdd}

* KLU, because the matrix of the clock loads and nine slicers makes the default solver the larger cost
.options klu

.tran 1p 760p 0 1p

.control

* slicer decisions and energy
run
let half = v(vdd)[0]/2
meas tran decide_first trig v(clk) val=$&half fall=1 targ v(outp) val=$&half rise=1 > /dev/null
meas tran decide_second trig v(clk) val=$&half fall=2 targ v(outn) val=$&half rise=1 > /dev/null
meas tran decide_third trig v(clk) val=$&half fall=3 targ v(outn) val=$&half rise=2 > /dev/null
meas tran first_fall when v(clk)=$&half fall=1 > /dev/null
meas tran second_fall when v(clk)=$&half fall=2 > /dev/null
meas tran third_fall when v(clk)=$&half fall=3 > /dev/null
let sample_first = first_fall + 60p
let sample_second = second_fall + 60p
let sample_third = third_fall + 60p
meas tran first_p find v(outp) at=$&sample_first > /dev/null
meas tran first_n find v(outn) at=$&sample_first > /dev/null
meas tran second_p find v(outp) at=$&sample_second > /dev/null
meas tran second_n find v(outn) at=$&sample_second > /dev/null
meas tran third_p find v(outp) at=$&sample_third > /dev/null
meas tran third_n find v(outn) at=$&sample_third > /dev/null
let energy_start = first_fall - 20p
let energy_stop = energy_start + 500p
meas tran charge integ i(Vslicer) from=$&energy_start to=$&energy_stop > /dev/null
let decide = decide_first
if decide_second > decide
  let decide = decide_second
end
if decide_third > decide
  let decide = decide_third
end
let decide_2mv_ps = decide*1e12
let decide_2mv_ok = 0
if first_p > half & first_n < half & second_n > half & second_p < half & third_n > half & third_p < half
  let decide_2mv_ok = 1
end
let energy_fj = -charge*v(vdd)[0]/2*1e15
set decide_text = "$&decide_2mv_ps"
set ok_text = "$&decide_2mv_ok"
set energy_text = "$&energy_fj"

* Bisect every error slicer's threshold over +-900 mV in 11 steps.
* The full-code thresholds lie within about 20 mV of 800 mV at ss, so the search reaches past them.
* A single evaluation from reset decides each step, read at 150 ps. The run above is the first
* step, since every error slicer evaluated 0 mV in it from the same start. Keep the 1 ps ceiling,
* because at 2 ps the thresholds at full code moved by 5 to 9 % and left the search range at ss.
set low_minus_127 = -0.9
set high_minus_127 = 0.9
set low_minus_64 = -0.9
set high_minus_64 = 0.9
set low_minus_63 = -0.9
set high_minus_63 = 0.9
set low_minus_0 = -0.9
set high_minus_0 = 0.9
set low_plus_0 = -0.9
set high_plus_0 = 0.9
set low_plus_63 = -0.9
set high_plus_63 = 0.9
set low_plus_64 = -0.9
set high_plus_64 = 0.9
set low_plus_127 = -0.9
set high_plus_127 = 0.9
set decision_plot = $curplot
setplot const
let step = 0
setplot $decision_plot
while step < 11
  if step > 0
    let middle = ($low_minus_127 + $high_minus_127)/2
    alter Verror_p_minus_127 dc = 0.2 + middle/2
    alter Verror_n_minus_127 dc = 0.2 - middle/2
    let middle = ($low_minus_64 + $high_minus_64)/2
    alter Verror_p_minus_64 dc = 0.2 + middle/2
    alter Verror_n_minus_64 dc = 0.2 - middle/2
    let middle = ($low_minus_63 + $high_minus_63)/2
    alter Verror_p_minus_63 dc = 0.2 + middle/2
    alter Verror_n_minus_63 dc = 0.2 - middle/2
    let middle = ($low_minus_0 + $high_minus_0)/2
    alter Verror_p_minus_0 dc = 0.2 + middle/2
    alter Verror_n_minus_0 dc = 0.2 - middle/2
    let middle = ($low_plus_0 + $high_plus_0)/2
    alter Verror_p_plus_0 dc = 0.2 + middle/2
    alter Verror_n_plus_0 dc = 0.2 - middle/2
    let middle = ($low_plus_63 + $high_plus_63)/2
    alter Verror_p_plus_63 dc = 0.2 + middle/2
    alter Verror_n_plus_63 dc = 0.2 - middle/2
    let middle = ($low_plus_64 + $high_plus_64)/2
    alter Verror_p_plus_64 dc = 0.2 + middle/2
    alter Verror_n_plus_64 dc = 0.2 - middle/2
    let middle = ($low_plus_127 + $high_plus_127)/2
    alter Verror_p_plus_127 dc = 0.2 + middle/2
    alter Verror_n_plus_127 dc = 0.2 - middle/2
    tran 1p 150p 0 1p
  end

  * Decisions at 150 ps
  meas tran p_minus_127 find v(error_outp_minus_127) at=150p > /dev/null
  meas tran n_minus_127 find v(error_outn_minus_127) at=150p > /dev/null
  meas tran p_minus_64 find v(error_outp_minus_64) at=150p > /dev/null
  meas tran n_minus_64 find v(error_outn_minus_64) at=150p > /dev/null
  meas tran p_minus_63 find v(error_outp_minus_63) at=150p > /dev/null
  meas tran n_minus_63 find v(error_outn_minus_63) at=150p > /dev/null
  meas tran p_minus_0 find v(error_outp_minus_0) at=150p > /dev/null
  meas tran n_minus_0 find v(error_outn_minus_0) at=150p > /dev/null
  meas tran p_plus_0 find v(error_outp_plus_0) at=150p > /dev/null
  meas tran n_plus_0 find v(error_outn_plus_0) at=150p > /dev/null
  meas tran p_plus_63 find v(error_outp_plus_63) at=150p > /dev/null
  meas tran n_plus_63 find v(error_outn_plus_63) at=150p > /dev/null
  meas tran p_plus_64 find v(error_outp_plus_64) at=150p > /dev/null
  meas tran n_plus_64 find v(error_outn_plus_64) at=150p > /dev/null
  meas tran p_plus_127 find v(error_outp_plus_127) at=150p > /dev/null
  meas tran n_plus_127 find v(error_outn_plus_127) at=150p > /dev/null
  let middle = ($low_minus_127 + $high_minus_127)/2
  if p_minus_127 > n_minus_127
    set high_minus_127 = "$&middle"
  else
    set low_minus_127 = "$&middle"
  end
  let middle = ($low_minus_64 + $high_minus_64)/2
  if p_minus_64 > n_minus_64
    set high_minus_64 = "$&middle"
  else
    set low_minus_64 = "$&middle"
  end
  let middle = ($low_minus_63 + $high_minus_63)/2
  if p_minus_63 > n_minus_63
    set high_minus_63 = "$&middle"
  else
    set low_minus_63 = "$&middle"
  end
  let middle = ($low_minus_0 + $high_minus_0)/2
  if p_minus_0 > n_minus_0
    set high_minus_0 = "$&middle"
  else
    set low_minus_0 = "$&middle"
  end
  let middle = ($low_plus_0 + $high_plus_0)/2
  if p_plus_0 > n_plus_0
    set high_plus_0 = "$&middle"
  else
    set low_plus_0 = "$&middle"
  end
  let middle = ($low_plus_63 + $high_plus_63)/2
  if p_plus_63 > n_plus_63
    set high_plus_63 = "$&middle"
  else
    set low_plus_63 = "$&middle"
  end
  let middle = ($low_plus_64 + $high_plus_64)/2
  if p_plus_64 > n_plus_64
    set high_plus_64 = "$&middle"
  else
    set low_plus_64 = "$&middle"
  end
  let middle = ($low_plus_127 + $high_plus_127)/2
  if p_plus_127 > n_plus_127
    set high_plus_127 = "$&middle"
  else
    set low_plus_127 = "$&middle"
  end
  destroy all
  let step = step + 1
end

* thresholds in mV, failing when one stays at the edge of the search
let found = 1
let threshold_minus_127 = ($low_minus_127 + $high_minus_127)/2*1000
if threshold_minus_127 < -898.0 | threshold_minus_127 > 898.0
  let found = 0
end
let threshold_minus_64 = ($low_minus_64 + $high_minus_64)/2*1000
if threshold_minus_64 < -898.0 | threshold_minus_64 > 898.0
  let found = 0
end
let threshold_minus_63 = ($low_minus_63 + $high_minus_63)/2*1000
if threshold_minus_63 < -898.0 | threshold_minus_63 > 898.0
  let found = 0
end
let threshold_minus_0 = ($low_minus_0 + $high_minus_0)/2*1000
if threshold_minus_0 < -898.0 | threshold_minus_0 > 898.0
  let found = 0
end
let threshold_plus_0 = ($low_plus_0 + $high_plus_0)/2*1000
if threshold_plus_0 < -898.0 | threshold_plus_0 > 898.0
  let found = 0
end
let threshold_plus_63 = ($low_plus_63 + $high_plus_63)/2*1000
if threshold_plus_63 < -898.0 | threshold_plus_63 > 898.0
  let found = 0
end
let threshold_plus_64 = ($low_plus_64 + $high_plus_64)/2*1000
if threshold_plus_64 < -898.0 | threshold_plus_64 > 898.0
  let found = 0
end
let threshold_plus_127 = ($low_plus_127 + $high_plus_127)/2*1000
if threshold_plus_127 < -898.0 | threshold_plus_127 > 898.0
  let found = 0
end
let err_monotonic = 1
if threshold_minus_64 < threshold_minus_127
  let err_monotonic = 0
end
if threshold_minus_63 < threshold_minus_64
  let err_monotonic = 0
end
if threshold_minus_0 < threshold_minus_63
  let err_monotonic = 0
end
if threshold_plus_0 < threshold_minus_0
  let err_monotonic = 0
end
if threshold_plus_63 < threshold_plus_0
  let err_monotonic = 0
end
if threshold_plus_64 < threshold_plus_63
  let err_monotonic = 0
end
if threshold_plus_127 < threshold_plus_64
  let err_monotonic = 0
end
let err_range_pos_mv = threshold_plus_127
let err_range_neg_mv = threshold_minus_127

echo "decide_2mv_ps = $decide_text"
echo "decide_2mv_ok = $ok_text"
echo "energy_fj = $energy_text"
if found = 1
  echo "err_range_pos_mv = $&err_range_pos_mv"
  echo "err_range_neg_mv = $&err_range_neg_mv"
  echo "err_monotonic = $&err_monotonic"
else
  echo "error slicer threshold search failed: a threshold lies outside the search range"
end
echo "threshold minus_127: $&threshold_minus_127 mV"
echo "threshold minus_64: $&threshold_minus_64 mV"
echo "threshold minus_63: $&threshold_minus_63 mV"
echo "threshold minus_0: $&threshold_minus_0 mV"
echo "threshold plus_0: $&threshold_plus_0 mV"
echo "threshold plus_63: $&threshold_plus_63 mV"
echo "threshold plus_64: $&threshold_plus_64 mV"
echo "threshold plus_127: $&threshold_plus_127 mV"
.endc
.end
