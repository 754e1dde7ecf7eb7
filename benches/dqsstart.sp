* Strobe start-up after the static preamble
.include channel/channel.sp
.include benches/dram_driver.sp
.include spice/dqs_delay.sp
.include spice/dq_deskew.sp

* Supplies, the bias block on its own so that the strobe current can be read
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* Read burst strobe: 3 ns static preamble, then 28 cycles at 4 GHz
Vup_t up_t 0 pwl(
+ 0p 0 3000p 0 3025p 1 3125p 1 3150p 0 3250p 0 3275p 1 3375p 1 3400p 0 3500p 0 3525p 1
+ 3625p 1 3650p 0 3750p 0 3775p 1 3875p 1 3900p 0 4000p 0 4025p 1 4125p 1 4150p 0 4250p 0
+ 4275p 1 4375p 1 4400p 0 4500p 0 4525p 1 4625p 1 4650p 0 4750p 0 4775p 1 4875p 1 4900p 0
+ 5000p 0 5025p 1 5125p 1 5150p 0 5250p 0 5275p 1 5375p 1 5400p 0 5500p 0 5525p 1 5625p 1
+ 5650p 0 5750p 0 5775p 1 5875p 1 5900p 0 6000p 0 6025p 1 6125p 1 6150p 0 6250p 0 6275p 1
+ 6375p 1 6400p 0 6500p 0 6525p 1 6625p 1 6650p 0 6750p 0 6775p 1 6875p 1 6900p 0 7000p 0
+ 7025p 1 7125p 1 7150p 0 7250p 0 7275p 1 7375p 1 7400p 0 7500p 0 7525p 1 7625p 1 7650p 0
+ 7750p 0 7775p 1 7875p 1 7900p 0 8000p 0 8025p 1 8125p 1 8150p 0 8250p 0 8275p 1 8375p 1
+ 8400p 0 8500p 0 8525p 1 8625p 1 8650p 0 8750p 0 8775p 1 8875p 1 8900p 0 9000p 0 9025p 1
+ 9125p 1 9150p 0 9250p 0 9275p 1 9375p 1 9400p 0 9500p 0 9525p 1 9625p 1 9650p 0 9750p 0
+ 9775p 1 9875p 1 9900p 0)
Vdn_t dn_t 0 pwl(
+ 0p 1 3000p 1 3025p 0 3125p 0 3150p 1 3250p 1 3275p 0 3375p 0 3400p 1 3500p 1 3525p 0
+ 3625p 0 3650p 1 3750p 1 3775p 0 3875p 0 3900p 1 4000p 1 4025p 0 4125p 0 4150p 1 4250p 1
+ 4275p 0 4375p 0 4400p 1 4500p 1 4525p 0 4625p 0 4650p 1 4750p 1 4775p 0 4875p 0 4900p 1
+ 5000p 1 5025p 0 5125p 0 5150p 1 5250p 1 5275p 0 5375p 0 5400p 1 5500p 1 5525p 0 5625p 0
+ 5650p 1 5750p 1 5775p 0 5875p 0 5900p 1 6000p 1 6025p 0 6125p 0 6150p 1 6250p 1 6275p 0
+ 6375p 0 6400p 1 6500p 1 6525p 0 6625p 0 6650p 1 6750p 1 6775p 0 6875p 0 6900p 1 7000p 1
+ 7025p 0 7125p 0 7150p 1 7250p 1 7275p 0 7375p 0 7400p 1 7500p 1 7525p 0 7625p 0 7650p 1
+ 7750p 1 7775p 0 7875p 0 7900p 1 8000p 1 8025p 0 8125p 0 8150p 1 8250p 1 8275p 0 8375p 0
+ 8400p 1 8500p 1 8525p 0 8625p 0 8650p 1 8750p 1 8775p 0 8875p 0 8900p 1 9000p 1 9025p 0
+ 9125p 0 9150p 1 9250p 1 9275p 0 9375p 0 9400p 1 9500p 1 9525p 0 9625p 0 9650p 1 9750p 1
+ 9775p 0 9875p 0 9900p 1)
Vup_c up_c 0 pwl(
+ 0p 1 3000p 1 3025p 0 3125p 0 3150p 1 3250p 1 3275p 0 3375p 0 3400p 1 3500p 1 3525p 0
+ 3625p 0 3650p 1 3750p 1 3775p 0 3875p 0 3900p 1 4000p 1 4025p 0 4125p 0 4150p 1 4250p 1
+ 4275p 0 4375p 0 4400p 1 4500p 1 4525p 0 4625p 0 4650p 1 4750p 1 4775p 0 4875p 0 4900p 1
+ 5000p 1 5025p 0 5125p 0 5150p 1 5250p 1 5275p 0 5375p 0 5400p 1 5500p 1 5525p 0 5625p 0
+ 5650p 1 5750p 1 5775p 0 5875p 0 5900p 1 6000p 1 6025p 0 6125p 0 6150p 1 6250p 1 6275p 0
+ 6375p 0 6400p 1 6500p 1 6525p 0 6625p 0 6650p 1 6750p 1 6775p 0 6875p 0 6900p 1 7000p 1
+ 7025p 0 7125p 0 7150p 1 7250p 1 7275p 0 7375p 0 7400p 1 7500p 1 7525p 0 7625p 0 7650p 1
+ 7750p 1 7775p 0 7875p 0 7900p 1 8000p 1 8025p 0 8125p 0 8150p 1 8250p 1 8275p 0 8375p 0
+ 8400p 1 8500p 1 8525p 0 8625p 0 8650p 1 8750p 1 8775p 0 8875p 0 8900p 1 9000p 1 9025p 0
+ 9125p 0 9150p 1 9250p 1 9275p 0 9375p 0 9400p 1 9500p 1 9525p 0 9625p 0 9650p 1 9750p 1
+ 9775p 0 9875p 0 9900p 1)
Vdn_c dn_c 0 pwl(
+ 0p 0 3000p 0 3025p 1 3125p 1 3150p 0 3250p 0 3275p 1 3375p 1 3400p 0 3500p 0 3525p 1
+ 3625p 1 3650p 0 3750p 0 3775p 1 3875p 1 3900p 0 4000p 0 4025p 1 4125p 1 4150p 0 4250p 0
+ 4275p 1 4375p 1 4400p 0 4500p 0 4525p 1 4625p 1 4650p 0 4750p 0 4775p 1 4875p 1 4900p 0
+ 5000p 0 5025p 1 5125p 1 5150p 0 5250p 0 5275p 1 5375p 1 5400p 0 5500p 0 5525p 1 5625p 1
+ 5650p 0 5750p 0 5775p 1 5875p 1 5900p 0 6000p 0 6025p 1 6125p 1 6150p 0 6250p 0 6275p 1
+ 6375p 1 6400p 0 6500p 0 6525p 1 6625p 1 6650p 0 6750p 0 6775p 1 6875p 1 6900p 0 7000p 0
+ 7025p 1 7125p 1 7150p 0 7250p 0 7275p 1 7375p 1 7400p 0 7500p 0 7525p 1 7625p 1 7650p 0
+ 7750p 0 7775p 1 7875p 1 7900p 0 8000p 0 8025p 1 8125p 1 8150p 0 8250p 0 8275p 1 8375p 1
+ 8400p 0 8500p 0 8525p 1 8625p 1 8650p 0 8750p 0 8775p 1 8875p 1 8900p 0 9000p 0 9025p 1
+ 9125p 1 9150p 0 9250p 0 9275p 1 9375p 1 9400p 0 9500p 0 9525p 1 9625p 1 9650p 0 9750p 0
+ 9775p 1 9875p 1 9900p 0)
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

