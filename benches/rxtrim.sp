* DQS receiver duty trim
.include channel/channel.sp
.include benches/dram_driver.sp

* Supplies, the receiver on its own so that its current can be read
Vdd vdd 0 {vdd}
Vdd_rx vdd_rx 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* Strobe at 4 GHz
* Both driver legs start half on, at the mean level of the toggling pad, and the first high phase is
* half as long. The pads then carry no step that the channel's slow tail would drag through the
* measured cycles.
Vup_t steady_up_t 0 pwl(0 0.5 200p 0.5 212.5p 1 256.25p 1 281.25p 0 381.25p 0 406.25p 1 506.25p 1 531.25p 0) r=281.25p
Vdn_t steady_dn_t 0 pwl(0 0.5 200p 0.5 212.5p 0 256.25p 0 281.25p 1 381.25p 1 406.25p 0 506.25p 0 531.25p 1) r=281.25p
Vup_c steady_up_c 0 pwl(0 0.5 200p 0.5 212.5p 0 256.25p 0 281.25p 1 381.25p 1 406.25p 0 506.25p 0 531.25p 1) r=281.25p
Vdn_c steady_dn_c 0 pwl(0 0.5 200p 0.5 212.5p 1 256.25p 1 281.25p 0 381.25p 0 406.25p 1 506.25p 1 531.25p 0) r=281.25p

* Read burst: static preamble, 8 cycles, static postamble
Vburst_up_t burst_up_t 0 pwl(
+ 0p 0 300p 0 325p 1 425p 1 450p 0 550p 0 575p 1 675p 1 700p 0 800p 0 825p 1 925p 1
+ 950p 0 1050p 0 1075p 1 1175p 1 1200p 0 1300p 0 1325p 1 1425p 1 1450p 0 1550p 0 1575p 1 1675p 1
+ 1700p 0 1800p 0 1825p 1 1925p 1 1950p 0 2050p 0 2075p 1 2175p 1 2200p 0 2300p 0)
Vburst_dn_t burst_dn_t 0 pwl(
+ 0p 1 300p 1 325p 0 425p 0 450p 1 550p 1 575p 0 675p 0 700p 1 800p 1 825p 0 925p 0
+ 950p 1 1050p 1 1075p 0 1175p 0 1200p 1 1300p 1 1325p 0 1425p 0 1450p 1 1550p 1 1575p 0 1675p 0
+ 1700p 1 1800p 1 1825p 0 1925p 0 1950p 1 2050p 1 2075p 0 2175p 0 2200p 1 2300p 1)
Vburst_up_c burst_up_c 0 pwl(
+ 0p 1 300p 1 325p 0 425p 0 450p 1 550p 1 575p 0 675p 0 700p 1 800p 1 825p 0 925p 0
+ 950p 1 1050p 1 1075p 0 1175p 0 1200p 1 1300p 1 1325p 0 1425p 0 1450p 1 1550p 1 1575p 0 1675p 0
+ 1700p 1 1800p 1 1825p 0 1925p 0 1950p 1 2050p 1 2075p 0 2175p 0 2200p 1 2300p 1)
Vburst_dn_c burst_dn_c 0 pwl(
+ 0p 0 300p 0 325p 1 425p 1 450p 0 550p 0 575p 1 675p 1 700p 0 800p 0 825p 1 925p 1
+ 950p 0 1050p 0 1075p 1 1175p 1 1200p 0 1300p 0 1325p 1 1425p 1 1450p 0 1550p 0 1575p 1 1675p 1
+ 1700p 0 1800p 0 1825p 1 1925p 1 1950p 0 2050p 0 2075p 1 2175p 1 2200p 0 2300p 0)

* Select the strobe, the steady one unless burst is high
.param read_burst=0
Vburst burst 0 {vdd*read_burst}
Bup_t up_t 0 V = v(burst) > 0.5 ? v(burst_up_t) : v(steady_up_t)
Bdn_t dn_t 0 V = v(burst) > 0.5 ? v(burst_dn_t) : v(steady_dn_t)
Bup_c up_c 0 V = v(burst) > 0.5 ? v(burst_up_c) : v(steady_up_c)
Bdn_c dn_c 0 V = v(burst) > 0.5 ? v(burst_dn_c) : v(steady_dn_c)
Xdrv_t up_t dn_t dqs_t_far dram_driver
Xdrv_c up_c dn_c dqs_c_far dram_driver

* Channel and pads
Xch_t dqs_t_far dqs_t chan_single
Xch_c dqs_c_far dqs_c chan_single
Xpad_t dqs_t 0 pad_term
Xpad_c dqs_c 0 pad_term

* Bias from the bench reference
Iref iref 0 20u
Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd_bias 0 bias

