* Strobe start-up after the static preamble
.include channel/channel.sp
.include benches/dram_driver.sp
.include spice/dqs_delay.sp
.include spice/dq_deskew.sp

* Supplies: the bias block on its own, and the delay line, deskew and clock generator on their own
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_clock vdd_clock 0 {vdd}

* Read burst strobe: static preamble, then 28 cycles at 4 GHz
* The operating point is the settled static preamble, so only its last nanosecond is run. The
* receiver's baseline average (0.4 ns) and the channel start where 3 ns of preamble leave them.
Vup_t up_t 0 pwl(
+ 0p 0 1000p 0 1025p 1 1125p 1 1150p 0 1250p 0 1275p 1 1375p 1 1400p 0 1500p 0 1525p 1
+ 1625p 1 1650p 0 1750p 0 1775p 1 1875p 1 1900p 0 2000p 0 2025p 1 2125p 1 2150p 0 2250p 0
+ 2275p 1 2375p 1 2400p 0 2500p 0 2525p 1 2625p 1 2650p 0 2750p 0 2775p 1 2875p 1 2900p 0
+ 3000p 0 3025p 1 3125p 1 3150p 0 3250p 0 3275p 1 3375p 1 3400p 0 3500p 0 3525p 1 3625p 1
+ 3650p 0 3750p 0 3775p 1 3875p 1 3900p 0 4000p 0 4025p 1 4125p 1 4150p 0 4250p 0 4275p 1
+ 4375p 1 4400p 0 4500p 0 4525p 1 4625p 1 4650p 0 4750p 0 4775p 1 4875p 1 4900p 0 5000p 0
+ 5025p 1 5125p 1 5150p 0 5250p 0 5275p 1 5375p 1 5400p 0 5500p 0 5525p 1 5625p 1 5650p 0
+ 5750p 0 5775p 1 5875p 1 5900p 0 6000p 0 6025p 1 6125p 1 6150p 0 6250p 0 6275p 1 6375p 1
+ 6400p 0 6500p 0 6525p 1 6625p 1 6650p 0 6750p 0 6775p 1 6875p 1 6900p 0 7000p 0 7025p 1
+ 7125p 1 7150p 0 7250p 0 7275p 1 7375p 1 7400p 0 7500p 0 7525p 1 7625p 1 7650p 0 7750p 0
+ 7775p 1 7875p 1 7900p 0)
Vdn_t dn_t 0 pwl(
+ 0p 1 1000p 1 1025p 0 1125p 0 1150p 1 1250p 1 1275p 0 1375p 0 1400p 1 1500p 1 1525p 0
+ 1625p 0 1650p 1 1750p 1 1775p 0 1875p 0 1900p 1 2000p 1 2025p 0 2125p 0 2150p 1 2250p 1
+ 2275p 0 2375p 0 2400p 1 2500p 1 2525p 0 2625p 0 2650p 1 2750p 1 2775p 0 2875p 0 2900p 1
+ 3000p 1 3025p 0 3125p 0 3150p 1 3250p 1 3275p 0 3375p 0 3400p 1 3500p 1 3525p 0 3625p 0
+ 3650p 1 3750p 1 3775p 0 3875p 0 3900p 1 4000p 1 4025p 0 4125p 0 4150p 1 4250p 1 4275p 0
+ 4375p 0 4400p 1 4500p 1 4525p 0 4625p 0 4650p 1 4750p 1 4775p 0 4875p 0 4900p 1 5000p 1
+ 5025p 0 5125p 0 5150p 1 5250p 1 5275p 0 5375p 0 5400p 1 5500p 1 5525p 0 5625p 0 5650p 1
+ 5750p 1 5775p 0 5875p 0 5900p 1 6000p 1 6025p 0 6125p 0 6150p 1 6250p 1 6275p 0 6375p 0
+ 6400p 1 6500p 1 6525p 0 6625p 0 6650p 1 6750p 1 6775p 0 6875p 0 6900p 1 7000p 1 7025p 0
+ 7125p 0 7150p 1 7250p 1 7275p 0 7375p 0 7400p 1 7500p 1 7525p 0 7625p 0 7650p 1 7750p 1
+ 7775p 0 7875p 0 7900p 1)
Vup_c up_c 0 pwl(
+ 0p 1 1000p 1 1025p 0 1125p 0 1150p 1 1250p 1 1275p 0 1375p 0 1400p 1 1500p 1 1525p 0
+ 1625p 0 1650p 1 1750p 1 1775p 0 1875p 0 1900p 1 2000p 1 2025p 0 2125p 0 2150p 1 2250p 1
+ 2275p 0 2375p 0 2400p 1 2500p 1 2525p 0 2625p 0 2650p 1 2750p 1 2775p 0 2875p 0 2900p 1
+ 3000p 1 3025p 0 3125p 0 3150p 1 3250p 1 3275p 0 3375p 0 3400p 1 3500p 1 3525p 0 3625p 0
+ 3650p 1 3750p 1 3775p 0 3875p 0 3900p 1 4000p 1 4025p 0 4125p 0 4150p 1 4250p 1 4275p 0
+ 4375p 0 4400p 1 4500p 1 4525p 0 4625p 0 4650p 1 4750p 1 4775p 0 4875p 0 4900p 1 5000p 1
+ 5025p 0 5125p 0 5150p 1 5250p 1 5275p 0 5375p 0 5400p 1 5500p 1 5525p 0 5625p 0 5650p 1
+ 5750p 1 5775p 0 5875p 0 5900p 1 6000p 1 6025p 0 6125p 0 6150p 1 6250p 1 6275p 0 6375p 0
+ 6400p 1 6500p 1 6525p 0 6625p 0 6650p 1 6750p 1 6775p 0 6875p 0 6900p 1 7000p 1 7025p 0
+ 7125p 0 7150p 1 7250p 1 7275p 0 7375p 0 7400p 1 7500p 1 7525p 0 7625p 0 7650p 1 7750p 1
+ 7775p 0 7875p 0 7900p 1)
Vdn_c dn_c 0 pwl(
+ 0p 0 1000p 0 1025p 1 1125p 1 1150p 0 1250p 0 1275p 1 1375p 1 1400p 0 1500p 0 1525p 1
+ 1625p 1 1650p 0 1750p 0 1775p 1 1875p 1 1900p 0 2000p 0 2025p 1 2125p 1 2150p 0 2250p 0
+ 2275p 1 2375p 1 2400p 0 2500p 0 2525p 1 2625p 1 2650p 0 2750p 0 2775p 1 2875p 1 2900p 0
+ 3000p 0 3025p 1 3125p 1 3150p 0 3250p 0 3275p 1 3375p 1 3400p 0 3500p 0 3525p 1 3625p 1
+ 3650p 0 3750p 0 3775p 1 3875p 1 3900p 0 4000p 0 4025p 1 4125p 1 4150p 0 4250p 0 4275p 1
+ 4375p 1 4400p 0 4500p 0 4525p 1 4625p 1 4650p 0 4750p 0 4775p 1 4875p 1 4900p 0 5000p 0
+ 5025p 1 5125p 1 5150p 0 5250p 0 5275p 1 5375p 1 5400p 0 5500p 0 5525p 1 5625p 1 5650p 0
+ 5750p 0 5775p 1 5875p 1 5900p 0 6000p 0 6025p 1 6125p 1 6150p 0 6250p 0 6275p 1 6375p 1
+ 6400p 0 6500p 0 6525p 1 6625p 1 6650p 0 6750p 0 6775p 1 6875p 1 6900p 0 7000p 0 7025p 1
+ 7125p 1 7150p 0 7250p 0 7275p 1 7375p 1 7400p 0 7500p 0 7525p 1 7625p 1 7650p 0 7750p 0
+ 7775p 1 7875p 1 7900p 0)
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

