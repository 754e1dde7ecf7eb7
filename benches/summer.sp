Summer with its tap and trim DACs: common mode over every code, gain at Vref +-90 mV, time constant, tail under a DQ step
.include benches/dram_driver.sp

* Settings, changed by the control section with alterparam and reset
* dac selects the DAC that the counter drives (1 to 4 for the taps, 5 for the trim, 0 for none),
* others puts the rest at full code, force is tap one's code outside the walk, strobe stops the
* clock at 0, and stepping with step_level sets the DQ step run and its settled levels.
.param dac=0 others=0 sign=0 decision=0 force=0 strobe=1
.param dq_level=0.114 stepping=0 step_level=0

* Supplies and reference
Vdd_bias vdd_bias 0 {vdd}
Vdd_sum vdd_sum 0 {vdd}
Vdd_tail vdd_tail 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Iref iref 0 20u

* DQ from the bench DRAM driver through the pad and termination
* Outside the step run the pull-up leg alone holds the pad at the level of vdq, and the step run
* switches both legs to the pattern: low, high from 0.1 ns, low again from 1.1 ns, with 25 ps edges.
Vdq dq_set 0 {dq_level}
Vstepping stepping 0 {stepping}
Vup_step up_step 0 dc {step_level} pwl(0 0 100p 0 125p 1 1100p 1 1125p 0)
Vdn_step dn_step 0 dc {1 - step_level} pwl(0 1 100p 1 125p 0 1100p 0 1125p 1)
Bup up 0 V = (1 - v(stepping))*48*v(dq_set)/(40*({vddq} - v(dq_set))) + v(stepping)*v(up_step)
Bdn dn 0 V = v(stepping)*v(dn_step)
Xdriver up dn dq dram_driver
Xpad dq 0 pad_term
Vvref vref_src 0 0.114
Rvref vref_src vref 50
Cvref vref 0 1p

* Bias block
Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd_bias 0 bias

* Summer E, alone on vdd_tail, whose current is its tail and loop tail
Xsum dq vref outp outn vbp_sum vbn vcm_ref vdd_tail 0 summer
Cw_outp outp 0 {cwire*cscale}
Cw_outn outn 0 {cwire*cscale}

* Summer O shares DQ and vbp_sum, so a DQ edge kicks the line with both tails as in the slice
Xsum_o dq vref outp_o outn_o vbp_sum vbn vcm_ref vdd_load 0 summer
Cw_outp_o outp_o 0 {cwire*cscale}
Cw_outn_o outn_o 0 {cwire*cscale}

* Slicer E and the error slicer, each into its SR latch
* At time zero the clock source is low, which holds both slicers in reset for the operating points,
* the DC sweeps and the AC runs. In the strobe runs slicer E samples at about 250 ps and every 250 ps
* after, 8 ps after a code read.
Vclock clock_source 0 pulse(0 {vdd*strobe} 217p 20p 20p 105p 250p)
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

* Differential test current for the output time constant, zero in every other analysis
Iprobe_p 0 outp dc 0 ac 0.5
Iprobe_n 0 outn dc 0 ac -0.5

* Tap and trim DACs
* Each starts at the code that it holds at time zero, where the counter is at zero.
.param code1={(dac == 1 ? 0 : 31*others) + force} code2={dac == 2 ? 0 : 31*others}
.param code3={dac == 3 ? 0 : 31*others} code4={dac == 4 ? 0 : 31*others} code5={dac == 5 ? 0 : 127*others}
Xtap1 outp outn d1 db1 s1 m1_0 m1_1 m1_2 m1_3 m1_4 vbp_tap1 vdd_sum 0 tap_dac
+ negative={sign} magnitude={code1}
Xtap2 outp outn d2 db2 s2 m2_0 m2_1 m2_2 m2_3 m2_4 vbp_tap vdd_sum 0 tap_dac_small
+ negative={sign} magnitude={code2}
Xtap3 outp outn d3 db3 s3 m3_0 m3_1 m3_2 m3_3 m3_4 vbp_tap vdd_sum 0 tap_dac_small
+ negative={sign} magnitude={code3}
Xtap4 outp outn d4 db4 s4 m4_0 m4_1 m4_2 m4_3 m4_4 vbp_tap vdd_sum 0 tap_dac_small
+ negative={sign} magnitude={code4}
Xtrim outp outn s5 m5_0 m5_1 m5_2 m5_3 m5_4 m5_5 m5_6 vbp_trim vdd_sum 0 trim_dac
+ negative={sign} magnitude={code5}