* Trim code, set by the search below
* The code's sign and magnitude are parameters, so that the receiver's start state follows them
* when the search changes the code with alterparam and reset.
.param trim_negative=0 trim_magnitude=0
.param trim_bit0={floor(trim_magnitude/1)-2*floor(trim_magnitude/2)}
.param trim_bit1={floor(trim_magnitude/2)-2*floor(trim_magnitude/4)}
.param trim_bit2={floor(trim_magnitude/4)-2*floor(trim_magnitude/8)}
.param trim_bit3={floor(trim_magnitude/8)-2*floor(trim_magnitude/16)}
.param trim_bit4={floor(trim_magnitude/16)-2*floor(trim_magnitude/32)}
Vsign rx_sign 0 {vdd*trim_negative}
Vmag0 rx_mag_0 0 {vdd*trim_bit0}
Vmag1 rx_mag_1 0 {vdd*trim_bit1}
Vmag2 rx_mag_2 0 {vdd*trim_bit2}
Vmag3 rx_mag_3 0 {vdd*trim_bit3}
Vmag4 rx_mag_4 0 {vdd*trim_bit4}
Xrx dqs_t dqs_c rx_out rx_sign rx_mag_0 rx_mag_1 rx_mag_2 rx_mag_3 rx_mag_4 vbp_rx vdd_rx 0 dqs_rx
+ start={0.5-0.5*read_burst} state=1 negative={trim_negative}

* Gate held open, loaded with the first cell of the delay line at code 0
Ven gate_src 0 {vdd}
Ren gate_src gate_en 200
Xgate rx_out gate_en gated vdd 0 dqs_gate start=1 enable=1
Xcell gated cell_out 0 0 0 0 0 vdd 0 delay_cell start=1

* Wire loads
Cw_dqs_t dqs_t 0 {cwire*cscale}
Cw_dqs_c dqs_c 0 {cwire*cscale}
Cw_vbp_rx vbp_rx 0 {cwire*cscale}
Cw_rx_out rx_out 0 {cwire*cscale}
Cw_gate_en gate_en 0 {cwire*cscale}
Cw_gated gated 0 {cwire*cscale}
Cw_cell_out cell_out 0 {cwire*cscale}

* Start the restore latch on one side, the pads start balanced, or t low in a read burst
* In the read bursts the static preamble holds the latch the other way, so rx_out falls once at
* the start. The burst figures count rising edges only, so that fall is not seen.
.ic v(xrx.ya)=0 v(xrx.yb)={vdd}

.options klu
.csparam level={vdd}
.csparam offset=10m

.control
save dqs_t dqs_c rx_out gated vdd_rx#branch vdd#branch
let half = level/2

* Search state and results
* vt is the threshold offset of the inp device and code the signed trim code. Every evaluation
* runs the strobe and measures the high time of eight cycles against half their period.
let code = 0
let vt = 0
let trimmed = 0
let evaluation = 0
let fail = 0
let duty_balanced = 0
let gate_balanced = 0
let rx_ua = 0
let gate_ua = 0
let duty_before = vector(2)
let duty_after = vector(2)
let code_after = vector(2)
let step = vector(2)
let offsets = vector(2)
let offsets[0] = offset
let offsets[1] = -offset

* Duty change of one trim code at typical, for the first guess of each search
let nominal_step = 1.3

* Run once with no offset, then search the trim for each sign of the offset
let side = -1
while side < 2
  if side < 0
    let vt = 0
  else
    let vt = offsets[side]
  end
  let lo = -32
  let hi = 32
  let flo = 0
  let fhi = 0
  let code = 0
  let tried = 0
  let last_code = 0
  let last_duty = 0
  let searching = 1
  while searching > 0

* Apply the signed code and the offset
* reset drops every alter, so the offset is set again after it.
    let negative = 0
    if code < 0
      let negative = 1
    end
    let magnitude = abs(code)
    alterparam trim_negative = $&negative
    alterparam trim_magnitude = $&magnitude
    reset
    alter @n.xrx.npair_p[delvtrand] = $&vt

* Run and measure
* Each run ends 1 ps past a whole number of 2 ps steps, where ngspice cannot fall a rounding
* error short of the end.
    tran 0.5p 3.701n 0 2p
    let high = 0
    let high_gate = 0
    let first = 0
    let last = 0
    let k = 0
    while k < 8
      let t0 = 1.45n + k*250p
      let tr = -1
      let tf = -1
      meas tran tr when v(rx_out)=$&half rise=1 td=$&t0 > /dev/null
      if tr > 0
        meas tran tf when v(rx_out)=$&half fall=1 td=$&tr > /dev/null
      end
      let gr = -1
      let gf = -1
      meas tran gr when v(gated)=$&half rise=1 td=$&t0 > /dev/null
      if gr > 0
        meas tran gf when v(gated)=$&half fall=1 td=$&gr > /dev/null
      end
      if tr < 0 or tf < tr or gr < 0 or gf < gr
        let fail = fail + 1
      end
      if k = 0
        let first = tr
      end
      let last = tr
      let high = high + tf - tr
      let high_gate = high_gate + gf - gr
      let k = k + 1
    end
    let period = (last - first)/7
    let duty = (high/8 - period/2)*1e12
    let duty_gate = (high_gate/8 - period/2)*1e12
    let evaluation = evaluation + 1
    echo "rxtrim: offset $&vt V, code $&code, rx_out duty error $&duty ps, gated $&duty_gate ps, period $&period"

