* DQS gate release at the end of a read
.include channel/channel.sp
.include benches/dram_driver.sp

* Solver
.options klu

* Supplies
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* Short read at the driver: static preamble to 0.6 ns, 8 strobe cycles, static postamble from 2.5 ns,
* and release at 5.5 ns, where both legs let go and the termination pulls both pads to ground.
* The channel adds about 0.46 ns, so the pads see the postamble from 2.95 ns and the release from 5.95 ns.
Vup_t up_t 0 pwl(
+ 0p 0 600p 0 625p 1 725p 1 750p 0 850p 0 875p 1 975p 1 1000p 0 1100p 0 1125p 1 1225p 1 1250p 0
+ 1350p 0 1375p 1 1475p 1 1500p 0 1600p 0 1625p 1 1725p 1 1750p 0 1850p 0 1875p 1 1975p 1 2000p 0
+ 2100p 0 2125p 1 2225p 1 2250p 0 2350p 0 2375p 1 2475p 1 2500p 0)
Vdn_t dn_t 0 pwl(
+ 0p 1 600p 1 625p 0 725p 0 750p 1 850p 1 875p 0 975p 0 1000p 1 1100p 1 1125p 0 1225p 0 1250p 1
+ 1350p 1 1375p 0 1475p 0 1500p 1 1600p 1 1625p 0 1725p 0 1750p 1 1850p 1 1875p 0 1975p 0 2000p 1
+ 2100p 1 2125p 0 2225p 0 2250p 1 2350p 1 2375p 0 2475p 0 2500p 1 5500p 1 5525p 0)
Vup_c up_c 0 pwl(
+ 0p 1 600p 1 625p 0 725p 0 750p 1 850p 1 875p 0 975p 0 1000p 1 1100p 1 1125p 0 1225p 0 1250p 1
+ 1350p 1 1375p 0 1475p 0 1500p 1 1600p 1 1625p 0 1725p 0 1750p 1 1850p 1 1875p 0 1975p 0 2000p 1
+ 2100p 1 2125p 0 2225p 0 2250p 1 2350p 1 2375p 0 2475p 0 2500p 1 5500p 1 5525p 0)
Vdn_c dn_c 0 pwl(
+ 0p 0 600p 0 625p 1 725p 1 750p 0 850p 0 875p 1 975p 1 1000p 0 1100p 0 1125p 1 1225p 1 1250p 0
+ 1350p 0 1375p 1 1475p 1 1500p 0 1600p 0 1625p 1 1725p 1 1750p 0 1850p 0 1875p 1 1975p 1 2000p 0
+ 2100p 0 2125p 1 2225p 1 2250p 0 2350p 0 2375p 1 2475p 1 2500p 0)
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

* Gate opened at 0.5 ns in the static preamble and closed at tclose in the static postamble
.param tclose=3.2n
Ven gate_src 0 pwl(0 0 500p 0 525p {vdd} {tclose} {vdd} {tclose+25p} 0)
Ren gate_src gate_en 200
Xgate rx_out gate_en gated vdd 0 dqs_gate

* First delay cell at code 0, then the clock generator and the divider
* The other eleven cells of the delay line and deskew are left out, because they would triple the run time.
Xcell gated cell_out 0 0 0 0 0 vdd 0 delay_cell
Xclock cell_out ck_e ckb_e ck_o ckb_o vdd 0 clk_gen start=1
Xdiv ck_e ckb_e nck nib_clk vdd 0 div2 clock=1

* Clock loads besides the divider: slicers 2 fF each, dff clock pins 0.4 fF each
Cl_ck_e ck_e 0 {(1.6f + cwire)*cscale}
Cl_ckb_e ckb_e 0 {(4f + cwire)*cscale}
Cl_ck_o ck_o 0 {(4.8f + cwire)*cscale}
Cl_ckb_o ckb_o 0 {(2f + cwire)*cscale}
Cl_nck nck 0 {(2.4f + cwire)*cscale}
Cl_nib_clk nib_clk 0 {(0.4f + cwire)*cscale}