* Receiver with the trim at zero
Vsign rx_sign 0 0
Vmag rx_mag 0 0
Xrx dqs_t dqs_c rx_out rx_sign rx_mag rx_mag rx_mag rx_mag rx_mag vbp_rx vdd 0 dqs_rx

* Gate opened 0.5 ns before the first strobe edge
Ven gate_src 0 pwl(0 0 500p 0 525p {vdd})
Ren gate_src gate_en 200
Xgate rx_out gate_en gated vdd 0 dqs_gate

* Delay line at code 64 and deskew at code 32
Vhigh high 0 {vdd}
Xline gated line_out 0 0 0 0 0 0 high vdd_clock 0 dqs_delay code=64
Xdeskew line_out deskew_out 0 0 0 0 0 high vdd_clock 0 dq_deskew code=32
Xclock deskew_out ck_e ckb_e ck_o ckb_o vdd_clock 0 clk_gen

* Clock loads as in the slice
* Summer outputs, deciding alternately at the summers' 1.6 k output resistance
Vsum_p sum_src_p 0 pulse(0.21 0.19 0 20p 20p 480p 1000p)
Vsum_n sum_src_n 0 pulse(0.19 0.21 0 20p 20p 480p 1000p)
Rsum_e_p sum_src_p sum_e_p {1.6k*rscale}
Rsum_e_n sum_src_n sum_e_n {1.6k*rscale}
Rsum_o_p sum_src_n sum_o_p {1.6k*rscale}
Rsum_o_n sum_src_p sum_o_n {1.6k*rscale}

