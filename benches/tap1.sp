Tap one: range referred to DQ in both signs, a sweep over every code, and its current as the decision toggles

* State of each analysis, set by the control section
* negative is tap one's sign and full_code holds its magnitude at 31. sweep runs the code counter
* from code 0, decided sets the decision, toggle pulses the decision latch instead, and strobe stops
* the strobe at 0.
.param negative=0 full_code=0 sweep=0 decided=0 toggle=0 strobe=1

* Supplies and reference
Vdd_bias vdd_bias 0 {vdd}
Vdd_sum vdd_sum 0 {vdd}
Vdd_tap1 vdd_tap1 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Iref iref 0 20u

* DQ through the 40 ohm termination, Vref from the bench source
Vdq dq_src 0 0.114
Rdq dq_src dq 40
Vvref vref_src 0 0.114
Rvref vref_src vref 50
Cvref vref 0 1p

* Bias block
Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd_bias 0 bias

* Summer E
Xsum dq vref outp outn vbp_sum vbn vcm_ref vdd_sum 0 summer
Cw_outp outp 0 {cwire*cscale}
Cw_outn outn 0 {cwire*cscale}

* Slicer E and the error slicer, each into its SR latch
* At time zero the clock source is low, which holds both slicers in reset for the operating points
* and DC sweeps. The code sweep and the toggle run stop the strobe and leave the slicers in reset.
Vclock clock_source 0 pulse(0 {vdd*strobe} 216p 20p 20p 105p 250p)
Rclock clock_source clock_in 200
Xclock clock_in ck_e ckb_e ck_o ckb_o vdd_load 0 clk_gen
Xslice_e outp outn ckb_e slice_p slice_n vdd_load 0 slicer
Xlatch_e slice_p slice_n latch_q latch_qb vdd_load 0 sr_latch
Xerror outp outn ckb_e 0 0 0 0 0 0 0 0 error_p error_n vbp_err vdd_load 0 err_slicer
Xlatch_x error_p error_n error_q error_qb vdd_load 0 sr_latch
.ic v(latch_q)=0 v(latch_qb)={vdd} v(error_q)=0 v(error_qb)={vdd}
Cw_clock_in clock_in 0 {cwire*cscale}
Cw_ck_e ck_e 0 {cwire*cscale}
Cw_ckb_e ckb_e 0 {cwire*cscale}
Cw_ck_o ck_o 0 {cwire*cscale}
Cw_ckb_o ckb_o 0 {cwire*cscale}
Cw_slice_p slice_p 0 {cwire*cscale}
Cw_slice_n slice_n 0 {cwire*cscale}
Cw_error_p error_p 0 {cwire*cscale}
Cw_error_n error_n 0 {cwire*cscale}
Cw_latch_q latch_q 0 {cwire*cscale}
Cw_latch_qb latch_qb 0 {cwire*cscale}
Cw_error_q error_q 0 {cwire*cscale}
Cw_error_qb error_qb 0 {cwire*cscale}

* Tap one under test on its own supply, taps two to four and the trim at code zero
Xtap1 outp outn d1 db1 sign m1_0 m1_1 m1_2 m1_3 m1_4 vbp_tap1 vdd_tap1 0 tap_dac
+ negative={negative} magnitude={31*full_code}
Xtap2 outp outn 0 vdd_sum 0 0 0 0 0 0 vbp_tap vdd_sum 0 tap_dac_small
Xtap3 outp outn 0 vdd_sum 0 0 0 0 0 0 vbp_tap vdd_sum 0 tap_dac_small
Xtap4 outp outn 0 vdd_sum 0 0 0 0 0 0 vbp_tap vdd_sum 0 tap_dac_small
Xtrim outp outn 0 0 0 0 0 0 0 0 vbp_trim vdd_sum 0 trim_dac

