* Tap-one loop settling

* Supplies, reference and bias
Vdd vdd 0 {vdd}
Iref iref 0 20u
Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd 0 bias
Vvref vref_source 0 0.114
Rvref vref_source vref 50
Cvref vref 0 1p

* Schedule, set by the control section
* decision is the level of both tap-one latches at time zero, and forcing holds them there through
* the calibration resistors.
.param sign_level=0 clock_width=105p decision=1 forcing=0
.param dq_0=0.228 dq_1=0.228 dq_2=0.228 dq_3=0.228 dq_4=0.228 dq_5=0.228
.param dq_t1=1n dq_t2=1.5n dq_t3=2n dq_t4=2.5n dq_t5=3n

* DQ behind the channel's 40 ohm and the pad
Vdq dq_source 0 pwl(0 {dq_0} {dq_t1} {dq_0} {dq_t1+20p} {dq_1} {dq_t2} {dq_1} {dq_t2+20p} {dq_2}
+ {dq_t3} {dq_2} {dq_t3+20p} {dq_3} {dq_t4} {dq_3} {dq_t4+20p} {dq_4} {dq_t5} {dq_4} {dq_t5+20p} {dq_5})
Rdq dq_source dq 40
Xpad dq 0 pad_term

* Codes
Vhigh high 0 {vdd}
Vsign sign 0 {sign_level}

* bench drivers
.subckt bench_inv a y vdd vss pfin=2 nfin=2
Np y a vdd vdd pmos_slvt l=20n nfin={pfin}
Nn y a vss vss nmos_slvt l=20n nfin={nfin}
.ends

* Strobe through two inverters into the clock generator
* The width sets which phase is the short one. Slicer E fires on the rising edge and
* slicer O on the falling edge.
Vclock clock_source 0 pulse(0 {vdd} 100p 20p 20p {clock_width} 250p)
Xclock_a clock_source clock_a vdd 0 bench_inv pfin=3 nfin=2
Xclock_b clock_a clock_in vdd 0 bench_inv pfin=6 nfin=4
.nodeset v(clock_a)={vdd} v(clock_in)=0
Xclock clock_in ck_e ckb_e ck_o ckb_o vdd 0 clk_gen
Xdiv ck_e ckb_e nck nib_clk vdd 0 div2 state=1

* Even summer, tap one from latch O
Xsum_e dq vref sum_e_p sum_e_n vbp_sum vbn vcm_ref vdd 0 summer
Xtap1_e sum_e_p sum_e_n lat_o_q lat_o_qb sign high high high high high vbp_tap1 vdd 0 tap_dac
+ negative={sign_level > 0 ? 1 : 0} magnitude=31
Xtap2_e sum_e_p sum_e_n 0 high 0 0 0 0 0 0 vbp_tap vdd 0 tap_dac_small
Xtap3_e sum_e_p sum_e_n 0 high 0 0 0 0 0 0 vbp_tap vdd 0 tap_dac_small
Xtap4_e sum_e_p sum_e_n 0 high 0 0 0 0 0 0 vbp_tap vdd 0 tap_dac_small
Xtrim_e sum_e_p sum_e_n 0 0 0 0 0 0 0 0 vbp_trim vdd 0 trim_dac

* Odd summer, tap one from latch E
Xsum_o dq vref sum_o_p sum_o_n vbp_sum vbn vcm_ref vdd 0 summer
Xtap1_o sum_o_p sum_o_n lat_e_q lat_e_qb sign high high high high high vbp_tap1 vdd 0 tap_dac
+ negative={sign_level > 0 ? 1 : 0} magnitude=31
Xtap2_o sum_o_p sum_o_n 0 high 0 0 0 0 0 0 vbp_tap vdd 0 tap_dac_small
Xtap3_o sum_o_p sum_o_n 0 high 0 0 0 0 0 0 vbp_tap vdd 0 tap_dac_small
Xtap4_o sum_o_p sum_o_n 0 high 0 0 0 0 0 0 vbp_tap vdd 0 tap_dac_small
Xtrim_o sum_o_p sum_o_n 0 0 0 0 0 0 0 0 vbp_trim vdd 0 trim_dac