* Balanced run: keep its figures and stop
    if side < 0
      let duty_balanced = duty
      let gate_balanced = duty_gate
      meas tran rx_avg avg vdd_rx#branch from=1.45n to=3.45n > /dev/null
      meas tran gate_avg avg vdd#branch from=1.45n to=3.45n > /dev/null
      let rx_ua = -rx_avg*1e6
      let gate_ua = -gate_avg*1e6
      let searching = 0
    else

* Narrow the bracket on the signed code, the duty error rises with it
      if code = 0
        let duty_before[side] = duty
      end
      if duty < 0
        let lo = code
        let flo = duty
      else
        let hi = code
        let fhi = duty
      end
      let tried = tried + 1
      if hi - lo > 1

* Next code where the line through the last two tries crosses zero, or the line through
* the bracket's ends once both are known, halving instead after three tries
        let slope = nominal_step
        if tried > 1
          if (duty - last_duty)/(code - last_code) > 0
            let slope = (duty - last_duty)/(code - last_code)
          end
        end
        let guess = code - duty/slope
        if lo > -32 and hi < 32
          let guess = lo - flo*(hi - lo)/(fhi - flo)
          if tried > 3
            let guess = (lo + hi)/2
          end
        end
        let last_code = code
        let last_duty = duty
        let code = floor(guess)
        if code <= lo
          let code = lo + 1
        end
        if code >= hi
          let code = hi - 1
        end
      else
        let searching = 0
        if lo < -31
          let code_after[side] = hi
          let duty_after[side] = fhi
        end
        if hi > 31
          let code_after[side] = lo
          let duty_after[side] = flo
        end
        if lo > -32 and hi < 32
          let step[side] = fhi - flo
          if abs(flo) < abs(fhi)
            let code_after[side] = lo
            let duty_after[side] = flo
          else
            let code_after[side] = hi
            let duty_after[side] = fhi
          end
        end
      end
    end
  end
  let side = side + 1
end

* Read bursts at code 0 and at the kept code, both signs of the offset
set wr_singlescale
set wr_vecnames
alterparam read_burst = 1
let side = 0
while side < 2
  let vt = offsets[side]
  let trimmed = 0
  while trimmed < 2
    let code = 0
    if trimmed > 0
      let code = code_after[side]
    end
    let negative = 0
    if code < 0
      let negative = 1
    end
    let magnitude = abs(code)
    alterparam trim_negative = $&negative
    alterparam trim_magnitude = $&magnitude
    reset
    alter @n.xrx.npair_p[delvtrand] = $&vt
    tran 0.5p 3.201n 0 2p
    echo "rxtrim: read burst with offset $&vt V at code $&code"
    if side = 0 and trimmed = 0
      wrdata rxtrim_burst_pos_code0.txt v(rx_out) v(gated)
    end
    if side = 1 and trimmed = 0
      wrdata rxtrim_burst_neg_code0.txt v(rx_out) v(gated)
    end
    if side = 0 and trimmed = 1
      wrdata rxtrim_burst_pos_trimmed.txt v(rx_out) v(gated)
    end
    if side = 1 and trimmed = 1
      wrdata rxtrim_burst_neg_trimmed.txt v(rx_out) v(gated)
    end
    let trimmed = trimmed + 1
  end
  let side = side + 1
end

* Report
if fail > 0
  echo "rxtrim: $&fail cycle measures failed in $&evaluation runs, no figures"
else
  let balanced_abs = abs(duty_balanced)
  let before_pos = duty_before[0]
  let before_neg = duty_before[1]
  let after_pos = duty_after[0]
  let after_neg = duty_after[1]
  let code_pos = code_after[0]
  let code_neg = code_after[1]
  let step_pos = step[0]
  let step_neg = step[1]
  let after_abs = vecmax(abs(duty_after))
  echo "duty_balanced_ps = $&duty_balanced"
  echo "duty_balanced_abs_ps = $&balanced_abs"
  echo "gate_duty_balanced_ps = $&gate_balanced"
  echo "duty_before_pos_ps = $&before_pos"
  echo "duty_before_neg_ps = $&before_neg"
  echo "trim_code_pos = $&code_pos"
  echo "trim_code_neg = $&code_neg"
  echo "trim_step_pos_ps = $&step_pos"
  echo "trim_step_neg_ps = $&step_neg"
  echo "duty_after_pos_ps = $&after_pos"
  echo "duty_after_neg_ps = $&after_neg"
  echo "duty_after_ps = $&after_abs"
  echo "rx_supply_ua = $&rx_ua"
  echo "gate_supply_ua = $&gate_ua"
end
.endc
.end
