* DQ deskew over every code
.include spice/dq_deskew.sp

* Supply
Vdd vdd 0 {vdd}

* Schedule
* One transient steps through every code with a 4 GHz strobe, two pulses a code. The first is timed,
* and the second only returns the divider to the phase that the first met, because the divider's
* clock load moves the rising delay by about 0.4 ps between its phases. Bits 0 to 4 load only the
* first pair of cells, so the code steps once the timed pulse has left that pair. Bit 5 loads the
* coarse pair, so it steps only after the first 32 codes and a gap of four periods in which the
* deskew and the clock generator drain.
.param period=500p settle=50p block={36*period}

* Strobe pulses of 125 ps through the last cell of the delay line, none in the gap
Vtrain train 0 pulse({vdd} 0 {settle} 20p 20p 105p {period/2})
Vgap gap 0 pulse(1 0 {32*period+10p} 1p 1p {4*period-22p} {block})
Bclk clk_src 0 V = {vdd} - ({vdd} - v(train))*v(gap)
Rclk clk_src clk_in 200
Ndrive_p drive clk_in vdd vdd pmos_lvt l=20n nfin=4
Ndrive_n drive clk_in 0 0 nmos_lvt l=20n nfin=4
Xlast drive deskew_in 0 vdd 0 delay_cell_coarse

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

* Deskew under test, loaded with the clock generator and the slice's clock loads
Xdeskew deskew_in deskew_out code_0 code_1 code_2 code_3 code_4 code_5 vdd 0 dq_deskew start=1
Xclock deskew_out ck_e ckb_e ck_o ckb_o vdd 0 clk_gen start=1

* Bias for the error slicer
Iref iref 0 20u
Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd 0 bias

* Summer outputs held at a 20 mV decision through the summers' output resistance
Vsum_p sum_src_p 0 0.21
Vsum_n sum_src_n 0 0.19
Rsum_e_p sum_src_p sum_e_p {1.6k*rscale}
Rsum_e_n sum_src_n sum_e_n {1.6k*rscale}
Rsum_o_p sum_src_n sum_o_p {1.6k*rscale}
Rsum_o_n sum_src_p sum_o_n {1.6k*rscale}

* Slicers, error slicer and latches on ckb_e and ckb_o
Xsl_e sum_e_p sum_e_n ckb_e sl_e_p sl_e_n vdd 0 slicer start=0 decision=1
Xlat_e sl_e_p sl_e_n lat_e_q lat_e_qb vdd 0 sr_latch state=1
Xsl_o sum_o_p sum_o_n ckb_o sl_o_p sl_o_n vdd 0 slicer
Xlat_o sl_o_p sl_o_n lat_o_q lat_o_qb vdd 0 sr_latch
Xerr sum_e_p sum_e_n ckb_e 0 0 0 0 0 0 0 0 er_p er_n vbp_err vdd 0 err_slicer start=0 decision=1
Xlat_x er_p er_n lat_x_q lat_x_qb vdd 0 sr_latch state=1

* History and error flops on ck_e and ck_o, as in the slice
Xfe1 lat_e_q ck_o fe1_q fe1_qb vdd 0 dff data=1 state=1
Xfe2 fe1_q ck_o fe2_q fe2_qb vdd 0 dff data=1 state=1
Xfe3 fe1_q ck_e fe3_q fe3_qb vdd 0 dff clock=1 data=1
Xfo1 lat_o_q ck_e fo1_q fo1_qb vdd 0 dff clock=1
Xfo2 fo1_q ck_e fo2_q fo2_qb vdd 0 dff clock=1
Xfo3 fo1_q ck_o fo3_q fo3_qb vdd 0 dff state=1
Xfx1 lat_x_q ck_o fx1_q fx1_qb vdd 0 dff data=1 state=1
Xfx2 fx1_q ck_o fx2_q fx2_qb vdd 0 dff data=1 state=1

* Divider on ck_e and ckb_e
Xdiv ck_e ckb_e nck nib_clk vdd 0 div2 clock=1