* Slicers, latches and the error slicer
Xsl_e sum_e_p sum_e_n ckb_e sl_e_p sl_e_n vdd 0 slicer
Xlat_e sl_e_p sl_e_n lat_e_q lat_e_qb vdd 0 sr_latch state={decision}
Xsl_o sum_o_p sum_o_n ckb_o sl_o_p sl_o_n vdd 0 slicer start=0 decision={decision}
Xlat_o sl_o_p sl_o_n lat_o_q lat_o_qb vdd 0 sr_latch state={decision}
Xerr sum_e_p sum_e_n ckb_e 0 0 0 0 0 0 0 0 er_p er_n vbp_err vdd 0 err_slicer
Xlat_x er_p er_n lat_x_q lat_x_qb vdd 0 sr_latch state=1

* Latch loads as in the slice
Xfe1 lat_e_q ck_o fe1_q fe1_qb vdd 0 dff clock=1 data={decision}
Xfo1 lat_o_q ck_e fo1_q fo1_qb vdd 0 dff data={decision}
Xnib3 lat_o_q nck nibble_3 nib3_b vdd 0 dff clock=1 data={decision}

* Calibration forces both latches through these resistors, and every transient opens them
* to 1 Tohm. A latch in an operating point otherwise lands in either state.
Vforce_e force_e 0 {vdd*forcing*decision}
Vforce_eb force_eb 0 {vdd*forcing*(1-decision)}
Vforce_o force_o 0 {vdd*forcing*decision}
Vforce_ob force_ob 0 {vdd*forcing*(1-decision)}
Rforce_e lat_e_q force_e {forcing > 0 ? 50 : 1e12}
Rforce_eb lat_e_qb force_eb {forcing > 0 ? 50 : 1e12}
Rforce_o lat_o_q force_o {forcing > 0 ? 50 : 1e12}
Rforce_ob lat_o_qb force_ob {forcing > 0 ? 50 : 1e12}

* Start every decision at one
* Slicer O evaluates in the operating point, where it is a static latch that can rest either
* way, so its outputs start set too. Slicer E and the error slicer are in reset at time zero.
* Their outputs get no initial condition, because holding outp high against the reset devices
* lifts the tail, and with the summers near balance that flips the kickback inverter against
* the cells' nodesets.
.ic v(lat_e_q)={vdd} v(lat_e_qb)=0 v(lat_o_q)={vdd} v(lat_o_qb)=0 v(lat_x_q)={vdd} v(lat_x_qb)=0
.ic v(sl_o_p)={vdd} v(sl_o_n)=0

* Wire loads
Cw_dq dq 0 {cwire*cscale}
Cw_clock_a clock_a 0 {cwire*cscale}
Cw_clock_in clock_in 0 {cwire*cscale}
Cw_ck_e ck_e 0 {cwire*cscale}
Cw_ckb_e ckb_e 0 {cwire*cscale}
Cw_ck_o ck_o 0 {cwire*cscale}
Cw_ckb_o ckb_o 0 {cwire*cscale}
Cw_nck nck 0 {cwire*cscale}
Cw_sum_e_p sum_e_p 0 {cwire*cscale}
Cw_sum_e_n sum_e_n 0 {cwire*cscale}
Cw_sum_o_p sum_o_p 0 {cwire*cscale}
Cw_sum_o_n sum_o_n 0 {cwire*cscale}
Cw_sl_e_p sl_e_p 0 {cwire*cscale}
Cw_sl_e_n sl_e_n 0 {cwire*cscale}
Cw_sl_o_p sl_o_p 0 {cwire*cscale}
Cw_sl_o_n sl_o_n 0 {cwire*cscale}
Cw_er_p er_p 0 {cwire*cscale}
Cw_er_n er_n 0 {cwire*cscale}
Cw_lat_e_q lat_e_q 0 {cwire*cscale}
Cw_lat_e_qb lat_e_qb 0 {cwire*cscale}
Cw_lat_o_q lat_o_q 0 {cwire*cscale}
Cw_lat_o_qb lat_o_qb 0 {cwire*cscale}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
let vhigh = @vdd[dc]
let half = vhigh/2

* Idle margin at the slicer input
let idle = 20e-3
let short_phase = 122e-12