* Start summer E's loop from the DAC current at time zero
* Summer E's sinks carry the DAC current as well as the tail, so its loop's control voltage rises
* with the DACs' total (load, uA). From the cell's guess, which is for code zero, the direct iteration
* failed with every other DAC at full code, so the guess follows a fit to operating points at tt,
* which holds within 15 mV at ss and ff. It must come after Xsum to take the place of the cell's own.
.param load={6.25*code1 + 2.08*(code2 + code3 + code4) + 1.88*code5}
.nodeset v(xsum.vctl)={0.295 + 0.167e-3*load}

* Code counter, four codes every strobe period
Vcount0 count0 0 PULSE(0 {vdd} 5.95e-11 6e-12 6e-12 5.65e-11 1.25e-10)
Vcount1 count1 0 PULSE(0 {vdd} 1.22e-10 6e-12 6e-12 1.19e-10 2.5e-10)
Vcount2 count2 0 PULSE(0 {vdd} 2.47e-10 6e-12 6e-12 2.44e-10 5e-10)
Vcount3 count3 0 PULSE(0 {vdd} 4.97e-10 6e-12 6e-12 4.94e-10 1e-09)
Vcount4 count4 0 PULSE(0 {vdd} 9.97e-10 6e-12 6e-12 9.94e-10 2e-09)
Vcount5 count5 0 PULSE(0 {vdd} 1.997e-09 6e-12 6e-12 1.994e-09 4e-09)
Vcount6 count6 0 PULSE(0 {vdd} 3.997e-09 6e-12 6e-12 3.994e-09 8e-09)

* Static settings
* The counter drives the selected DAC, the others take the common level, and force adds to tap one's code.
Vselect1 select1 0 {dac == 1 ? 1 : 0}
Vselect2 select2 0 {dac == 2 ? 1 : 0}
Vselect3 select3 0 {dac == 3 ? 1 : 0}
Vselect4 select4 0 {dac == 4 ? 1 : 0}
Vselect5 select5 0 {dac == 5 ? 1 : 0}
Vothers others 0 {vdd*others}
Vsign sign 0 {vdd*sign}
Vdecision decision 0 {vdd*decision}
Vforce0 force0 0 {vdd*(floor(force/1) - 2*floor(force/2))}
Vforce1 force1 0 {vdd*(floor(force/2) - 2*floor(force/4))}
Vforce2 force2 0 {vdd*(floor(force/4) - 2*floor(force/8))}
Vforce3 force3 0 {vdd*(floor(force/8) - 2*floor(force/16))}
Vforce4 force4 0 {vdd*(floor(force/16) - 2*floor(force/32))}