* Start every latch, flop and the divider in a defined state
* The strobe source is high at time zero, so ck_e is high and ck_o low. Slicer E and the error
* slicer evaluate the held decision and set their latches, and each flop is set where its clock
* holds it: the slave of a flop on ck_o, the master of a flop on ck_e and the divider.
.nodeset v(clk_in)={vdd} v(drive)=0 v(deskew_in)={vdd}
.ic v(lat_e_q)={vdd} v(lat_e_qb)=0 v(lat_o_q)=0 v(lat_o_qb)={vdd} v(lat_x_q)={vdd} v(lat_x_qb)=0
.ic v(xfe1.s1)=0 v(xfe2.s1)=0 v(xfo3.s1)=0 v(xfx1.s1)=0 v(xfx2.s1)=0
.ic v(xfe3.m1)=0 v(xfo1.m1)=0 v(xfo2.m1)=0 v(xdiv.m1)=0

* Wire loads
Cw_clk_in clk_in 0 {cwire*cscale}
Cw_drive drive 0 {cwire*cscale}
Cw_deskew_in deskew_in 0 {cwire*cscale}
Cw_deskew_out deskew_out 0 {cwire*cscale}
Cw_ck_e ck_e 0 {cwire*cscale}
Cw_ckb_e ckb_e 0 {cwire*cscale}
Cw_ck_o ck_o 0 {cwire*cscale}
Cw_ckb_o ckb_o 0 {cwire*cscale}
Cw_vbp_err vbp_err 0 {cwire*cscale}
Cw_sum_e_p sum_e_p 0 {cwire*cscale}
Cw_sum_e_n sum_e_n 0 {cwire*cscale}
Cw_sum_o_p sum_o_p 0 {cwire*cscale}
Cw_sum_o_n sum_o_n 0 {cwire*cscale}

.options klu
.csparam high={vdd}
.csparam period={period}
.csparam block={block}

.control
* Run every code
* The delay runs to ck_e, so the slower edge that a loaded last cell hands on is counted.
let codes = 64
let stop = 2*block
save deskew_in xdeskew.tap2 ck_e
tran 0.5p $&stop 0 1p
let finish = time[length(time) - 1]

* Pair each timed pulse at the deskew input with the same pulse at ck_e
* Each timed pulse must have left the first pair of cells before the next code, and reached ck_e
* before the next block.
let half = high/2
let rise = vector(codes)
let fall = vector(codes)
let bad = 0
let code = 0
if finish < stop*0.9999
  echo "deskew: transient stopped at $&finish s"
  let bad = codes
  let code = codes
end
while code < codes
  let pulse = 2*code + 1
  let next = floor(code/32)*block + (code - 32*floor(code/32) + 1)*period
  let drained = floor(code/32 + 1)*block
  let one = -1
  let two = -1
  let pair_clear = -1
  let clock_clear = -1
  meas tran one trig v(deskew_in) val=$&half rise=$&pulse targ v(ck_e) val=$&half rise=$&pulse > /dev/null
  meas tran two trig v(deskew_in) val=$&half fall=$&pulse targ v(ck_e) val=$&half fall=$&pulse > /dev/null
  meas tran pair_clear when v(xdeskew.tap2)=$&half rise=$&pulse > /dev/null
  meas tran clock_clear when v(ck_e)=$&half rise=$&pulse > /dev/null
  if one > 0 and two > 0 and pair_clear > 0 and pair_clear < next - 10e-12 and clock_clear > 0 and clock_clear < drained
    let rise[code] = one
    let fall[code] = two
  else
    let bad = bad + 1
    echo "deskew: code $&code failed"
  end
  if code % 8 = 0
    let shown = one*1e12
    let shown_fall = two*1e12
    echo "deskew: code $&code delay $&shown ps rising, $&shown_fall ps falling"
  end
  let code = code + 1
end

* Two pulses a code and no other edge
let above = v(ck_e) gt half
let points = length(above)
let falls = mean((above[0,points - 2] - above[1,points - 1]) gt 0.5)*(points - 1)
if abs(falls - 2*codes) > 0.5
  echo "deskew: $&falls falling edges at ck_e for $&codes codes"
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
  echo "range_ps = $&range_ps"
  echo "step_max_ps = $&step_max_ps"
  echo "monotonic = $&monotonic"
  echo "duty_max_ps = $&duty_ps"
  echo "deskew: smallest step $&step_min_ps ps"
else
  echo "deskew: $&bad codes failed, no figures"
end
.endc
.end