* Gate opened 1.5 ns into the static preamble
Ven gate_src 0 pwl(0 0 1500p 0 1525p {vdd})
Ren gate_src gate_en 200
Xgate rx_out gate_en gated vdd 0 dqs_gate

* Delay line at code 64 and deskew at code 32
Vhigh high 0 {vdd}
Xline gated line_out 0 0 0 0 0 0 high vdd 0 dqs_delay
Xdeskew line_out deskew_out 0 0 0 0 0 high vdd 0 dq_deskew
Xclock deskew_out ck_e ckb_e ck_o ckb_o vdd 0 clk_gen

* Clock loads: slicers 2 fF each, dff clock pins 0.4 fF each, the divider as two pins
Cl_ck_e ck_e 0 {(2.4f + cwire)*cscale}
Cl_ckb_e ckb_e 0 {(4f + cwire)*cscale}
Cl_ck_o ck_o 0 {(4.8f + cwire)*cscale}
Cl_ckb_o ckb_o 0 {(2f + cwire)*cscale}

* Wire loads
Cw_dqs_t dqs_t 0 {cwire*cscale}
Cw_dqs_c dqs_c 0 {cwire*cscale}
Cw_vbp_rx vbp_rx 0 {cwire*cscale}
Cw_rx_out rx_out 0 {cwire*cscale}
Cw_gate_en gate_en 0 {cwire*cscale}
Cw_gated gated 0 {cwire*cscale}
Cw_line_out line_out 0 {cwire*cscale}
Cw_deskew_out deskew_out 0 {cwire*cscale}

.csparam level={vdd}

.control
* Run the burst
save dqs_t dqs_c ck_e ck_o vdd#branch
tran 0.5p 11.5n 0 1p
let half = level/2

* Count the rising edges at ck_e
let above = v(ck_e) gt half
let count = length(above)
let rises = (above[1,count-1] - above[0,count-2]) gt 0.5
let edges_ck_e = mean(rises)*length(rises)

* Edge times of both phases
let even = vector(24)
let odd = vector(24)
let bad = 0
let k = 1
while k <= 24
  let one = -1
  meas tran one when v(ck_e)=$&half rise=$&k > /dev/null
  if one < 0
    let bad = bad + 1
  end
  let even[k-1] = one
  let one = -1
  meas tran one when v(ck_o)=$&half rise=$&k > /dev/null
  if one < 0
    let bad = bad + 1
  end
  let odd[k-1] = one
  let k = k + 1
end

* Deviation of edges 1 to 16 from the line through edges 17 to 24
if bad = 0
  let index = vector(24) + 1
  let period_e = (even[23] - even[16])/7
  let phase_e = mean(even[16,23] - index[16,23]*period_e)
  let first16_dev_ck_e_ps = vecmax(abs(even[0,15] - phase_e - index[0,15]*period_e))*1e12
  let period_o = (odd[23] - odd[16])/7
  let phase_o = mean(odd[16,23] - index[16,23]*period_o)
  let first16_dev_ck_o_ps = vecmax(abs(odd[0,15] - phase_o - index[0,15]*period_o))*1e12
  echo "first16_dev_ck_e_ps = $&first16_dev_ck_e_ps"
  echo "first16_dev_ck_o_ps = $&first16_dev_ck_o_ps"
  echo "edges_ck_e = $&edges_ck_e"

* Supply of the strobe path over the steady edges
  let from = even[16]
  let to = even[23]
  meas tran strobe_avg avg vdd#branch from=$&from to=$&to > /dev/null
  let strobe_ua = -strobe_avg*1e6
  let period_ps = period_e*1e12
  echo "dqsstart: strobe path supply $&strobe_ua uA, ck_e period $&period_ps ps"
else
  echo "dqsstart: $&bad edge measures failed, no figures"
end
.endc
.end
