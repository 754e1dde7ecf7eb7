Trim DAC: summer E after steps of the trim code, range and steps referred to DQ

* Settings, changed by the control section with alterparam and reset
* code_negative and code_magnitude are the trim code of the DC sweeps, pattern puts DQ at the high
* level of the trim pattern, and ideal hands the code to the ideal DAC.
.param code_negative=0 code_magnitude=0 pattern=0 ideal=0

* Supplies and reference
Vdd_bias vdd_bias 0 {vdd}
Vdd_sum vdd_sum 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Iref iref 0 20u

* DQ through the 40 ohm termination, Vref from the bench source
* DQ is at its swept level, or at the high level of the trim pattern while vlevel is 1.
Vdq dq_set 0 dc 0.114
Vlevel level 0 {pattern}
Bdq dq_src 0 V = v(dq_set)*(1 - v(level)) + v(level)*{vddq*40/88}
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
* The clock source is low at time zero, so both slicers are in reset for the DC sweeps. In the
* transients each code changes 150 ps after a source edge, as in the offset testbench.
Vclock clock_source 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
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

* Taps at code zero and the trim under test
Xtap1 outp outn 0 vdd_sum 0 0 0 0 0 0 vbp_tap1 vdd_sum 0 tap_dac
Xtap2 outp outn 0 vdd_sum 0 0 0 0 0 0 vbp_tap vdd_sum 0 tap_dac_small
Xtap3 outp outn 0 vdd_sum 0 0 0 0 0 0 vbp_tap vdd_sum 0 tap_dac_small
Xtap4 outp outn 0 vdd_sum 0 0 0 0 0 0 vbp_tap vdd_sum 0 tap_dac_small
Xtrim outp outn sign mag_0 mag_1 mag_2 mag_3 mag_4 mag_5 mag_6 vbp_trim vdd_sum 0 trim_dac
+ negative={code_negative*(1 - ideal)} magnitude={code_magnitude*(1 - ideal)}

* Ideal DAC of one bias LSB a code, for the summer's own response; off unless selected
Videal ideal 0 {ideal}
Bcode code 0 V = (1 - 2*v(sign_set))*(1*v(m0_set) + 2*v(m1_set) + 4*v(m2_set) + 8*v(m3_set) + 16*v(m4_set) + 32*v(m5_set) + 64*v(m6_set))
Bideal_p 0 outp I = v(ideal)*1.88e-6*max(v(code), 0)
Bideal_n 0 outn I = v(ideal)*1.88e-6*max(-v(code), 0)

* Codes 0, -64, 0, -63, -64, +127 and -127, one each 1.25 ns from 1 ns, with 10 ps edges
* Each code lands 150 ps after a clock source edge, as at a stop of the offset testbench. The DC
* values are the codes of the DC sweeps, and the trim DAC starts every run at the code of its DC
* values, which is zero in the transients.
Vsign_set sign_set 0 dc {code_negative} pwl(0 0 1n 0 1.01n 1 2.25n 1 2.26n 0 3.5n 0 3.51n 1 6n 1 6.01n 0 7.25n 0 7.26n 1)
Vm0_set m0_set 0 dc {floor(code_magnitude/1) - 2*floor(code_magnitude/2)}
+ pwl(0 0 3.5n 0 3.51n 1 4.75n 1 4.76n 0 6n 0 6.01n 1)
Vm1_set m1_set 0 dc {floor(code_magnitude/2) - 2*floor(code_magnitude/4)}
+ pwl(0 0 3.5n 0 3.51n 1 4.75n 1 4.76n 0 6n 0 6.01n 1)
Vm2_set m2_set 0 dc {floor(code_magnitude/4) - 2*floor(code_magnitude/8)}
+ pwl(0 0 3.5n 0 3.51n 1 4.75n 1 4.76n 0 6n 0 6.01n 1)
Vm3_set m3_set 0 dc {floor(code_magnitude/8) - 2*floor(code_magnitude/16)}
+ pwl(0 0 3.5n 0 3.51n 1 4.75n 1 4.76n 0 6n 0 6.01n 1)
Vm4_set m4_set 0 dc {floor(code_magnitude/16) - 2*floor(code_magnitude/32)}
+ pwl(0 0 3.5n 0 3.51n 1 4.75n 1 4.76n 0 6n 0 6.01n 1)
Vm5_set m5_set 0 dc {floor(code_magnitude/32) - 2*floor(code_magnitude/64)}
+ pwl(0 0 3.5n 0 3.51n 1 4.75n 1 4.76n 0 6n 0 6.01n 1)
Vm6_set m6_set 0 dc {floor(code_magnitude/64) - 2*floor(code_magnitude/128)}
+ pwl(0 0 1n 0 1.01n 1 2.25n 1 2.26n 0 4.75n 0 4.76n 1)
Bsign sign 0 V = {vdd}*v(sign_set)*(1 - v(ideal))
Bmag_0 mag_0 0 V = {vdd}*v(m0_set)*(1 - v(ideal))
Bmag_1 mag_1 0 V = {vdd}*v(m1_set)*(1 - v(ideal))
Bmag_2 mag_2 0 V = {vdd}*v(m2_set)*(1 - v(ideal))
Bmag_3 mag_3 0 V = {vdd}*v(m3_set)*(1 - v(ideal))
Bmag_4 mag_4 0 V = {vdd}*v(m4_set)*(1 - v(ideal))
Bmag_5 mag_5 0 V = {vdd}*v(m5_set)*(1 - v(ideal))
Bmag_6 mag_6 0 V = {vdd}*v(m6_set)*(1 - v(ideal))