* Measure the clock path on a symmetric strobe
tran 1p 700p
meas tran source_rise when v(clock_source)=$&half rise=2 > /dev/null
meas tran source_fall when v(clock_source)=$&half fall=2 > /dev/null
let after_rise = source_rise + 1p
let after_fall = source_fall + 1p
meas tran even_fire when v(ckb_e)=$&half fall=1 td=$&after_rise > /dev/null
meas tran odd_fire when v(ckb_o)=$&half fall=1 td=$&after_fall > /dev/null
set result_plot = $curplot
setplot const
let delay_even = {$result_plot}.even_fire - {$result_plot}.source_rise
let delay_odd = {$result_plot}.odd_fire - {$result_plot}.source_fall
destroy $result_plot
echo "clock path: even fire $&delay_even s after the strobe rises, odd fire $&delay_odd s after it falls"

* Source widths that make each loop's phase short at the slicer clocks
let width_odd = 230e-12 - short_phase + delay_even - delay_odd
let width_even = short_phase - 20e-12 + delay_even - delay_odd

let sign_index = 0
let found_all = 1
while sign_index <= 1
  let level = sign_index*vhigh
  alterparam sign_level = $&level

  * Summer outputs against the DQ source, with both tap-one decisions forced to one and then
  * to zero
  alterparam forcing = 1
  reset
  dc vdq -0.3 0.6 10m
  set result_plot = $curplot
  setplot const
  let points = length({$result_plot}.v(dq_source))
  let grid = {$result_plot}.v(dq_source)
  let odd_one = {$result_plot}.v(sum_o_p) - {$result_plot}.v(sum_o_n)
  let even_one = {$result_plot}.v(sum_e_p) - {$result_plot}.v(sum_e_n)
  let forced_one = {$result_plot}.v(lat_e_q)[0]
  destroy $result_plot
  alterparam decision = 0
  reset
  dc vdq -0.3 0.6 10m
  set result_plot = $curplot
  setplot const
  let odd_zero = {$result_plot}.v(sum_o_p) - {$result_plot}.v(sum_o_n)
  let even_zero = {$result_plot}.v(sum_e_p) - {$result_plot}.v(sum_e_n)
  let forced_zero = {$result_plot}.v(lat_e_q)[0]
  destroy $result_plot
  alterparam decision = 1
  alterparam forcing = 0
  let tap_odd = vecmax(odd_zero - odd_one)
  let tap_even = vecmax(even_zero - even_one)
  echo "sign $&sign_index: latch E forced to $&forced_one V and $&forced_zero V moves summer O by $&tap_odd V and summer E by $&tap_even V"

  * Find each curve at +20, +2, -2, +3.5 and -3.5 mV. Slot 5*curve + share, with the curves in
  * the order odd_one, odd_zero, even_one, even_zero.
  let levels = vector(20)
  let slot = 0
  foreach curve odd_one odd_zero even_one even_zero
    let ys = $curve
    foreach share 1 0.1 -0.1 0.175 -0.175
      let target = $share*idle
      let found = 0
      let index = 1
      while index < points
        if found = 0
          if (ys[index - 1] - target)*(ys[index] - target) <= 0 & ys[index] <> ys[index - 1]
            let levels[slot] = grid[index - 1] + (target - ys[index - 1])*(grid[index] - grid[index - 1])/(ys[index] - ys[index - 1])
            let found = 1
          end
        end
        let index = index + 1
      end
      if found = 0
        let found_all = 0
        echo "loop calibration failed: $curve never reaches $&target V"
      end
      let slot = slot + 1
    end
  end
  echo "sign $&sign_index: DQ source levels $&levels"

  * Two events in each direction. DQ first takes the deciding summer to 2 mV on its present
  * side, then, just after the other slicer has fired, to 3.5 mV on the other side. Part of
  * that step is still settling one UI later, so the slicer fires at 2 to 3.5 mV. With tap
  * sign 1 each flip also flips the other slicer, and DQ crosses twice the tap weight before
  * the second event, which gets five strobe periods to settle.
  set sign_name = "$&sign_index"
  foreach one 0 10
    set direction = odd
    let width = width_odd
    let other_delay = 110e-12 + delay_even
    if $one = 10
      set direction = even
      let width = width_even
      let other_delay = 130e-12 + width_even + delay_odd
    end
    let after = $one
    let wait = 500e-12
    if sign_index = 1
      let after = $one + 5
      let wait = 1250e-12
    end
    let level_0 = levels[$one]
    let level_1 = levels[$one + 1]
    let level_2 = levels[$one + 4]
    let level_3 = levels[after + 2]
    let level_4 = levels[after + 3]
    let change_1 = other_delay + 250e-12 + 15e-12
    let change_2 = change_1 + 500e-12
    let change_3 = change_2 + 500e-12
    let change_4 = change_3 + wait
    let change_5 = change_4 + 500e-12
    alterparam clock_width = $&width
    alterparam dq_t1 = $&change_1
    alterparam dq_t2 = $&change_2
    alterparam dq_t3 = $&change_3
    alterparam dq_t4 = $&change_4
    alterparam dq_t5 = $&change_5

    * Deciding slicer's firing edges ahead of each event
    set deciding = o
    let first_fire = 130e-12 + width + delay_odd
    if $one = 10
      set deciding = e
      let first_fire = 110e-12 + delay_even
    end
    let fire_1 = first_fire + floor((change_2 - first_fire)/250e-12)*250e-12
    let fire_2 = first_fire + floor((change_4 - first_fire)/250e-12)*250e-12

    * Stop once the second event has settled for 240 ps and the other slicer has taken it
    let stop = fire_2 + 520e-12

    * Summer slope at each present-side level, from the +2 and -2 mV points of its curve
    let slope_1 = 0.2*idle/(levels[$one + 1] - levels[$one + 2])
    let slope_2 = 0.2*idle/(levels[after + 1] - levels[after + 2])

    * At the firing edges a summer can sit 2 mV or more from its DC curve, so a first run
    * up to the second event reads the deciding summer at both present-side levels, and
    * DQ is moved to put it back on 2 mV.
    alterparam dq_0 = $&level_0
    alterparam dq_1 = $&level_1
    alterparam dq_2 = $&level_2
    alterparam dq_3 = $&level_3
    alterparam dq_4 = $&level_4
    alterparam dq_5 = $&level_0
    reset
    let probe_stop = fire_2 + 2e-12
    tran 1p $&probe_stop 0 2p
    meas tran present_1p find v(sum_{$deciding}_p) at=$&fire_1 > /dev/null
    meas tran present_1n find v(sum_{$deciding}_n) at=$&fire_1 > /dev/null
    meas tran present_2p find v(sum_{$deciding}_p) at=$&fire_2 > /dev/null
    meas tran present_2n find v(sum_{$deciding}_n) at=$&fire_2 > /dev/null
    set result_plot = $curplot
    setplot const
    let present_1 = {$result_plot}.present_1p - {$result_plot}.present_1n
    let present_2 = {$result_plot}.present_2p - {$result_plot}.present_2n
    destroy $result_plot
    let shift_1 = (present_1 - 0.1*idle)/slope_1
    let shift_2 = (present_2 + 0.1*idle)/slope_2
    echo "sign $sign_name, $direction loop: deciding summer at $&present_1 V and $&present_2 V on the first run"
    let level_1 = level_1 - shift_1
    let level_2 = level_2 - shift_1
    let level_3 = level_3 - shift_2
    let level_4 = level_4 - shift_2

    * Measured run
    alterparam dq_1 = $&level_1
    alterparam dq_2 = $&level_2
    alterparam dq_3 = $&level_3
    alterparam dq_4 = $&level_4
    reset
    tran 1p $&stop 0 2p
    echo "sign $sign_name, $direction loop: DQ source $&level_0 $&level_1 $&level_2 $&level_3 $&level_4 V, width $&width s"
    wrdata loop_{$direction}_{$sign_name}.txt v(sum_e_p) v(sum_e_n) v(sum_o_p) v(sum_o_n) v(ckb_e) v(ckb_o) v(lat_e_q) v(lat_o_q)
    destroy all
  end
  let sign_index = sign_index + 1
end
if found_all = 0
  echo "loop calibration failed"
  wrdata loop_failed.txt vhigh
end
.endc
.end
