* Clock generator skew on its real loads
.include spice/dq_deskew.sp

* Supplies and bias
Vdd vdd 0 {vdd}
Iref iref 0 20u
Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd 0 bias

* Strobe at 4 GHz through the deskew at code 0
Vclk clk_src 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Rclk clk_src clk_in 200
Ndrive_p drive clk_in vdd vdd pmos_lvt l=20n nfin=4
Ndrive_n drive clk_in 0 0 nmos_lvt l=20n nfin=4
Xdeskew drive deskew_out 0 0 0 0 0 0 vdd 0 dq_deskew start=1
Xclock deskew_out ck_e ckb_e ck_o ckb_o vdd 0 clk_gen start=1

* Summer outputs, deciding alternately at the summers' 1.6 k output resistance
Vsum_p sum_src_p 0 pulse(0.21 0.19 0 20p 20p 480p 1000p)
Vsum_n sum_src_n 0 pulse(0.19 0.21 0 20p 20p 480p 1000p)
Rsum_e_p sum_src_p sum_e_p {1.6k*rscale}
Rsum_e_n sum_src_n sum_e_n {1.6k*rscale}
Rsum_o_p sum_src_n sum_o_p {1.6k*rscale}
Rsum_o_n sum_src_p sum_o_n {1.6k*rscale}

* Slicers, error slicer and latches on ckb_e and ckb_o
Xsl_e sum_e_p sum_e_n ckb_e sl_e_p sl_e_n vdd 0 slicer start=0 decision=1
Xlat_e sl_e_p sl_e_n lat_e_q lat_e_qb vdd 0 sr_latch state=1
Xsl_o sum_o_p sum_o_n ckb_o sl_o_p sl_o_n vdd 0 slicer
Xlat_o sl_o_p sl_o_n lat_o_q lat_o_qb vdd 0 sr_latch state=1
Xerr sum_e_p sum_e_n ckb_e 0 0 0 0 0 0 0 0 er_p er_n vbp_err vdd 0 err_slicer start=0 decision=1
Xlat_x er_p er_n lat_x_q lat_x_qb vdd 0 sr_latch state=1

* History and error flops on ck_e and ck_o, as in the slice
Xfe1 lat_e_q ck_o fe1_q fe1_qb vdd 0 dff data=1 state=1
Xfe2 fe1_q ck_o fe2_q fe2_qb vdd 0 dff data=1 state=1
Xfe3 fe1_q ck_e fe3_q fe3_qb vdd 0 dff clock=1 data=1
Xfo1 lat_o_q ck_e fo1_q fo1_qb vdd 0 dff clock=1 data=1
Xfo2 fo1_q ck_e fo2_q fo2_qb vdd 0 dff clock=1
Xfo3 fo1_q ck_o fo3_q fo3_qb vdd 0 dff state=1
Xfx1 lat_x_q ck_o fx1_q fx1_qb vdd 0 dff data=1 state=1
Xfx2 fx1_q ck_o fx2_q fx2_qb vdd 0 dff data=1 state=1

* Divider on ck_e and ckb_e with the nibble flops on its output
Xdiv ck_e ckb_e nck nib_clk vdd 0 div2 clock=1 state=1
Xnib0 fe2_q nck nibble_0 nib0_b vdd 0 dff clock=1 data=1
Xnib1 fo3_q nck nibble_1 nib1_b vdd 0 dff clock=1 data=1
Xnib2 fe1_q nck nibble_2 nib2_b vdd 0 dff clock=1 data=1
Xnib3 lat_o_q nck nibble_3 nib3_b vdd 0 dff clock=1 data=1
Xnibx0 fx2_q nck err_0 nibx0_b vdd 0 dff clock=1 data=1
Xnibx1 fx1_q nck err_1 nibx1_b vdd 0 dff clock=1 data=1

* Start every latch, flop and the divider in a defined state
* The strobe source is low at time zero, so ck_e is high and ck_o low, and slicer E and the error
* slicer evaluate a one. A flop whose clock is high is set in its master, one whose clock is low
* in its slave, so that no start state fights a gate. The divider starts in the phase that gives the
* measured edges the same divider state as the start from initial conditions did.
.nodeset v(clk_in)=0 v(drive)={vdd}
.ic v(lat_e_q)={vdd} v(lat_e_qb)=0 v(lat_o_q)={vdd} v(lat_o_qb)=0 v(lat_x_q)={vdd} v(lat_x_qb)=0
.ic v(xfe1.s1)=0 v(xfe2.s1)=0 v(xfo3.s1)=0 v(xfx1.s1)=0 v(xfx2.s1)=0
.ic v(xfe3.m1)=0 v(xfo1.m1)=0 v(xfo2.m1)=0 v(xdiv.m1)={vdd}
.ic v(xnib0.m1)=0 v(xnib1.m1)=0 v(xnib2.m1)=0 v(xnib3.m1)=0 v(xnibx0.m1)=0 v(xnibx1.m1)=0