* Wire loads
Cw_dqs_t dqs_t 0 {cwire*cscale}
Cw_dqs_c dqs_c 0 {cwire*cscale}
Cw_vbp_rx vbp_rx 0 {cwire*cscale}
Cw_rx_out rx_out 0 {cwire*cscale}
Cw_gate_en gate_en 0 {cwire*cscale}
Cw_gated gated 0 {cwire*cscale}
Cw_cell_out cell_out 0 {cwire*cscale}

* Start the divider in a defined state
* The static preamble holds the gate output low and ck_e high, so the divider's master holds its
* state.
.ic v(xdiv.m1)=0

.csparam level={vdd}
.csparam offset=10m

.control
save rx_out gated ck_e nck
let half = level/2
let closes = vector(2)
let closes[0] = 3.2n
let closes[1] = 5.9n
let offsets = vector(2)
let offsets[0] = offset
let offsets[1] = -offset
let extra = 0
let rx_extra = 0
let burst_least = 1000
let burst_most = 0
let runs = 0
let short = 0
let c = 0
while c < 2
  let o = 0
  while o < 2
    let tc = closes[c]
    let vt = offsets[o]
    alterparam tclose = $&tc
    reset
    alter @n.xrx.npair_p[delvtrand] = $&vt

* End 1 ps past a whole number of 2 ps steps. Ending at 7.5 ns, the last step fell short of the
* end by a rounding error and ngspice stopped with timestep too small.
    tran 0.5p 7.501n 0 2p

* Count edges: at the gate after it closed, and at the even clock and the divider after the burst
    let tail = 4.5n
    let n = length(time)
    if time[n-1] < 7.49n
      let short = short + 1
    end
    let late = time[1,n-1] gt tail
    let after = time[1,n-1] gt tc
    let above = v(rx_out) gt half
    let moves = (above[1,n-1] - above[0,n-2]) gt 0.5
    let rx_late = mean(moves*late)*length(moves)
    let above = v(gated) gt half
    let moves = (above[1,n-1] - above[0,n-2]) gt 0.5
    let gate_burst = mean(moves*(1 - after))*length(moves)
    let gate_late = mean(moves*after)*length(moves)
    let above = v(ck_e) gt half
    let moves = (above[1,n-1] - above[0,n-2]) gt 0.5
    let clock_burst = mean(moves*(1 - late))*length(moves)
    let clock_late = mean(moves*late)*length(moves)
    let above = v(nck) gt half
    let moves = abs(above[1,n-1] - above[0,n-2]) gt 0.5
    let divider_burst = mean(moves*(1 - late))*length(moves)
    let divider_late = mean(moves*late)*length(moves)
    echo "gaterelease: close $&tc s, offset $&vt V: burst edges gated $&gate_burst, ck_e $&clock_burst, divider $&divider_burst; late edges rx_out $&rx_late, gated $&gate_late, ck_e $&clock_late, divider $&divider_late"

* Keep the worst run
    let counts = vector(3)
    let counts[0] = gate_late
    let counts[1] = clock_late
    let counts[2] = divider_late
    if vecmax(counts) > extra
      let extra = vecmax(counts)
    end
    if rx_late > rx_extra
      let rx_extra = rx_late
    end
    if gate_burst < burst_least
      let burst_least = gate_burst
    end
    if gate_burst > burst_most
      let burst_most = gate_burst
    end
    let runs = runs + 1
    let o = o + 1
  end
  let c = c + 1
end

* Report
if short > 0
  echo "gaterelease: $&short runs ended early, no figures"
else
  echo "extra_edges = $&extra"
  echo "rx_out_late_edges = $&rx_extra"
  echo "burst_edges_min = $&burst_least"
  echo "burst_edges_max = $&burst_most"
  echo "runs = $&runs"
end
.endc
.end