.control
set noaskquit
set num_threads=1

* Zero crossing in DQ at codes near zero, around the carry into bit 6 and at full scale
* Each sweep covers 90 mV around the crossing that 1.2 mV a code predicts, on the 1 mV grid from
* -0.12 V, and the whole range from -0.12 to 0.36 V when that window holds no crossing.
let codes = vector(11)
let codes[1] = 1
let codes[2] = -1
let codes[3] = 63
let codes[4] = 64
let codes[5] = -63
let codes[6] = -64
let codes[7] = 126
let codes[8] = 127
let codes[9] = -126
let codes[10] = -127
let crossings = codes*0
let index = 0
while index < length(codes)
  let code = codes[index]
  let magnitude = abs(code)
  let negative = 0
  if code < 0
    let negative = 1
  end
  alterparam code_negative = $&negative
  alterparam code_magnitude = $&magnitude
  let centre = 0.114 - 1.2e-3*code
  let low = -0.12 + 0.001*floor((centre - 0.045 + 0.12)/0.001)
  let high = low + 0.09
  if low < -0.12
    let low = -0.12
  end
  if high > 0.36
    let high = 0.36
  end
  let attempt = 0
  let crossing = 1e3
  while attempt < 2
    reset
    dc vdq $&low $&high 0.001
    set result_plot = $curplot
    setplot const
    let vod = {$result_plot}.v(outp) - {$result_plot}.v(outn)
    let sweep = {$result_plot}.v(dq)
    destroy $result_plot
    let point = 1
    while point < length(vod)
      if vod[point - 1]*vod[point] <= 0
        if crossing = 1e3
          let crossing = sweep[point - 1] - vod[point - 1]*(sweep[point] - sweep[point - 1])/(vod[point] - vod[point - 1])
        end
      end
      let point = point + 1
    end
    let attempt = attempt + 1
    if crossing = 1e3
      let low = -0.12
      let high = 0.36
    else
      let attempt = 2
    end
  end
  if crossing = 1e3
    echo "code $&code: no zero crossing in the DQ sweep"
  end
  echo "code $&code: zero crossing at DQ of $&crossing V"
  let crossings[index] = crossing
  let index = index + 1
end
alterparam code_negative = 0
alterparam code_magnitude = 0
* A positive code cancels a DQ below Vref, so the crossing falls as the code rises.
let range_positive_mv = (crossings[0] - crossings[8])*1e3
let range_negative_mv = (crossings[10] - crossings[0])*1e3
let steps = vector(6)
let steps[0] = crossings[0] - crossings[1]
let steps[1] = crossings[2] - crossings[0]
let steps[2] = crossings[3] - crossings[4]
let steps[3] = crossings[6] - crossings[5]
let steps[4] = crossings[7] - crossings[8]
let steps[5] = crossings[10] - crossings[9]
let step_max_mv = vecmax(abs(steps))*1e3
let step_min_mv = vecmin(steps)*1e3