* Decision from an SR latch, as latch O drives tap one of summer E in the slice
* Its set and reset come through inverter pairs with real edges. Outside the toggle run the level of
* vdecision holds one of them high, and in the toggle run each gets a 60 ps pulse, as from slicer O,
* which sets the decision at 0.1 and 1.1 ns and resets it at 0.6 and 1.6 ns. The latch also drives
* the history flop and the nibble flop, whose clocks are held low here.
Vdecision decision 0 {vdd*decided}
Vtoggling toggling 0 {toggle}
Vset_pulse set_pulse 0 pwl(0 0 100p 0 120p {vdd} 160p {vdd} 180p 0 1100p 0 1120p {vdd} 1160p {vdd} 1180p 0)
Vreset_pulse reset_pulse 0 pwl(0 0 600p 0 620p {vdd} 660p {vdd} 680p 0 1600p 0 1620p {vdd} 1660p {vdd} 1680p 0)
Bset set_source 0 V = (1 - v(toggling))*v(decision) + v(toggling)*v(set_pulse)
Breset reset_source 0 V = (1 - v(toggling))*({vdd} - v(decision)) + v(toggling)*v(reset_pulse)
Nset1_p set_b set_source vdd_load vdd_load pmos_lvt l=20n nfin=2
Nset1_n set_b set_source 0 0 nmos_lvt l=20n nfin=2
Nset2_p set set_b vdd_load vdd_load pmos_lvt l=20n nfin=4
Nset2_n set set_b 0 0 nmos_lvt l=20n nfin=4
Nreset1_p reset_b reset_source vdd_load vdd_load pmos_lvt l=20n nfin=2
Nreset1_n reset_b reset_source 0 0 nmos_lvt l=20n nfin=2
Nreset2_p reset reset_b vdd_load vdd_load pmos_lvt l=20n nfin=4
Nreset2_n reset reset_b 0 0 nmos_lvt l=20n nfin=4
Xdecision set reset d1 db1 vdd_load 0 sr_latch state={decided}
Xhistory d1 0 history_q history_qb vdd_load 0 dff data={decided}
Xnibble d1 0 nibble_q nibble_qb vdd_load 0 dff data={decided}
Cw_set_b set_b 0 {cwire*cscale}
Cw_set set 0 {cwire*cscale}
Cw_reset_b reset_b 0 {cwire*cscale}
Cw_reset reset 0 {cwire*cscale}
Cw_db1 db1 0 {cwire*cscale}
Cw_d1 d1 0 {cwire*cscale}
Cw_history_q history_q 0 {cwire*cscale}
Cw_history_qb history_qb 0 {cwire*cscale}
Cw_nibble_q nibble_q 0 {cwire*cscale}
Cw_nibble_qb nibble_qb 0 {cwire*cscale}

* Start the set and reset drivers at time zero, both low in the toggle run
.param set_level={(1-toggle)*decided} reset_level={(1-toggle)*(1-decided)}
.nodeset v(set_b)={vdd*(1-set_level)} v(set)={vdd*set_level} v(reset_b)={vdd*(1-reset_level)}
.nodeset v(reset)={vdd*reset_level} v(db1)={vdd*(1-decided)} v(d1)={vdd*decided}

* Code counter, one code every strobe period, or a held code
Vsign sign 0 {vdd*negative}
Vcounting counting 0 {sweep}
Vcount0 count0 0 PULSE(0 {vdd} 2.45e-10 1e-11 1e-11 2.4e-10 5e-10)
Vhold0 hold0 0 {vdd*full_code}
Bm1_0 m1_0 0 V = v(counting)*v(count0) + v(hold0)
Vcount1 count1 0 PULSE(0 {vdd} 4.95e-10 1e-11 1e-11 4.9e-10 1e-09)
Vhold1 hold1 0 {vdd*full_code}
Bm1_1 m1_1 0 V = v(counting)*v(count1) + v(hold1)
Vcount2 count2 0 PULSE(0 {vdd} 9.95e-10 1e-11 1e-11 9.9e-10 2e-09)
Vhold2 hold2 0 {vdd*full_code}
Bm1_2 m1_2 0 V = v(counting)*v(count2) + v(hold2)
Vcount3 count3 0 PULSE(0 {vdd} 1.995e-09 1e-11 1e-11 1.99e-09 4e-09)
Vhold3 hold3 0 {vdd*full_code}
Bm1_3 m1_3 0 V = v(counting)*v(count3) + v(hold3)
Vcount4 count4 0 PULSE(0 {vdd} 3.995e-09 1e-11 1e-11 3.99e-09 8e-09)
Vhold4 hold4 0 {vdd*full_code}
Bm1_4 m1_4 0 V = v(counting)*v(count4) + v(hold4)