* Code, sign and decision nets
Bd1 d1 0 V = v(decision)
Bdb1 db1 0 V = {vdd} - v(decision)
Bd2 d2 0 V = v(decision)
Bdb2 db2 0 V = {vdd} - v(decision)
Bd3 d3 0 V = v(decision)
Bdb3 db3 0 V = {vdd} - v(decision)
Bd4 d4 0 V = v(decision)
Bdb4 db4 0 V = {vdd} - v(decision)
Bs1 s1 0 V = v(sign)
Bs2 s2 0 V = v(sign)
Bs3 s3 0 V = v(sign)
Bs4 s4 0 V = v(sign)
Bs5 s5 0 V = v(sign)
Bm1_0 m1_0 0 V = v(select1)*v(count0) + (1 - v(select1))*v(others) + v(force0)
Bm1_1 m1_1 0 V = v(select1)*v(count1) + (1 - v(select1))*v(others) + v(force1)
Bm1_2 m1_2 0 V = v(select1)*v(count2) + (1 - v(select1))*v(others) + v(force2)
Bm1_3 m1_3 0 V = v(select1)*v(count3) + (1 - v(select1))*v(others) + v(force3)
Bm1_4 m1_4 0 V = v(select1)*v(count4) + (1 - v(select1))*v(others) + v(force4)
Bm2_0 m2_0 0 V = v(select2)*v(count0) + (1 - v(select2))*v(others)
Bm2_1 m2_1 0 V = v(select2)*v(count1) + (1 - v(select2))*v(others)
Bm2_2 m2_2 0 V = v(select2)*v(count2) + (1 - v(select2))*v(others)
Bm2_3 m2_3 0 V = v(select2)*v(count3) + (1 - v(select2))*v(others)
Bm2_4 m2_4 0 V = v(select2)*v(count4) + (1 - v(select2))*v(others)
Bm3_0 m3_0 0 V = v(select3)*v(count0) + (1 - v(select3))*v(others)
Bm3_1 m3_1 0 V = v(select3)*v(count1) + (1 - v(select3))*v(others)
Bm3_2 m3_2 0 V = v(select3)*v(count2) + (1 - v(select3))*v(others)
Bm3_3 m3_3 0 V = v(select3)*v(count3) + (1 - v(select3))*v(others)
Bm3_4 m3_4 0 V = v(select3)*v(count4) + (1 - v(select3))*v(others)
Bm4_0 m4_0 0 V = v(select4)*v(count0) + (1 - v(select4))*v(others)
Bm4_1 m4_1 0 V = v(select4)*v(count1) + (1 - v(select4))*v(others)
Bm4_2 m4_2 0 V = v(select4)*v(count2) + (1 - v(select4))*v(others)
Bm4_3 m4_3 0 V = v(select4)*v(count3) + (1 - v(select4))*v(others)
Bm4_4 m4_4 0 V = v(select4)*v(count4) + (1 - v(select4))*v(others)
Bm5_0 m5_0 0 V = v(select5)*v(count0) + (1 - v(select5))*v(others)
Bm5_1 m5_1 0 V = v(select5)*v(count1) + (1 - v(select5))*v(others)
Bm5_2 m5_2 0 V = v(select5)*v(count2) + (1 - v(select5))*v(others)
Bm5_3 m5_3 0 V = v(select5)*v(count3) + (1 - v(select5))*v(others)
Bm5_4 m5_4 0 V = v(select5)*v(count4) + (1 - v(select5))*v(others)
Bm5_5 m5_5 0 V = v(select5)*v(count5) + (1 - v(select5))*v(others)
Bm5_6 m5_6 0 V = v(select5)*v(count6) + (1 - v(select5))*v(others)

.control
set noaskquit
set num_threads=1
setplot const

* Operating point at DQ = Vref with every code at zero
op
set result_plot = $curplot
setplot const
let outp_zero = {$result_plot}.v(outp)
let outn_zero = {$result_plot}.v(outn)
let idd = -{$result_plot}.i(vdd_sum) - {$result_plot}.i(vdd_tail)
let ibias = -{$result_plot}.i(vdd_bias)
let tail = -@n.xsum.ntail[ids]
destroy $result_plot
echo "operating point: outp $&outp_zero V, outn $&outn_zero V"

* Walk each DAC through every code for each sign, decision and level of the other DACs
* The strobe is stopped, so the slicers rest in reset, and each code is read once, 8 ps before its
* 62.5 ps slot ends. The strobe runs below hold the kicks. Taps three and four are the cell of tap two
* on the same nets and line, so tap two stands for them and they stay in the other DACs.
* At DQ = Vref the circuit is its own mirror image with outp and outn swapped, so a setting that
* sends every current to the other output repeats one already walked and is left out. A tap sends its
* current to outp for sign 0 and decision 0 or for sign 1 and decision 1, and the trim DAC for sign 0.
* Every setting goes in through alterparam and reset, so that the DACs' start states follow it and
* each transient's operating point converges without stepping.
alterparam strobe = 0
let cm_worst = 0
let codes = 0
let dac = 1
while dac <= 5
  if dac = 3
    let dac = 5
  end
  set dac_name = "$&dac"
  alterparam dac = $&dac
  let slots = 32
  if dac = 5
    let slots = 128
  end
  let stop = slots*62.5e-12
  let others = 0
  while others <= 1
    alterparam others = $&others
    let sign = 0
    while sign <= 1
      alterparam sign = $&sign
      let decision = 0
      while decision <= 1
        alterparam decision = $&decision
        let tap_side = sign + decision - 2*sign*decision
        let mirror = 0
        if others = 0
          let mirror = sign
          if dac < 5
            let mirror = tap_side
          end
          if (dac = 5) & (decision > 0)
            let mirror = 1
          end
        else
          let mirror = tap_side
        end
        if mirror = 0
          reset
          tran 1p $&stop 0 10p
          linearize v(outp) v(outn)
          set result_plot = $curplot
          setplot const
          let finish = {$result_plot}.time[length({$result_plot}.time) - 1]
          let common = ({$result_plot}.v(outp) + {$result_plot}.v(outn))/2
          destroy $result_plot
          let cm_error = 0
          if finish < stop*0.999
            echo "transient of DAC $dac_name stopped early at $&finish s"
            let cm_error = 1
          else
            let slot = 1
            while slot <= slots
              let error = abs(common[floor(slot*62.5 - 8)] - 0.2)
              if error > cm_error
                let cm_error = error
              end
              let slot = slot + 1
            end
          end
          if cm_error > cm_worst
            let cm_worst = cm_error
          end
          let codes = codes + slots
        end
        let decision = decision + 1
      end
      let sign = sign + 1
    end
    let others = others + 1
  end
  echo "DAC $dac_name swept, worst common-mode error so far $&cm_worst V"
  let dac = dac + 1