* Code steps at the high level of the trim pattern, with the trim DAC and then the ideal DAC
* Each error is read 250 ps after its step and compared with the value 750 ps later, 250 ps before
* the next step, at the same phase of the strobe, so the slicers' kickback drops out.
alterparam pattern = 1
let times = vector(6)
compose times values 1n 2.25n 3.5n 4.75n 6n 7.25n
let trim_errors = vector(6)
let ideal_errors = vector(6)
let lsb = 0
let stopped = 0
let dac = 0
while dac <= 1
  alterparam ideal = $&dac
  reset
  tran 1p 8.5n 0 3p
  set result_plot = $curplot
  let vod = v(outp) - v(outn)
  let const.stopped = const.stopped + (time[length(time) - 1] < 8.49e-9)
  let step = 0
  while step < 6
    let early = times[step] + 250p
    let late = early + 750p
    meas tran early_value find vod at=$&early
    meas tran late_value find vod at=$&late
    let start = times[step]
    if dac = 0
      echo "trim DAC, step at $&start s: $&early_value V after 250 ps, $&late_value V after 1 ns"
    else
      echo "ideal DAC, step at $&start s: $&early_value V after 250 ps, $&late_value V after 1 ns"
    end
    if dac = 0
      let const.trim_errors[step] = early_value - late_value
      if step = 2
        let const.lsb = late_value
      end
      if step = 3
        let const.lsb = late_value - const.lsb
      end
    else
      let const.ideal_errors[step] = early_value - late_value
    end
    let step = step + 1
  end
  setplot const
  destroy $result_plot
  let dac = dac + 1
end
* A transient that stopped early voids every settling figure.
if stopped > 0
  echo "a transient stopped early"
  let lsb = 0
end

* Figures
* The errors are signed; the worst is given in LSBs of the summer output near code -64.
let lsb_out_mv = abs(lsb)*1e3
let settle_0_to_m64_mv = trim_errors[0]*1e3
let settle_m64_to_0_mv = trim_errors[1]*1e3
let settle_m63_to_m64_mv = trim_errors[3]*1e3
let settle_p127_to_m127_mv = trim_errors[5]*1e3
let chosen = vector(4)
let chosen[0] = trim_errors[0]
let chosen[1] = trim_errors[1]
let chosen[2] = trim_errors[3]
let chosen[3] = trim_errors[5]
let settle_worst_lsb = vecmax(abs(chosen))/abs(lsb)
let settle_carry_lsb = abs(trim_errors[3])/abs(lsb)
let ideal_0_to_m64_mv = ideal_errors[0]*1e3
let ideal_m64_to_0_mv = ideal_errors[1]*1e3
let ideal_m63_to_m64_mv = ideal_errors[3]*1e3
let ideal_p127_to_m127_mv = ideal_errors[5]*1e3
echo "range_positive_mv = $&range_positive_mv"
echo "range_negative_mv = $&range_negative_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "lsb_out_mv = $&lsb_out_mv"
echo "settle_0_to_m64_mv = $&settle_0_to_m64_mv"
echo "settle_m64_to_0_mv = $&settle_m64_to_0_mv"
echo "settle_m63_to_m64_mv = $&settle_m63_to_m64_mv"
echo "settle_p127_to_m127_mv = $&settle_p127_to_m127_mv"
echo "settle_worst_lsb = $&settle_worst_lsb"
echo "settle_carry_lsb = $&settle_carry_lsb"
echo "ideal_0_to_m64_mv = $&ideal_0_to_m64_mv"
echo "ideal_m64_to_0_mv = $&ideal_m64_to_0_mv"
echo "ideal_m63_to_m64_mv = $&ideal_m63_to_m64_mv"
echo "ideal_p127_to_m127_mv = $&ideal_p127_to_m127_mv"
.endc

.end
