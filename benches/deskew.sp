* DQ deskew over every code
.include spice/dq_deskew.sp

* Supply
Vdd vdd 0 {vdd}

* Strobe pulse of 125 ps through the last cell of the delay line
Vclk clk_src 0 pulse({vdd} 0 5p 20p 20p 105p 1000p)
Rclk clk_src clk_in 200
Ndrive_p drive clk_in vdd vdd pmos_lvt l=20n nfin=4
Ndrive_n drive clk_in 0 0 nmos_lvt l=20n nfin=4
Xlast drive deskew_in 0 vdd 0 delay_cell_coarse

* Deskew under test, loaded with the clock generator and the slice's clock loads
Vc0 code_0 0 0
Vc1 code_1 0 0
Vc2 code_2 0 0
Vc3 code_3 0 0
Vc4 code_4 0 0
Vc5 code_5 0 0
Xdeskew deskew_in deskew_out code_0 code_1 code_2 code_3 code_4 code_5 vdd 0 dq_deskew
Xclock deskew_out ck_e ckb_e ck_o ckb_o vdd 0 clk_gen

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
Xsl_e sum_e_p sum_e_n ckb_e sl_e_p sl_e_n vdd 0 slicer
Xlat_e sl_e_p sl_e_n lat_e_q lat_e_qb vdd 0 sr_latch
Xsl_o sum_o_p sum_o_n ckb_o sl_o_p sl_o_n vdd 0 slicer
Xlat_o sl_o_p sl_o_n lat_o_q lat_o_qb vdd 0 sr_latch
Xerr sum_e_p sum_e_n ckb_e 0 0 0 0 0 0 0 0 er_p er_n vbp_err vdd 0 err_slicer
Xlat_x er_p er_n lat_x_q lat_x_qb vdd 0 sr_latch

* History and error flops on ck_e and ck_o, as in the slice
Xfe1 lat_e_q ck_o fe1_q fe1_qb vdd 0 dff
Xfe2 fe1_q ck_o fe2_q fe2_qb vdd 0 dff
Xfe3 fe1_q ck_e fe3_q fe3_qb vdd 0 dff
Xfo1 lat_o_q ck_e fo1_q fo1_qb vdd 0 dff
Xfo2 fo1_q ck_e fo2_q fo2_qb vdd 0 dff
Xfo3 fo1_q ck_o fo3_q fo3_qb vdd 0 dff
Xfx1 lat_x_q ck_o fx1_q fx1_qb vdd 0 dff
Xfx2 fx1_q ck_o fx2_q fx2_qb vdd 0 dff

* Divider on ck_e and ckb_e
Xdiv ck_e ckb_e nck nib_clk vdd 0 div2

* Start every latch, flop and the divider in a defined state
.ic v(lat_e_q)={vdd} v(lat_e_qb)=0 v(lat_o_q)=0 v(lat_o_qb)={vdd} v(lat_x_q)={vdd} v(lat_x_qb)=0
.ic v(xfe1.m1)=0 v(xfe1.s1)=0 v(xfe2.m1)=0 v(xfe2.s1)=0 v(xfe3.m1)=0 v(xfe3.s1)=0
.ic v(xfo1.m1)=0 v(xfo1.s1)=0 v(xfo2.m1)=0 v(xfo2.s1)=0 v(xfo3.m1)=0 v(xfo3.s1)=0
.ic v(xfx1.m1)=0 v(xfx1.s1)=0 v(xfx2.m1)=0 v(xfx2.s1)=0 v(xdiv.m1)=0 v(xdiv.s1)=0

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

.control
* Sweep every code with one rising and one falling edge each
* The delay runs to ck_e, so the slower edge that a loaded last cell hands on is counted.
let half = high/2
let rise = vector(64)
let fall = vector(64)
let stop = 500e-12
let bad = 0
let code = 0
while code < 64
  let bit = 0
  let rest = code
  while bit < 6
    let level = high*(rest - 2*floor(rest/2))
    alter vc$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  let tries = 0
  let one = -1
  let two = -1
  while tries < 2
    save deskew_in ck_e
    tran 0.5p $&stop 0 1p
    let one = -1
    let two = -1
    meas tran one trig v(deskew_in) val=$&half rise=1 targ v(ck_e) val=$&half rise=1 > /dev/null
    meas tran two trig v(deskew_in) val=$&half fall=1 targ v(ck_e) val=$&half fall=1 > /dev/null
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
    echo "deskew: code $&code failed"
  end
  if code % 8 = 0
    let shown = one*1e12
    let shown_fall = two*1e12
    echo "deskew: code $&code delay $&shown ps rising, $&shown_fall ps falling"
  end
  let code = code + 1
end

* Figures
if bad = 0
  let steps = rise[1,63] - rise[0,62]
  let steps_fall = fall[1,63] - fall[0,62]
  let range_ps = (rise[63] - rise[0])*1e12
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