* Slicers, error slicer and latches on ckb_e and ckb_o
Xsl_e sum_e_p sum_e_n ckb_e sl_e_p sl_e_n vdd 0 slicer
Xlat_e sl_e_p sl_e_n lat_e_q lat_e_qb vdd 0 sr_latch state=1
Xsl_o sum_o_p sum_o_n ckb_o sl_o_p sl_o_n vdd 0 slicer start=0
Xlat_o sl_o_p sl_o_n lat_o_q lat_o_qb vdd 0 sr_latch
Xerr sum_e_p sum_e_n ckb_e 0 0 0 0 0 0 0 0 er_p er_n vbp_err vdd 0 err_slicer
Xlat_x er_p er_n lat_x_q lat_x_qb vdd 0 sr_latch state=1

* History and error flops on ck_e and ck_o, as in the slice
Xfe1 lat_e_q ck_o fe1_q fe1_qb vdd 0 dff clock=1 data=1
Xfe2 fe1_q ck_o fe2_q fe2_qb vdd 0 dff clock=1
Xfe3 fe1_q ck_e fe3_q fe3_qb vdd 0 dff state=1
Xfo1 lat_o_q ck_e fo1_q fo1_qb vdd 0 dff state=1
Xfo2 fo1_q ck_e fo2_q fo2_qb vdd 0 dff data=1 state=1
Xfo3 fo1_q ck_o fo3_q fo3_qb vdd 0 dff clock=1 data=1
Xfx1 lat_x_q ck_o fx1_q fx1_qb vdd 0 dff clock=1 data=1
Xfx2 fx1_q ck_o fx2_q fx2_qb vdd 0 dff clock=1

* Divider on ck_e and ckb_e with the nibble flops on its output
Xdiv ck_e ckb_e nck nib_clk vdd 0 div2 state=1
Xnib0 fe2_q nck nibble_0 nib0_b vdd 0 dff clock=1
Xnib1 fo3_q nck nibble_1 nib1_b vdd 0 dff clock=1
Xnib2 fe1_q nck nibble_2 nib2_b vdd 0 dff clock=1
Xnib3 lat_o_q nck nibble_3 nib3_b vdd 0 dff clock=1
Xnibx0 fx2_q nck err_0 nibx0_b vdd 0 dff clock=1
Xnibx1 fx1_q nck err_1 nibx1_b vdd 0 dff clock=1

