* DQS delay line over every code
.include spice/dqs_delay.sp
.include spice/dq_deskew.sp

* Supply
Vdd vdd 0 {vdd}

* Schedule
* One transient steps through every code, one strobe pulse a code. Bits 0 to 4 load only the first
* pair of cells, so the code steps once a pulse has left that pair, while the pulses before it are
* still further down the line. Bits 5 and 6 load the coarse cells, so they step only at the end of
* a block of 32 codes, after a gap of four periods in which the line drains.
.param period=375p settle=50p block={36*period}

* Strobe pulses of 125 ps through an inverter like the gate output, none in the gaps
Vtrain train 0 pulse({vdd} 0 {settle} 20p 20p 105p {period})
Vgap gap 0 pulse(1 0 {32*period+10p} 1p 1p {4*period-22p} {block})
Bclk clk_src 0 V = {vdd} - ({vdd} - v(train))*v(gap)
Rclk clk_src clk_in 200
Ndrive_p line_in clk_in vdd vdd pmos_lvt l=20n nfin=4
Ndrive_n line_in clk_in 0 0 nmos_lvt l=20n nfin=4

* Code counter with 20 ps edges
* Bits 0 and 1 repeat within the 36 periods of a block, bits 2 to 4 restart with each block.
Vc0 code_0 0 pulse(0 {vdd} {period-10p} 20p 20p {period-20p} {2*period})
Vc1 code_1 0 pulse(0 {vdd} {2*period-10p} 20p 20p {2*period-20p} {4*period})
Vc2 code_2 0 pwl(0 0 {4*period-10p} 0 {4*period+10p} {vdd} {8*period-10p} {vdd} {8*period+10p} 0
+ {12*period-10p} 0 {12*period+10p} {vdd} {16*period-10p} {vdd} {16*period+10p} 0
+ {20*period-10p} 0 {20*period+10p} {vdd} {24*period-10p} {vdd} {24*period+10p} 0
+ {28*period-10p} 0 {28*period+10p} {vdd} {32*period-10p} {vdd} {32*period+10p} 0 {block} 0) r=0
Vc3 code_3 0 pwl(0 0 {8*period-10p} 0 {8*period+10p} {vdd} {16*period-10p} {vdd} {16*period+10p} 0
+ {24*period-10p} 0 {24*period+10p} {vdd} {32*period-10p} {vdd} {32*period+10p} 0 {block} 0) r=0
Vc4 code_4 0 pwl(0 0 {16*period-10p} 0 {16*period+10p} {vdd} {32*period-10p} {vdd} {32*period+10p} 0 {block} 0) r=0
Vc5 code_5 0 pulse(0 {vdd} {block-10p} 20p 20p {block-20p} {2*block})
Vc6 code_6 0 pulse(0 {vdd} {2*block-10p} 20p 20p {2*block-20p} {4*block})

* Line under test, loaded with the deskew at code 32
Xline line_in line_out code_0 code_1 code_2 code_3 code_4 code_5 code_6 vdd 0 dqs_delay start=0 code=0
Xdeskew line_out deskew_out 0 0 0 0 0 vdd vdd 0 dq_deskew start=0 code=32

* Start state, with the strobe source high
.nodeset v(clk_in)={vdd} v(line_in)=0

* Wire loads
Cw_clk_in clk_in 0 {cwire*cscale}
Cw_line_in line_in 0 {cwire*cscale}
Cw_line_out line_out 0 {cwire*cscale}
Cw_deskew_out deskew_out 0 {cwire*cscale}

.options klu
.csparam high={vdd}
.csparam period={period}
.csparam block={block}

.control
* Run every code
* The delay is taken at the output of the first deskew cell, which inverts, so that any change of the
* line's output edge with the code is counted as well. A 2 ps step ceiling moves every delay by under
* 0.4 ps against a 1 ps ceiling and halves the run.
let codes = 128
let stop = 4*block
save line_in xline.tap2 xdeskew.tap1
tran 1p $&stop 0 2p
let finish = time[length(time) - 1]

* Pair the n-th pulse at the line input with the n-th at the first deskew cell
* Each pulse must have left the first pair of cells before the next code, and the line before the
* next block.
let half = high/2
let rise = vector(codes)
let fall = vector(codes)
let bad = 0
let code = 0
if finish < stop*0.9999
  echo "dqsdelay: transient stopped at $&finish s"
  let bad = codes
  let code = codes
end
while code < codes
  let pulse = code + 1
  let next = floor(code/32)*block + (code - 32*floor(code/32) + 1)*period
  let drained = floor(code/32 + 1)*block
  let one = -1
  let two = -1
  let pair_clear = -1
  let line_clear = -1
  meas tran one trig v(line_in) val=$&half rise=$&pulse targ v(xdeskew.tap1) val=$&half fall=$&pulse > /dev/null
  meas tran two trig v(line_in) val=$&half fall=$&pulse targ v(xdeskew.tap1) val=$&half rise=$&pulse > /dev/null
  meas tran pair_clear when v(xline.tap2)=$&half fall=$&pulse > /dev/null
  meas tran line_clear when v(xdeskew.tap1)=$&half rise=$&pulse > /dev/null
  if one > 0 and two > 0 and pair_clear > 0 and pair_clear < next - 10e-12 and line_clear > 0 and line_clear < drained
    let rise[code] = one
    let fall[code] = two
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

* One pulse a code and no other edge
let above = v(xdeskew.tap1) gt half
let points = length(above)
let falls = mean((above[0,points - 2] - above[1,points - 1]) gt 0.5)*(points - 1)
if abs(falls - codes) > 0.5
  echo "dqsdelay: $&falls falling edges at the deskew for $&codes pulses"
  let bad = bad + 1
end

* Figures
if bad = 0
  let last = codes - 1
  let steps = rise[1,last] - rise[0,last - 1]
  let steps_fall = fall[1,last] - fall[0,last - 1]
  let range_ps = (rise[last] - rise[0])*1e12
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
