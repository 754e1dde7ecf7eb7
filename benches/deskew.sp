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

* Deskew under test, loaded with the clock generator
Vc0 code_0 0 0
Vc1 code_1 0 0
Vc2 code_2 0 0
Vc3 code_3 0 0
Vc4 code_4 0 0
Vc5 code_5 0 0
Xdeskew deskew_in deskew_out code_0 code_1 code_2 code_3 code_4 code_5 vdd 0 dq_deskew
Xclock deskew_out ck_e ckb_e ck_o ckb_o vdd 0 clk_gen

* Clock loads: slicers 2 fF each, dff clock pins 0.4 fF each, the divider as two pins
Cl_ck_e ck_e 0 {(2.4f + cwire)*cscale}
Cl_ckb_e ckb_e 0 {(4f + cwire)*cscale}
Cl_ck_o ck_o 0 {(4.8f + cwire)*cscale}
Cl_ckb_o ckb_o 0 {(2f + cwire)*cscale}

* Wire loads
Cw_clk_in clk_in 0 {cwire*cscale}
Cw_drive drive 0 {cwire*cscale}
Cw_deskew_in deskew_in 0 {cwire*cscale}
Cw_deskew_out deskew_out 0 {cwire*cscale}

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
