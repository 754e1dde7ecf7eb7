* DQS delay line over every code
.include spice/dqs_delay.sp
.include spice/dq_deskew.sp

* Supply
Vdd vdd 0 {vdd}

* One strobe pulse of 125 ps through an inverter like the gate output
Vclk clk_src 0 pulse({vdd} 0 5p 20p 20p 105p 1000p)
Rclk clk_src clk_in 200
Ndrive_p line_in clk_in vdd vdd pmos_lvt l=20n nfin=4
Ndrive_n line_in clk_in 0 0 nmos_lvt l=20n nfin=4

* Line under test, loaded with the deskew
Vc0 code_0 0 0
Vc1 code_1 0 0
Vc2 code_2 0 0
Vc3 code_3 0 0
Vc4 code_4 0 0
Vc5 code_5 0 0
Vc6 code_6 0 0
Xline line_in line_out code_0 code_1 code_2 code_3 code_4 code_5 code_6 vdd 0 dqs_delay
Xdeskew line_out deskew_out 0 0 0 0 0 vdd vdd 0 dq_deskew

* Wire loads
Cw_clk_in clk_in 0 {cwire*cscale}
Cw_line_in line_in 0 {cwire*cscale}
Cw_line_out line_out 0 {cwire*cscale}
Cw_deskew_out deskew_out 0 {cwire*cscale}

.options klu
.csparam high={vdd}

.control
* Sweep every code with one rising and one falling edge each
* The delay is taken at the output of the first deskew cell, which inverts, so that any change of the
* line's output edge with the code is counted as well. The window of each code follows the delay
* of the code before. A 2 ps step ceiling moves every delay by under 0.4 ps against a 1 ps ceiling
* and halves the run.
let half = high/2
let rise = vector(128)
let fall = vector(128)
let stop = 600e-12
let bad = 0
let code = 0
while code < 128
  let bit = 0
  let rest = code
  while bit < 7
    let level = high*(rest - 2*floor(rest/2))
    alter vc$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  let tries = 0
  let one = -1
  let two = -1
  while tries < 2
    save line_in xdeskew.tap1
    tran 1p $&stop 0 2p
    let one = -1
    let two = -1
    meas tran one trig v(line_in) val=$&half rise=1 targ v(xdeskew.tap1) val=$&half fall=1 > /dev/null
    meas tran two trig v(line_in) val=$&half fall=1 targ v(xdeskew.tap1) val=$&half rise=1 > /dev/null
    destroy
    if one > 0 and two > 0
      let tries = 2
    else
* Retry once with twice the window before a code counts as failed
      let stop = 2*stop
      let tries = tries + 1
    end
  end
  if one > 0 and two > 0
    let rise[code] = one
    let fall[code] = two
    let stop = one + 240e-12
  else
    let bad = bad + 1
    echo "dqsdelay: code $&code failed"
  end
  if code % 16 = 0
    let shown = one*1e12
    let shown_fall = two*1e12
    echo "dqsdelay: code $&code delay $&shown ps rising, $&shown_fall ps falling"
  end
  let code = code + 1
end

* Figures
if bad = 0
  let steps = rise[1,127] - rise[0,126]
  let steps_fall = fall[1,127] - fall[0,126]
  let range_ps = (rise[127] - rise[0])*1e12
  let step_max_ps = vecmax(steps)*1e12
  let step_min_ps = vecmin(steps)*1e12
  let monotonic = 0
  if vecmin(steps) > 0 and vecmin(steps_fall) > 0
    let monotonic = 1
  end
  let duty_ps = vecmax(abs(rise - fall))*1e12
  let duty_change_ps = vecmax(abs((rise - fall) - (rise[0] - fall[0])))*1e12
  echo "range_ps = $&range_ps"
  echo "step_max_ps = $&step_max_ps"
  echo "monotonic = $&monotonic"
  echo "duty_max_ps = $&duty_ps"
  echo "dqsdelay: smallest step $&step_min_ps ps, largest change of the rise and fall difference with the code $&duty_change_ps ps"
else
  echo "dqsdelay: $&bad codes failed, no figures"
end
.endc
.end