* Start every latch, flop and the divider in a defined state
* At time zero ck_e is low and ck_o high, and slicer O evaluates a zero. A flop whose clock is high
* is set in its master, one whose clock is low in its slave, so that no start state fights a gate.
.ic v(lat_e_q)={vdd} v(lat_e_qb)=0 v(lat_o_q)=0 v(lat_o_qb)={vdd} v(lat_x_q)={vdd} v(lat_x_qb)=0
.ic v(xfe1.m1)=0 v(xfe2.m1)=0 v(xfo3.m1)=0 v(xfx1.m1)=0 v(xfx2.m1)=0
.ic v(xfe3.s1)=0 v(xfo1.s1)=0 v(xfo2.s1)=0 v(xdiv.m1)=0 v(xdiv.s1)=0
.ic v(xnib0.m1)=0 v(xnib1.m1)=0 v(xnib2.m1)=0 v(xnib3.m1)=0 v(xnibx0.m1)=0 v(xnibx1.m1)=0

* Wire loads
Cw_dqs_t dqs_t 0 {cwire*cscale}
Cw_dqs_c dqs_c 0 {cwire*cscale}
Cw_vbp_rx vbp_rx 0 {cwire*cscale}
Cw_rx_out rx_out 0 {cwire*cscale}
Cw_gate_en gate_en 0 {cwire*cscale}
Cw_gated gated 0 {cwire*cscale}
Cw_line_out line_out 0 {cwire*cscale}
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
.csparam offset=10m

.control
* Run the burst
* Every run ends 1 ps past a whole number of 2 ps steps, where ngspice cannot fall a rounding
* error short of the end.
save dqs_t dqs_c rx_out gated line_out deskew_out ck_e ck_o vdd_clock#branch
tran 0.5p 9.501n 0 2p
let half = level/2
let bad = 0
let points = length(time)
if time[points - 1] < 9.49n
  echo "dqsstart: the transient did not run to its end"
  let bad = 1
end

* Count the rising edges of both phases and of every stage
let edges = vector(6)
let k = 0
foreach node rx_out gated line_out deskew_out ck_e ck_o
  let above = v($node) gt half
  let count = length(above)
  let rises = (above[1,count-1] - above[0,count-2]) gt 0.5
  let edges[k] = mean(rises)*length(rises)
  let k = k + 1
end
let edges_rx = edges[0]
let edges_gate = edges[1]
let edges_line = edges[2]
let edges_deskew = edges[3]
echo "dqsstart: rising edges at rx_out, gated, line_out, deskew_out $&edges_rx $&edges_gate $&edges_line $&edges_deskew"
set wr_singlescale
set wr_vecnames
wrdata dqsstart_nominal.txt v(rx_out) v(gated) v(ck_e) v(ck_o)

* Edge times of both phases and of the gate output
* Strobe cycles 1 to 8 are the toggling preamble, the data starts with cycle 9, and the line
* through cycles 17 to 24 stands for the steady state.
let even = vector(24)
let odd = vector(24)
let gate_rise = vector(24)
let gate_fall = vector(24)
let k = 1
while k <= 24
  let one = -1
  meas tran one when v(ck_e)=$&half rise=$&k > /dev/null
  let even[k-1] = one
  let one = -1
  meas tran one when v(ck_o)=$&half rise=$&k > /dev/null
  let odd[k-1] = one
  let one = -1
  meas tran one when v(gated)=$&half rise=$&k > /dev/null
  let gate_rise[k-1] = one
  let one = -1
  meas tran one when v(gated)=$&half fall=$&k > /dev/null
  let gate_fall[k-1] = one
  let k = k + 1
end
if vecmin(even) < 0 or vecmin(odd) < 0 or vecmin(gate_rise) < 0 or vecmin(gate_fall) < 0
  let bad = bad + 1
end