.control
set noaskquit
set num_threads=1
setplot const
op
set result_plot = $curplot
setplot const
let vhigh = {$result_plot}.v(vdd_sum)
destroy $result_plot

* Zero crossing in DQ at full code, for each sign and decision
* Every analysis below sets its state through the parameters and a reset, so that the cells'
* nodesets match it.
alterparam full_code = 1
let range_0 = 0
let range_1 = 0
let sign = 0
while sign <= 1
  alterparam negative = $&sign
  let decision = 0
  while decision <= 1
    alterparam decided = $&decision
    reset
    dc vdq -0.12 0.35 0.005
    set result_plot = $curplot
    setplot const
    let vod = {$result_plot}.v(outp) - {$result_plot}.v(outn)
    let level = {$result_plot}.v(dq_src)
    destroy $result_plot
    let crossing = 1e3
    let index = 1
    while index < length(vod)
      if vod[index - 1]*vod[index] <= 0
        if crossing = 1e3
          let crossing = level[index - 1] - vod[index - 1]*(level[index] - level[index - 1])/(vod[index] - vod[index - 1])
        end
      end
      let index = index + 1
    end
    if crossing = 1e3
      echo "sign $&sign, decision $&decision: no zero crossing in the DQ sweep"
      let crossing = 0.114
    end
    echo "sign $&sign, decision $&decision: zero crossing at DQ of $&crossing V"
    if decision = 0
      let crossing_0 = crossing
    else
      let crossing_1 = crossing
    end
    let decision = decision + 1
  end
  if sign = 0
    let range_0 = (crossing_1 - crossing_0)/2
  else
    let range_1 = (crossing_0 - crossing_1)/2
  end
  let sign = sign + 1
end

* Every code in both signs at DQ = Vref, read 12 ps before the counter's next edge
* Each code is held for one strobe period, but the strobe is stopped, so every read sees the slicers
* in reset. Output steps are referred to DQ by the ratio of range to output at full code in the same sign.
alterparam full_code = 0
alterparam decided = 0
alterparam sweep = 1
alterparam strobe = 0
let monotonic = 1
let lsb_worst = 0
let sign = 0
while sign <= 1
  alterparam negative = $&sign
  reset
  tran 1p 8n 0 10p
  linearize v(outp) v(outn)
  set result_plot = $curplot
  setplot const
  let vod = {$result_plot}.v(outp) - {$result_plot}.v(outn)
  let points = length(vod)
  destroy all
  if points < 8000
    echo "code sweep in sign $&sign stopped early"
    let monotonic = 0
    let lsb_worst = 1e3
  else
    let reads = vector(32)
    let code = 0
    while code <= 31
      let reads[code] = vod[(code + 1)*250 - 12]
      let code = code + 1
    end
    let scale = range_0/abs(reads[31] - reads[0])
    if sign = 1
      let scale = range_1/abs(reads[31] - reads[0])
    end
    let direction = 1 - 2*sign
    let code = 1
    while code <= 31
      let step = direction*(reads[code] - reads[code - 1])
      if step <= 0
        echo "sign $&sign: code $&code does not step the right way"
        let monotonic = 0
      end
      if abs(step)*scale > lsb_worst
        let lsb_worst = abs(step)*scale
      end
      let code = code + 1
    end
  end
  let sign = sign + 1
end
alterparam sweep = 0
alterparam negative = 0