end
echo "common-mode sweep: $&codes codes"
alterparam dac = 0
alterparam strobe = 1

* Run the strobe with every code at zero, then with every DAC at full scale in each sign and decision
* The common mode is read as in the walk, 8 ps before the end of each 62.5 ps slot, so two of the four
* reads in a strobe period fall just before slicer E samples or resets and every read is at least
* 50 ps after the last kick. The largest excursion of the common
* mode after the first strobe edge, kicks included, is printed on its own as cm_kick_peak_mv.
* A step ceiling of 5 ps stops the transient at the first strobe edge with too small a time step, so it is 3 ps.
let kick_worst = 0
let state = 0
while state <= 4
  let others = 0
  let sign = 0
  let decision = 0
  if state > 0
    let others = 1
    let sign = floor((state - 1)/2)
    let decision = state - 1 - 2*sign
  end
  alterparam others = $&others
  alterparam sign = $&sign
  alterparam decision = $&decision
  reset
  tran 1p 1n 0 3p
  linearize v(outp) v(outn)
  set result_plot = $curplot
  setplot const
  let finish = {$result_plot}.time[length({$result_plot}.time) - 1]
  let common = ({$result_plot}.v(outp) + {$result_plot}.v(outn))/2
  destroy $result_plot
  let cm_error = 0
  if finish < 0.999e-9
    echo "strobe run $&state stopped early at $&finish s"
    let cm_error = 1
  else
    let slot = 5
    while slot <= 16
      let error = abs(common[floor(slot*62.5 - 8)] - 0.2)
      if error > cm_error
        let cm_error = error
      end
      let slot = slot + 1
    end
    let kick = vecmax(abs(common[20,length(common) - 1] - 0.2))
    if kick > kick_worst
      let kick_worst = kick
    end
  end
  echo "strobe run $&state: others $&others, sign $&sign, decision $&decision, common-mode error $&cm_error V"
  if cm_error > cm_worst
    let cm_worst = cm_error
  end
  let state = state + 1
end
alterparam others = 0
alterparam sign = 0
alterparam decision = 0

* Step DQ between the driver's levels with the strobe stopped and read summer E's supply current
* The settled values come from operating points at each level. Within one UI of an edge the current
* may lie anywhere between its two settled values, because the tail's drain follows DQ; outside that
* band, and after that UI, its distance from the settled value of the new level is the excursion.
* The slicers stay in reset, so the figure holds the DQ edges alone.
alterparam strobe = 0
alterparam stepping = 1
alterparam step_level = 1
reset
op
set result_plot = $curplot
setplot const
let supply_high = -{$result_plot}.i(vdd_tail)
let level_high = {$result_plot}.v(dq)
destroy $result_plot
alterparam step_level = 0
reset
op
set result_plot = $curplot
setplot const
let supply_low = -{$result_plot}.i(vdd_tail)
let level_low = {$result_plot}.v(dq)
destroy $result_plot
tran 1p 2.1n 0 3p
set result_plot = $curplot
setplot const
let finish = {$result_plot}.time[length({$result_plot}.time) - 1]
let step_time = {$result_plot}.time
let supply = -{$result_plot}.i(vdd_tail)
let line = {$result_plot}.v(vbp_sum)
destroy $result_plot
let step_worst = 100
if finish < 2.099e-9
  echo "DQ step run stopped early at $&finish s"