if bad = 0
* Deviation of every edge from the line through edges 17 to 24
  let index = vector(24) + 1
  let period_e = (even[23] - even[16])/7
  let phase_e = mean(even[16,23] - index[16,23]*period_e)
  let dev_e = abs(even - phase_e - index*period_e)
  let period_o = (odd[23] - odd[16])/7
  let phase_o = mean(odd[16,23] - index[16,23]*period_o)
  let dev_o = abs(odd - phase_o - index*period_o)
  let first16_dev_ck_e_ps = vecmax(dev_e[0,15])*1e12
  let first16_dev_ck_o_ps = vecmax(dev_o[0,15])*1e12
  let data_dev = vector(2)
  let data_dev[0] = vecmax(dev_e[8,15])
  let data_dev[1] = vecmax(dev_o[8,15])
  let data_dev_ps = vecmax(data_dev)*1e12
  echo "first16_dev_ck_e_ps = $&first16_dev_ck_e_ps"
  echo "first16_dev_ck_o_ps = $&first16_dev_ck_o_ps"
  echo "data_dev_ps = $&data_dev_ps"

* Spacing from ck_e to ck_o in the steady state, and what the gate output already had
  let spacing = odd[16,23] - even[16,23]
  let spacing_min_ps = vecmin(spacing)*1e12
  let spacing_max_ps = vecmax(spacing)*1e12
  let gate_high = gate_fall[16,23] - gate_rise[16,23]
  let gate_high_ps = mean(gate_high)*1e12
  let added_ps = (mean(spacing) - mean(gate_high))*1e12
  echo "spacing_min_ps = $&spacing_min_ps"
  echo "spacing_max_ps = $&spacing_max_ps"
  echo "spacing_added_ps = $&added_ps"
  echo "dqsstart: high time at the gate output $&gate_high_ps ps"

* Insertion delay of each stage, from the last rising edges of the burst
  let pad_last = -1
  meas tran pad_last when v(dqs_t)=v(dqs_c) rise=last > /dev/null
  let last = vector(5)
  let k = 0
  foreach node rx_out gated line_out deskew_out ck_e
    let one = -1
    meas tran one when v($node)=$&half rise=last > /dev/null
    let last[k] = one
    let k = k + 1
  end
  if pad_last < 0 or vecmin(last) < 0
    echo "dqsstart: a last edge was not found, no insertion delay"
  else
    let rx_ps = (last[0] - pad_last)*1e12
    let gate_ps = (last[1] - last[0])*1e12
    let line_ps = (last[2] - last[1])*1e12
    let deskew_ps = (last[3] - last[2])*1e12
    let clock_ps = (last[4] - last[3])*1e12
    let insertion_ps = (last[4] - pad_last)*1e12
    echo "insertion_ps = $&insertion_ps"
    echo "dqsstart: pad to rx_out $&rx_ps ps, gate $&gate_ps ps, delay line $&line_ps ps, deskew $&deskew_ps ps, clock generator $&clock_ps ps"
  end

* Supply of the delay line, deskew and clock generator over the steady edges
  let from = even[16]
  let to = even[23]
  let clock_avg = 1
  meas tran clock_avg avg vdd_clock#branch from=$&from to=$&to > /dev/null
  if clock_avg < 0
    let clock_power_mw = -clock_avg*level*1e3
    echo "clock_power_mw = $&clock_power_mw"
  else
    echo "dqsstart: the supply of the clock path was not measured"
  end
  let period_ps = period_e*1e12
  echo "dqsstart: ck_e period $&period_ps ps"
else
  echo "dqsstart: $&bad edge measures failed, no figures"
end

* Repeat the burst with the offset on the input pair, both signs
* Only the edge counts of these runs are used, because the untrimmed duty error moves the spacing.
* The baseline pair's c device drains into the same diode as npair_p, so the same delvtrand on it
* adds to the input pair's offset, the worst of its two signs.
reset
alter @n.xrx.npair_p[delvtrand] = $&offset
alter @n.xrx.nbase_c[delvtrand] = $&offset
tran 0.5p 9.501n 0 2p
wrdata dqsstart_pos.txt v(rx_out) v(gated) v(ck_e) v(ck_o)
reset
let reversed = -offset
alter @n.xrx.npair_p[delvtrand] = $&reversed
alter @n.xrx.nbase_c[delvtrand] = $&reversed
tran 0.5p 9.501n 0 2p
wrdata dqsstart_neg.txt v(rx_out) v(gated) v(ck_e) v(ck_o)
.endc
.end