* Toggle the decision at full code and read the current of tap one's sources
* The settled value comes from an operating point in each state. The strobe stays stopped, so the
* figure holds the decision edges alone. The supply pin is not read, because it also carries the
* charge of the switched nodes' junctions to the n-well.
* A reset also clears the save list, so each analysis saves the sources again.
alterparam full_code = 1
alterparam decided = 1
reset
save all @n.xtap1.nsrc_0[ids] @n.xtap1.nsrc_1[ids] @n.xtap1.nsrc_2[ids] @n.xtap1.nsrc_3[ids] @n.xtap1.nsrc_4[ids]
op
set result_plot = $curplot
setplot const
let dac_set = -({$result_plot}.@n.xtap1.nsrc_0[ids] + {$result_plot}.@n.xtap1.nsrc_1[ids] + {$result_plot}.@n.xtap1.nsrc_2[ids] + {$result_plot}.@n.xtap1.nsrc_3[ids] + {$result_plot}.@n.xtap1.nsrc_4[ids])
destroy $result_plot
alterparam decided = 0
reset
save all @n.xtap1.nsrc_0[ids] @n.xtap1.nsrc_1[ids] @n.xtap1.nsrc_2[ids] @n.xtap1.nsrc_3[ids] @n.xtap1.nsrc_4[ids]
op
set result_plot = $curplot
setplot const
let dac_reset = -({$result_plot}.@n.xtap1.nsrc_0[ids] + {$result_plot}.@n.xtap1.nsrc_1[ids] + {$result_plot}.@n.xtap1.nsrc_2[ids] + {$result_plot}.@n.xtap1.nsrc_3[ids] + {$result_plot}.@n.xtap1.nsrc_4[ids])
destroy $result_plot
alterparam toggle = 1
reset
save all @n.xtap1.nsrc_0[ids] @n.xtap1.nsrc_1[ids] @n.xtap1.nsrc_2[ids] @n.xtap1.nsrc_3[ids] @n.xtap1.nsrc_4[ids]
tran 1p 2.1n 0 3p
set result_plot = $curplot
setplot const
let finish = {$result_plot}.time[length({$result_plot}.time) - 1]
let toggle_time = {$result_plot}.time
let dac = -({$result_plot}.@n.xtap1.nsrc_0[ids] + {$result_plot}.@n.xtap1.nsrc_1[ids] + {$result_plot}.@n.xtap1.nsrc_2[ids] + {$result_plot}.@n.xtap1.nsrc_3[ids] + {$result_plot}.@n.xtap1.nsrc_4[ids])
let line = {$result_plot}.v(vbp_tap1)
let decision_level = {$result_plot}.v(d1)
destroy $result_plot
let toggle_worst = 100

* Refuse source currents that the run did not save
* ngspice reads a device vector that is missing from the plot from the circuit as one value, which
* would give an excursion near zero.
if finish < 2.099e-9
  echo "toggle run stopped early at $&finish s"
else
  if length(dac) < length(toggle_time)
    echo "toggle run saved no source currents"
  else
    let set_state = decision_level gt vhigh/2
    let settled = set_state*dac_set + (1 - set_state)*dac_reset
    let after_first = toggle_time ge 100e-12
    let toggle_worst = 100*vecmax(after_first*abs(dac - settled)/settled)
    let line_excursion = vecmax(abs(line - line[0]))
    echo "tap one at full code: $&dac_set A set, $&dac_reset A reset, vbp_tap1 moves $&line_excursion V"
  end
end

* Figures
let range_positive_mv = range_0*1e3
let range_negative_mv = range_1*1e3
let tap1_monotonic = monotonic
let tap1_lsb_max_mv = lsb_worst*1e3
let dac_toggle_pct = toggle_worst
echo "range_positive_mv = $&range_positive_mv"
echo "range_negative_mv = $&range_negative_mv"
echo "tap1_monotonic = $&tap1_monotonic"
echo "tap1_lsb_max_mv = $&tap1_lsb_max_mv"
echo "dac_toggle_pct = $&dac_toggle_pct"
.endc

.end