* Wire loads
Cw_vbp_sum vbp_sum 0 {cwire*cscale}
Cw_vbp_tap1 vbp_tap1 0 {cwire*cscale}
Cw_vbp_tap vbp_tap 0 {cwire*cscale}
Cw_vbp_trim vbp_trim 0 {cwire*cscale}
Cw_vbp_err vbp_err 0 {cwire*cscale}
Cw_vbp_rx vbp_rx 0 {cwire*cscale}
Cw_vbn vbn 0 {cwire*cscale}
Cw_vcm_ref vcm_ref 0 {cwire*cscale}
Cw_clk_in clk_in 0 {cwire*cscale}
Cw_drive drive 0 {cwire*cscale}
Cw_deskew_out deskew_out 0 {cwire*cscale}
Cw_ck_e ck_e 0 {cwire*cscale}
Cw_ckb_e ckb_e 0 {cwire*cscale}
Cw_ck_o ck_o 0 {cwire*cscale}
Cw_ckb_o ckb_o 0 {cwire*cscale}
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
Cw_lat_x_q lat_x_q 0 {cwire*cscale}
Cw_lat_x_qb lat_x_qb 0 {cwire*cscale}
Cw_fe1_q fe1_q 0 {cwire*cscale}
Cw_fe1_qb fe1_qb 0 {cwire*cscale}
Cw_fe2_q fe2_q 0 {cwire*cscale}
Cw_fe2_qb fe2_qb 0 {cwire*cscale}
Cw_fe3_q fe3_q 0 {cwire*cscale}
Cw_fe3_qb fe3_qb 0 {cwire*cscale}
Cw_fo1_q fo1_q 0 {cwire*cscale}
Cw_fo1_qb fo1_qb 0 {cwire*cscale}
Cw_fo2_q fo2_q 0 {cwire*cscale}
Cw_fo2_qb fo2_qb 0 {cwire*cscale}
Cw_fo3_q fo3_q 0 {cwire*cscale}
Cw_fo3_qb fo3_qb 0 {cwire*cscale}
Cw_fx1_q fx1_q 0 {cwire*cscale}
Cw_fx1_qb fx1_qb 0 {cwire*cscale}
Cw_fx2_q fx2_q 0 {cwire*cscale}
Cw_fx2_qb fx2_qb 0 {cwire*cscale}
Cw_nck nck 0 {cwire*cscale}
Cw_nib_clk nib_clk 0 {cwire*cscale}
Cw_nibble_0 nibble_0 0 {cwire*cscale}
Cw_nibble_1 nibble_1 0 {cwire*cscale}
Cw_nibble_2 nibble_2 0 {cwire*cscale}
Cw_nibble_3 nibble_3 0 {cwire*cscale}
Cw_err_0 err_0 0 {cwire*cscale}
Cw_err_1 err_1 0 {cwire*cscale}
Cw_nib0_b nib0_b 0 {cwire*cscale}
Cw_nib1_b nib1_b 0 {cwire*cscale}
Cw_nib2_b nib2_b 0 {cwire*cscale}
Cw_nib3_b nib3_b 0 {cwire*cscale}
Cw_nibx0_b nibx0_b 0 {cwire*cscale}
Cw_nibx1_b nibx1_b 0 {cwire*cscale}

.options klu
.csparam level={vdd}

.control
* The strobe runs for 1.6 ns before the first measured edge. The run ends 1 ps past a whole
* number of 2 ps steps, where ngspice cannot fall a rounding error short of the end.
save deskew_out ck_e ckb_e ck_o ckb_o
tran 0.5p 2401p 0 2p
let half = level/2
let bad = 0
let points = length(time)
if time[points - 1] < 2.39n
  echo "clkskew: the transient did not run to its end"
  let bad = 1
end

* Find one strobe rise and the fall after it at the generator input
let in_rise = -1
let in_fall = -1
meas tran in_rise when v(deskew_out)=$&half rise=1 td=1.6n > /dev/null
meas tran in_fall when v(deskew_out)=$&half fall=1 td=1.6n > /dev/null
if in_rise < 0 or in_fall < 0
  let bad = 1
end
if in_fall < in_rise
  let in_fall = -1
  meas tran in_fall when v(deskew_out)=$&half fall=2 td=1.6n > /dev/null
end

* Time the four outputs after each input edge
* t holds, after the rise, ck_e, ckb_e, ck_o, ckb_o, then the same after the fall.
let t = vector(8) - 1
let k = 0
foreach start rise fall
  let from = in_$start
  foreach node ck_e ckb_e ck_o ckb_o
    let one = -1
    meas tran one when v($node)=$&half cross=1 td=$&from > /dev/null
    let t[k] = one
    let k = k + 1
  end
end
if vecmin(t) < 0
  let bad = bad + 1
end

* Skews of the edges that must meet
if bad = 0
  let even = abs(t[0] - t[1])
  let odd = abs(t[6] - t[7])
  let same = vector(4)
  let same[0] = abs(t[2] - t[1])
  let same[1] = abs(t[6] - t[5])
  let same[2] = abs(t[0] - t[3])
  let same[3] = abs(t[4] - t[7])
  let rest = vector(2)
  let rest[0] = abs(t[4] - t[5])
  let rest[1] = abs(t[2] - t[3])
  let skew_even_ps = even*1e12
  let skew_odd_ps = odd*1e12
  let skew_ck_o_ckb_e_ps = vecmax(same[0,1])*1e12
  let skew_ck_e_ckb_o_ps = vecmax(same[2,3])*1e12
  let worst = vector(8)
  let worst[0] = even
  let worst[1] = odd
  let worst[2] = same[0]
  let worst[3] = same[1]
  let worst[4] = same[2]
  let worst[5] = same[3]
  let worst[6] = rest[0]
  let worst[7] = rest[1]
  let skew_max_ps = vecmax(worst)*1e12
  let delay_rise_ps = (t[0] - in_rise)*1e12
  let delay_fall_ps = (t[1] - in_rise)*1e12
  echo "skew_even_ps = $&skew_even_ps"
  echo "skew_odd_ps = $&skew_odd_ps"
  echo "skew_ck_o_ckb_e_ps = $&skew_ck_o_ckb_e_ps"
  echo "skew_ck_e_ckb_o_ps = $&skew_ck_e_ckb_o_ps"
  echo "skew_max_ps = $&skew_max_ps"
  echo "clkskew: input to ck_e $&delay_rise_ps ps, to ckb_e $&delay_fall_ps ps"
else
  echo "clkskew: $&bad edge measures failed, no figures"
end
.endc
.end