else
  let band_low = supply_high
  let band_high = supply_low
  if supply_low < supply_high
    let band_low = supply_low
    let band_high = supply_high
  end
  let outside = (band_low - supply + abs(band_low - supply))/2 + (supply - band_high + abs(supply - band_high))/2
  let rise_near = step_time ge 100e-12 and step_time lt 225e-12
  let rise_late = step_time ge 225e-12 and step_time lt 1100e-12
  let fall_near = step_time ge 1100e-12 and step_time lt 1225e-12
  let fall_late = step_time ge 1225e-12
  let rise_excursion = vecmax(rise_near*outside + rise_late*abs(supply - supply_high))/supply_high
  let fall_excursion = vecmax(fall_near*outside + fall_late*abs(supply - supply_low))/supply_low
  let line_excursion = vecmax(abs(line - line[0]))
  let step_worst = 100*rise_excursion
  if fall_excursion > rise_excursion
    let step_worst = 100*fall_excursion
  end
  echo "DQ step from $&level_low V to $&level_high V: summer E supply $&supply_low A low, $&supply_high A high"
  echo "largest excursion $&rise_excursion after the rising edge, $&fall_excursion after the falling edge, vbp_sum $&line_excursion V"
end
alterparam stepping = 0
alterparam strobe = 1

* Search the tap-one code that cancels DQ = Vref +-90 mV, then read gain and time constant there
let gain_worst = 1e3
let tau_worst = 0
let offset = -1
while offset <= 1
  let dq_level = 0.114 + 0.09*offset
  let decision = 0
  if offset > 0
    let decision = 1
  end
  alterparam decision = $&decision
  alterparam dq_level = $&dq_level
  let code = 0
  if offset <> 0
    let bit = 4
    while bit >= 0
      let trial = code + 2^bit
      alterparam force = $&trial
      reset
      op
      set result_plot = $curplot
      setplot const
      let vod = {$result_plot}.v(outp) - {$result_plot}.v(outn)
      destroy $result_plot
      if vod*offset > 0
        let code = trial
      end
      let bit = bit - 1
    end
  end
  let best = code
  let best_error = 1e3
  let trial = code
  while trial <= code + 1
    if trial <= 31
      alterparam force = $&trial
      reset
      op
      set result_plot = $curplot
      setplot const
      let residual = abs({$result_plot}.v(outp) - {$result_plot}.v(outn))
      destroy $result_plot
      if residual < best_error
        let best_error = residual
        let best = trial
      end
    end
    let trial = trial + 1
  end
  alterparam force = $&best
  reset
  let dq_low = dq_level - 0.001
  let dq_high = dq_level + 0.001
  dc vdq $&dq_low $&dq_high 0.001
  set result_plot = $curplot
  setplot const
  let vod = {$result_plot}.v(outp) - {$result_plot}.v(outn)
  let points = length(vod)
  let gain = (vod[points - 1] - vod[0])/0.002
  destroy $result_plot
  if points < 3
    echo "gain sweep at $&dq_level V failed"
    let gain = 0
  end
  ac dec 40 1e8 1e12
  set result_plot = $curplot
  setplot const
  let response = abs({$result_plot}.v(outp) - {$result_plot}.v(outn))
  let response = response/response[0]
  let frequency_axis = real({$result_plot}.frequency)
  destroy $result_plot
  let corner = 0
  let index = 1
  while index < length(response)
    if corner = 0
      if response[index] < 0.7071
        let fraction = (response[index - 1] - 0.7071)/(response[index - 1] - response[index])
        let corner = frequency_axis[index - 1]*(frequency_axis[index]/frequency_axis[index - 1])^fraction
      end
    end
    let index = index + 1
  end
  if corner = 0
    echo "no corner frequency found at $&dq_level V"
    let corner = 1
  end
  let tau = 1/(2*pi*corner)
  echo "DQ $&dq_level V: tap-one code $&best, residual $&best_error V, gain $&gain, time constant $&tau s"
  if gain < gain_worst
    let gain_worst = gain
  end
  if tau > tau_worst
    let tau_worst = tau
  end
  let offset = offset + 1
end

* Figures
let cm_dev_max_mv = cm_worst*1e3
let cm_kick_peak_mv = kick_worst*1e3
let gain_min = gain_worst
let tau_ps = tau_worst*1e12
let tail_ua = tail*1e6
let idd_ua = idd*1e6
let bias_idd_ua = ibias*1e6
let tail_step_pct = step_worst
echo "cm_dev_max_mv = $&cm_dev_max_mv"
echo "cm_kick_peak_mv = $&cm_kick_peak_mv"
echo "gain_min = $&gain_min"
echo "tau_ps = $&tau_ps"
echo "tail_ua = $&tail_ua"
echo "idd_ua = $&idd_ua"
echo "bias_idd_ua = $&bias_idd_ua"
echo "tail_step_pct = $&tail_step_pct"
.endc

.end
