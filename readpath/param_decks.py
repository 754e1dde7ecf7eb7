# Block decks for the model parameters

import re

import numpy as np

from readpath import slice

UI = 125e-12
EDGE = 25e-12
STROBE_PERIOD = 2 * UI
SUMMER_CM = 0.2
VREF = 0.114
# Trim codes and DQ sweep of the transfer runs that place the trim's steps at the long-run levels
TRIM_CODES = (-127, -112, -96, -80, -64, 64, 80, 96, 112, 127)
TRIM_SWEEP = (-0.05, 0.3, 0.0025)

# Channel step responses
STEP_STOP = 3.0e-9

# Error-slicer threshold search
ERROR_CODES = (-64, 64)
ERROR_SPAN = 0.8
ERROR_STEPS = 9

# Slicer sensitivity and aperture searches
SOURCE_RESISTANCE = "2k"
SOURCE_CAPACITANCE = "3f"
DECISION_LIMIT = 65e-12
SENSITIVITY_SPAN = 4e-3
SENSITIVITY_STEPS = 9
APERTURE_STEP = 20e-3
APERTURE_SHARES = (0.25, 0.75)
APERTURE_FROM = 280e-12
APERTURE_TO = 360e-12
APERTURE_STEPS = 9
DELAY_INPUT = 20e-3
PRESET_END = 215e-12
SLICER_STOP = 440e-12

# Receiver runs
RX_FIRST_RISE = 381.25e-12
RX_SETTLE = 2.0e-9
RX_HOLD = 4 * STROBE_PERIOD
RX_TRIM_CODES = (8, -8)
RX_OFFSET = 10e-3

# Clock path run
CLOCK_STOP = 1.0e-9

# Delay cell windows: fine code, coarse load
CELL_WINDOW = 500e-12
CELL_START = 100e-12
# A code changes after the falling edge has left both pairs at the slow corner, and settles before the next pulse.
CELL_CHANGE = 440e-12
CELL_WINDOWS = [(0, 0), (1, 0), (2, 0), (4, 0), (8, 0), (16, 0), (31, 0), (0, 1)]


def wires(nets):
    return [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in nets]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def bench_inverter():
    return [".subckt bench_inv a y vdd vss pfin=2 nfin=2",
            "Np y a vdd vdd pmos_slvt l=20n nfin={pfin}",
            "Nn y a vss vss nmos_slvt l=20n nfin={nfin}",
            ".ends"]


def bias(suffix=""):
    names = ["vbp_sum", "vbp_tap1", "vbp_tap", "vbp_trim", "vbp_err", "vbp_rx", "vbn", "vcm_ref"]
    nets = [name + suffix for name in names]
    lines = [f"Iref{suffix} iref{suffix} 0 20u",
             f"Xbias{suffix} iref{suffix} " + " ".join(nets) + " vdd 0 bias"]
    return lines + wires(nets), dict(zip(names, nets))


def ending(analyses):
    return [".control", "set wr_singlescale", "set wr_vecnames"] + analyses + [f"echo {slice.DONE}", ".endc", ".end"]


def clock_chain(name, error_load=True):
    """Strobe source through an inverter, the last coarse cell of the deskew and the clock generator.

    ckb_e carries the divider and, with error_load, an error slicer, and ckb_o carries a slicer, so
    with one slicer on ckb_e every output sees the cells of the slice. The source starts low, so
    every slicer on ckb_e rests in reset at the operating point and first fires near 70 ps.
    """
    clocks = [f"ck_e_{name}", f"ckb_e_{name}", f"ck_o_{name}", f"ckb_o_{name}"]
    lines = [f"* Clock chain {name}",
             f"Rclock_{name} clock_source clock_in_{name} 200",
             f"Ndrive_{name}_p drive_{name} clock_in_{name} vdd vdd pmos_lvt l=20n nfin=4",
             f"Ndrive_{name}_n drive_{name} clock_in_{name} 0 0 nmos_lvt l=20n nfin=4",
             f"Xlast_{name} drive_{name} last_{name} 0 vdd 0 delay_cell_coarse start=1",
             f"Xck_{name} last_{name} " + " ".join(clocks) + " vdd 0 clk_gen",
             f"Xdiv_{name} ck_e_{name} ckb_e_{name} nck_{name} nib_clk_{name} vdd 0 div2 state=1",
             f".ic v(xdiv_{name}.m1)=0 v(xdiv_{name}.s1)=0",
             f".nodeset v(clock_in_{name})=0 v(drive_{name})={{vdd}}",
             f"Xodd_{name} summer summer ckb_o_{name} odd_{name}_p odd_{name}_n vdd 0 slicer start=0"]
    nodes = [f"clock_in_{name}", f"drive_{name}", f"last_{name}", f"nck_{name}", f"nib_clk_{name}",
             f"odd_{name}_p", f"odd_{name}_n"] + clocks
    if error_load:
        lines += [f"Xerr_load_{name} summer summer ckb_e_{name} 0 0 0 0 0 0 0 0 err_{name}_p err_{name}_n vbp_err vdd 0 err_slicer"]
        nodes += [f"err_{name}_p", f"err_{name}_n"]
    return lines + wires(nodes)


CLOCK_SOURCE = "pulse(0 {vdd} 10p 20p 20p 105p 250p)"


# Channel

def channel_deck(header, netlist, edge):
    """Victim step with the aggressor quiet, and aggressor step with the victim low, side by side.

    Both copies are the same circuit, so they share no node but the supply. The pads carry both
    summers of the slice, since their input pairs load DQ.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    moving = [(0.0, 0), (EDGE, 1)] if edge == "rise" else [(0.0, 1), (EDGE, 0)]
    still = [(0.0, 0)]
    lines = [f"* DQ channel step responses, {edge} edges"] + slice.includes(header, netlist)
    lines += ["Vdd vdd 0 {vdd}"]
    for copy in ("victim", "aggressor"):
        victim = moving if copy == "victim" else still
        aggressor = moving if copy == "aggressor" else still
        p = copy[0]
        bias_lines, nets = bias("_" + p)
        lines += [f"* {copy.capitalize()} edge",
                  f"Vup_{p}_dq {p}_up_dq 0 {pwl(victim)}",
                  f"Vdn_{p}_dq {p}_dn_dq 0 {pwl([(t, 1 - level) for t, level in victim])}",
                  f"Vup_{p}_agg {p}_up_agg 0 {pwl(aggressor)}",
                  f"Vdn_{p}_agg {p}_dn_agg 0 {pwl([(t, 1 - level) for t, level in aggressor])}",
                  f"Xdrv_{p}_dq {p}_up_dq {p}_dn_dq {p}_dq_far dram_driver",
                  f"Xdrv_{p}_agg {p}_up_agg {p}_dn_agg {p}_agg_far dram_driver",
                  f"Xch_{p} {p}_dq_far {p}_dq {p}_agg_far {p}_agg chan_dq",
                  f"Xpad_{p}_dq {p}_dq 0 pad_term", f"Xpad_{p}_agg {p}_agg 0 pad_term",
                  f"Vvref_{p} {p}_vref_source 0 {VREF}", f"Rvref_{p} {p}_vref_source {p}_vref 50",
                  f"Cvref_{p} {p}_vref 0 1p"] + bias_lines
        for side in ("e", "o"):
            lines.append(f"Xsum_{side}_{p} {p}_dq {p}_vref {p}_{side}_p {p}_{side}_n {nets['vbp_sum']} {nets['vbn']} "
                         f"{nets['vcm_ref']} vdd 0 summer")
        lines += wires([f"{p}_dq", f"{p}_agg", f"{p}_vref", f"{p}_e_p", f"{p}_e_n", f"{p}_o_p", f"{p}_o_n"])
    # A 1 ps ceiling keeps linear interpolation onto the 3.9 ps grid well under 0.1 mV.
    lines += [".options klu"]
    lines += ending([f"tran 0.5p {STEP_STOP + 10e-12:.4e} 0 1p", f"wrdata channel_{edge}.txt v(v_dq) v(a_dq) v(a_agg)"])
    return "\n".join(lines) + "\n"


# Summer

def summer_lines(side, dq, clock, nets, trim=None):
    """Summer with its tap and trim DACs at code zero, its slicer and, on the even side, the error slicer.

    trim names the sign and magnitude nets of the trim DAC when they are driven by the deck, whose
    parameters trim_negative and trim_magnitude then give the DAC its start state as well.
    """
    out_p, out_n = f"{side}_p", f"{side}_n"
    low8 = " ".join(["low"] * 8)
    lines = [f"Xsum_{side} {dq} vref {out_p} {out_n} {nets['vbp_sum']} {nets['vbn']} {nets['vcm_ref']} vdd 0 summer",
             f"Xtap1_{side} {out_p} {out_n} low high low low low low low low {nets['vbp_tap1']} vdd 0 tap_dac"]
    lines += [f"Xtap{tap}_{side} {out_p} {out_n} low high low low low low low low {nets['vbp_tap']} vdd 0 tap_dac_small"
              for tap in (2, 3, 4)]
    start = " negative={trim_negative} magnitude={trim_magnitude}" if trim else ""
    lines += [f"Xtrim_{side} {out_p} {out_n} {' '.join(trim) if trim else low8} {nets['vbp_trim']} vdd 0 trim_dac{start}",
              f"Xsl_{side} {out_p} {out_n} {clock} sl_{side}_p sl_{side}_n vdd 0 slicer",
              f"Xlat_{side} sl_{side}_p sl_{side}_n lat_{side}_q lat_{side}_qb vdd 0 sr_latch",
              f"Iprobe_{side}_p 0 {out_p} dc 0 ac 0.5", f"Iprobe_{side}_n 0 {out_n} dc 0 ac -0.5"]
    nodes = [out_p, out_n, f"sl_{side}_p", f"sl_{side}_n", f"lat_{side}_q", f"lat_{side}_qb"]
    if side == "e":
        lines += [f"Xerr {out_p} {out_n} {clock} {low8} er_p er_n {nets['vbp_err']} vdd 0 err_slicer",
                  "Xlat_x er_p er_n lat_x_q lat_x_qb vdd 0 sr_latch"]
        nodes += ["er_p", "er_n", "lat_x_q", "lat_x_qb"]
    return lines, nodes


def bit_level(magnitude, bit):
    """Deck expression of one magnitude bit's level, from a parameter that holds the magnitude."""
    return f"{{vdd*(floor({magnitude}/{1 << bit})-2*floor({magnitude}/{2 << bit}))}}"


def summer_deck(header, netlist):
    """Summer E with its DACs at code zero, its slicer and the error slicer held in reset.

    Summer O has the same transfer and lighter loads, so summer E stands for both. The trim code is
    driven from the deck, so that the transfer can be swept again at the codes of TRIM_CODES.
    """
    bias_lines, nets = bias()
    lines = ["* Summer gain, transfer, time constant and common mode"] + slice.includes(header, netlist, bench=False)
    lines += ["Vdd vdd 0 {vdd}", "Vlow low 0 0", "Vhigh high 0 {vdd}"] + bias_lines
    lines += ["* DQ through the termination, Vref from the bench source",
              f"Vdq dq_source 0 {VREF}", "Rdq dq_source dq {40*rscale}",
              f"Vvref vref_source 0 {VREF}", "Rvref vref_source vref 50", "Cvref vref 0 1p",
              "* Clock low, so ckb_e and ckb_o hold both slicers in reset",
              "Vclock clock_source 0 0", "Rclock clock_source clock_in 200",
              "Xclock clock_in ck_e ckb_e ck_o ckb_o vdd 0 clk_gen"]
    nodes = ["dq", "vref", "clock_in", "ck_e", "ckb_e", "ck_o", "ckb_o"]
    trim = ["trim_sign"] + [f"trim_mag_{bit}" for bit in range(7)]
    side_lines, side_nodes = summer_lines("e", "dq", "ckb_e", nets, trim)
    lines += ["* Summer E, with its trim code from static sources"] + side_lines
    lines += [".param trim_negative=0 trim_magnitude=0", "Vset_trim_sign trim_sign 0 {vdd*trim_negative}"]
    lines += [f"Vset_{net} {net} 0 {bit_level('trim_magnitude', bit)}" for bit, net in enumerate(trim[1:])]
    nodes += side_nodes
    lines += wires(nodes)
    lines += [".nodeset v(lat_e_q)=0 v(lat_e_qb)={vdd} v(lat_x_q)=0 v(lat_x_qb)={vdd}", ".options klu"]
    analyses = ["op",
                'echo "value vref $&v(vref)"',
                "let common_e = (v(e_p) + v(e_n))/2", 'echo "value cm_e $&common_e"',
                "dc vdq -0.02 0.26 0.005", "wrdata summer_transfer.txt v(e_p) v(e_n)",
                f"dc vdq {VREF - 0.004:.4f} {VREF + 0.004:.4f} 0.001",
                "wrdata summer_gain.txt v(e_p) v(e_n)",
                "ac dec 20 1e8 1e12",
                "let swing_e = mag(v(e_p) - v(e_n))", "wrdata summer_ac.txt swing_e"]
    # Sweep the transfer again at large trim codes, where its zero crossings reach the long-run levels.
    # The code is changed through the parameters, which also set the trim DAC's start state, because
    # a sweep after an alter of the sources starts from the nodesets of code zero and steps gmin.
    for index, code in enumerate(TRIM_CODES):
        analyses += [f"alterparam trim_negative = {int(code < 0)}", f"alterparam trim_magnitude = {abs(code)}", "reset"]
        analyses += [f"dc vdq {TRIM_SWEEP[0]:g} {TRIM_SWEEP[1]:g} {TRIM_SWEEP[2]:g}",
                     f"wrdata summer_trim_{index}.txt v(e_p) v(e_n)"]
    return "\n".join(lines + ending(analyses)) + "\n"


# Error slicer

def error_name(code):
    return f"minus_{-code}" if code < 0 else f"plus_{code}"


def code_bits(code, width):
    """Sign and magnitude nets of a signed code as 'high' and 'low'."""
    levels = ["high" if code < 0 else "low"]
    return levels + ["high" if (abs(code) >> bit) & 1 else "low" for bit in range(width)]


def error_deck(header, netlist):
    """Error-slicer thresholds at several codes, each bisected on its own input.

    Each error slicer is driven through the summer's output resistance and evaluates once from
    reset. Each has its own clock chain, whose ckb_e also carries slicer E, because the threshold
    moves with the clock edge.
    """
    bias_lines, nets = bias()
    lines = ["* Error-slicer threshold against its code"] + slice.includes(header, netlist, bench=False)
    lines += ["Vdd vdd 0 {vdd}", "Vhigh high 0 {vdd}", "Vlow low 0 0"] + bias_lines
    lines += [f"Vsummer summer 0 {SUMMER_CM}", f"Vclock clock_source 0 {CLOCK_SOURCE}"]
    nodes = []
    for code in ERROR_CODES:
        name = error_name(code)
        lines += clock_chain(name, error_load=False)
        lines += [f"* Code {code}",
                  f"Xeven_{name} summer summer ckb_e_{name} even_{name}_p even_{name}_n vdd 0 slicer",
                  f"Vp_{name} source_p_{name} 0 dc {SUMMER_CM}", f"Vn_{name} source_n_{name} 0 dc {SUMMER_CM}",
                  f"Rp_{name} source_p_{name} inp_{name} {SOURCE_RESISTANCE}",
                  f"Rn_{name} source_n_{name} inn_{name} {SOURCE_RESISTANCE}",
                  f"Xerr_{name} inp_{name} inn_{name} ckb_e_{name} " + " ".join(code_bits(code, 7))
                  + f" outp_{name} outn_{name} {nets['vbp_err']} vdd 0 err_slicer"
                  + f" negative={int(code < 0)} magnitude={abs(code)}",
                  f"Xlat_{name} outp_{name} outn_{name} q_{name} qb_{name} vdd 0 sr_latch",
                  f".ic v(q_{name})=0 v(qb_{name})={{vdd}}"]
        nodes += [f"inp_{name}", f"inn_{name}", f"outp_{name}", f"outn_{name}", f"q_{name}", f"qb_{name}",
                  f"even_{name}_p", f"even_{name}_n"]
    lines += wires(nodes) + [".options klu"]
    control = []
    for code in ERROR_CODES:
        name = error_name(code)
        control += [f"let low_{name} = {-ERROR_SPAN}", f"let high_{name} = {ERROR_SPAN}"]
    control += ["let step = 0", f"while step < {ERROR_STEPS}"]
    for code in ERROR_CODES:
        name = error_name(code)
        control += [f"  let middle_{name} = (low_{name} + high_{name})/2",
                    f"  let level = {SUMMER_CM} + middle_{name}/2", f"  alter vp_{name} dc = $&level",
                    f"  let level = {SUMMER_CM} - middle_{name}/2", f"  alter vn_{name} dc = $&level"]
    control += ["  tran 1p 150p 0 2p", "  let last = length(time) - 1"]
    # A decision for outp means the input lay above the threshold.
    for code in ERROR_CODES:
        name = error_name(code)
        control += [f"  if v(outp_{name})[last] > v(outn_{name})[last]",
                    f"    let high_{name} = middle_{name}", "  else", f"    let low_{name} = middle_{name}", "  end"]
    control += ["  destroy all", "  let step = step + 1", "end"]
    for code in ERROR_CODES:
        name = error_name(code)
        control += [f"let threshold = (low_{name} + high_{name})/2", f'echo "threshold {code} $&threshold"']
    return "\n".join(lines + ending(control)) + "\n"


# Slicer

def slicer_instance(name, input_expression, start_high, chain, preset=None):
    """Slicer and SR latch with the loads of latch O in the slice, fired by ckb_e of a clock chain.

    The input is a bench source behind the summer's output resistance. With preset the input holds
    that level until PRESET_END, so the latch is set by a whole evaluation before the one measured.
    """
    q, qb = ("{vdd}", "0") if start_high else ("0", "{vdd}")
    state = int(start_high)
    if preset is not None:
        input_expression = f"time < {PRESET_END:g} ? {preset:g} : {input_expression}"
    lines = [f"* Slicer {name}",
             f"Bin_{name}_p source_{name}_p 0 V = {SUMMER_CM} + ({input_expression})/2",
             f"Bin_{name}_n source_{name}_n 0 V = {SUMMER_CM} - ({input_expression})/2",
             f"Rin_{name}_p source_{name}_p inp_{name} {SOURCE_RESISTANCE}",
             f"Rin_{name}_n source_{name}_n inn_{name} {SOURCE_RESISTANCE}",
             f"Cin_{name}_p inp_{name} 0 {SOURCE_CAPACITANCE}", f"Cin_{name}_n inn_{name} 0 {SOURCE_CAPACITANCE}",
             f"Xsl_{name} inp_{name} inn_{name} ckb_e_{chain} out_{name}_p out_{name}_n vdd 0 slicer",
             f"Xlat_{name} out_{name}_p out_{name}_n q_{name} qb_{name} vdd 0 sr_latch state={state}",
             f"Xtap_{name} summer summer q_{name} qb_{name} 0 high high high high high vbp_tap1 vdd 0 tap_dac magnitude=31",
             f"Xhistory_{name} q_{name} ck_o_{chain} history_{name} history_{name}_b vdd 0 dff clock=1 data={state}",
             f"Xnibble_{name} q_{name} ck_e_{chain} nibble_{name} nibble_{name}_b vdd 0 dff data={state} state=1",
             f".ic v(q_{name})={q} v(qb_{name})={qb}",
             # ck_o is high at time zero, so the history flop is set in its master and the nibble flop in its slave
             f".ic v(xhistory_{name}.m1)=0 v(xnibble_{name}.s1)=0"]
    nodes = [f"inp_{name}", f"inn_{name}", f"out_{name}_p", f"out_{name}_n", f"q_{name}", f"qb_{name}", f"history_{name}", f"nibble_{name}"]
    return lines + wires(nodes)


def slicer_common(title, header, netlist):
    bias_lines, _ = bias()
    lines = [title] + slice.includes(header, netlist, bench=False) + bench_inverter()
    lines += ["Vdd vdd 0 {vdd}", "Vhigh high 0 {vdd}", "Vlow low 0 0"] + bias_lines
    lines += ["* Tap DAC outputs held at the summer's common mode", f"Vsummer summer 0 {SUMMER_CM}",
              f"Vclock clock_source 0 {CLOCK_SOURCE}", ".options klu"]
    return lines


def sensitivity_name(sign):
    return "plus" if sign > 0 else "minus"


def slicer_deck(header, netlist):
    """Sensitivity and aperture searches on the second evaluation of each run.

    The first evaluation, from the operating point, sets each latch against the input that follows,
    because a first decision from the operating point showed a pull of several millivolts toward the
    held state that a slicer in steady operation does not have. Sensitivity: a step passes when the
    latch output is past vdd/2 the right way DECISION_LIMIT after the clock edge. Aperture: a step of
    APERTURE_STEP from -share*step, moved in time until the two decisions balance.
    """
    lines = slicer_common("* Slicer sensitivity and aperture", header, netlist)
    lines += clock_chain("sensitivity", error_load=False) + clock_chain("aperture", error_load=False)
    control = []
    for sign in (1, -1):
        name = sensitivity_name(sign)
        lines += [f"Vamplitude_{name} amplitude_{name} 0 dc 0"]
        lines += slicer_instance(name, f"{sign}*v(amplitude_{name})", start_high=sign < 0, chain="sensitivity",
                                 preset=-sign * DELAY_INPUT)
        control += [f"let low_{name} = 0", f"let high_{name} = {SENSITIVITY_SPAN}"]
    for share in APERTURE_SHARES:
        name = share_name(share)
        # The step time is carried as a voltage, 1 V a nanosecond, so that alter can move it.
        lines += [f"Vat_{name} at_{name} 0 dc 0"]
        ramp = f"min(max((time - v(at_{name})*1e-9)/2e-12, 0), 1)"
        lines += slicer_instance(name, f"{APERTURE_STEP}*({ramp} - {share})", start_high=False, chain="aperture",
                                 preset=-DELAY_INPUT)
        control += [f"let low_{name} = {APERTURE_FROM}", f"let high_{name} = {APERTURE_TO}"]
    control += ["let edge = -1", "let step = 0", f"while step < {max(SENSITIVITY_STEPS, APERTURE_STEPS)}"]
    for sign in (1, -1):
        name = sensitivity_name(sign)
        control += [f"  let middle_{name} = (low_{name} + high_{name})/2",
                    f"  alter vamplitude_{name} dc = $&middle_{name}"]
    for share in APERTURE_SHARES:
        name = share_name(share)
        control += [f"  let middle_{name} = (low_{name} + high_{name})/2",
                    f"  let level = middle_{name}*1e9", f"  alter vat_{name} dc = $&level"]
    control += [f"  tran 1p {SLICER_STOP:g} 0 2p", "  let half = v(vdd)[0]/2", "  let last = length(time) - 1"]
    for sign in (1, -1):
        name = sensitivity_name(sign)
        control += [f"  if step < {SENSITIVITY_STEPS}",
                    "    let fire = -1",
                    "    meas tran fire when v(ckb_e_sensitivity)=$&half fall=2 > /dev/null",
                    f"    let late = fire + {DECISION_LIMIT:g}",
                    "    let level = -1",
                    f"    meas tran level find v(q_{name}) at=$&late > /dev/null",
                    # A bare > in let is taken as output redirection, so the comparison is spelled out.
                    f"    let passed = {'level gt half' if sign > 0 else 'level lt half'}",
                    "    if fire < 0 or level < 0",
                    "      let passed = 0", f'      echo "slicer: no clock edge or latch level for {name}"', "    end",
                    "    if passed", f"      let high_{name} = middle_{name}",
                    "    else", f"      let low_{name} = middle_{name}", "    end",
                    "  end"]
    for share in APERTURE_SHARES:
        name = share_name(share)
        # A rising step early enough outweighs the level before it, and the latch sets.
        control += [f"  if step < {APERTURE_STEPS}",
                    f"    if v(q_{name})[last] > half", f"      let low_{name} = middle_{name}",
                    "    else", f"      let high_{name} = middle_{name}", "    end",
                    "  end"]
    control += ["  let fired = -1",
                "  meas tran fired when v(ckb_e_aperture)=$&half fall=2 > /dev/null",
                "  let edge = fired",
                "  destroy all", "  let step = step + 1", "end"]
    for sign in (1, -1):
        name = sensitivity_name(sign)
        control += [f"let found = (low_{name} + high_{name})/2", f'echo "sensitivity {name} $&found"']
    for share in APERTURE_SHARES:
        name = share_name(share)
        control += [f"let found = (low_{name} + high_{name})/2", f'echo "balance {share} $&found"']
    control += ['echo "clock_edge $&edge"']
    return "\n".join(lines + ending(control)) + "\n"


def share_name(share):
    return f"share_{round(share * 100)}"


def timing_deck(header, netlist):
    """Slicer delay to the SR latch output in both directions, and flop clock to q and qb."""
    lines = slicer_common("* Slicer and flop timing", header, netlist) + clock_chain("timing")
    # The input turns between evaluations, so the latch sets, resets and sets again. The first
    # evaluation starts from the operating point and is not measured.
    lines += [f"Vturn turn 0 pwl(0 {DELAY_INPUT} 200p {DELAY_INPUT} 210p {-DELAY_INPUT} 450p {-DELAY_INPUT} 460p {DELAY_INPUT})"]
    lines += slicer_instance("delay", "v(turn)", start_high=False, chain="timing")
    # d changes in the middle of the low phase of ck_o, so q rises at its second edge and falls at its third.
    lines += ["* Flop under test, on ck_o and loaded like fe1 in the slice",
              "Vdata data_source 0 pwl(0 0 300p 0 320p {vdd} 550p {vdd} 570p 0)",
              "Xdata_a data_source data_a vdd 0 bench_inv pfin=3 nfin=2",
              "Xdata_b data_a d vdd 0 bench_inv pfin=3 nfin=2",
              "Xflop d ck_o_timing q qb vdd 0 dff clock=1",
              "Xflop_tap summer summer q qb 0 high high high high high vbp_tap vdd 0 tap_dac_small magnitude=31",
              "Xnext_1 q ck_o_timing next_1 next_1b vdd 0 dff clock=1",
              "Xnext_2 q ck_e_timing next_2 next_2b vdd 0 dff state=1",
              "Xnext_3 q nck_timing next_3 next_3b vdd 0 dff clock=1",
              ".nodeset v(data_a)={vdd} v(d)=0",
              ".ic v(q)=0 v(qb)={vdd} v(xflop.s1)={vdd} v(xflop.s2)=0",
              ".ic v(xnext_1.m1)=0 v(xnext_2.s1)=0 v(xnext_3.m1)=0"]
    lines += wires(["data_a", "d", "q", "qb", "next_1", "next_1b", "next_2", "next_2b", "next_3", "next_3b"])
    control = ["tran 0.5p 800p 0 1p", "let half = v(vdd)[0]/2"]
    names = {"slicer_fire_2": "v(ckb_e_timing)=$&half fall=2", "slicer_fire_3": "v(ckb_e_timing)=$&half fall=3",
             "latch_fall": "v(q_delay)=$&half fall=1", "latch_rise": "v(q_delay)=$&half rise=2",
             "flop_clock_2": "v(ck_o_timing)=$&half rise=2", "flop_clock_3": "v(ck_o_timing)=$&half rise=3",
             "q_rise": "v(q)=$&half rise=1", "q_fall": "v(q)=$&half fall=1",
             "qb_fall": "v(qb)=$&half fall=1", "qb_rise": "v(qb)=$&half rise=1"}
    for name, condition in names.items():
        control += [f"let {name} = -1", f"meas tran {name} when {condition} > /dev/null", f'echo "edge {name} $&{name}"']
    return "\n".join(lines + ending(control)) + "\n"


# Strobe

def strobe_controls(leg, stop):
    """Driver controls of one strobe leg at 4 GHz.

    Both legs start half on, at the mean level of the toggling pad, and the first high phase is
    half as long, so the pads carry no step that the channel's tail would drag into the measured cycles.
    DQS_t starts its rising edges at RX_FIRST_RISE + k * STROBE_PERIOD.
    """
    if leg not in ("t", "c"):
        raise ValueError(f"leg must be 't' or 'c', got {leg!r}")
    up = [(0.0, 0.5), (200e-12, 0.5), (212.5e-12, 1.0)]
    time, level = RX_FIRST_RISE - UI, 1.0
    while time < stop:
        up += [(time, level), (time + EDGE, 1 - level)]
        time, level = time + UI, 1 - level
    down = [(time, 1 - level) for time, level in up]
    return (up, down) if leg == "t" else (down, up)


def code_schedule(changes, width=5):
    """Sign and magnitude levels of a code that changes at given times, as PWL point lists of 0 and 1."""
    nets = [[] for _ in range(width + 1)]
    previous = None
    for time, code in changes:
        levels = [int(code < 0)] + [(abs(code) >> bit) & 1 for bit in range(width)]
        for net, level in zip(nets, levels):
            if previous is None:
                net.append((0.0, level))
            elif net[-1][1] != level:
                net += [(time, net[-1][1]), (time + 10e-12, level)]
        previous = code
    return nets


def rx_stop(trim_steps):
    return RX_SETTLE + RX_HOLD * len(trim_steps)


def rx_deck(header, netlist, offset=0.0, trim_steps=()):
    """Strobe through the channels into the receiver, the gate held open and the first delay cell.

    The trim code is zero up to RX_SETTLE and then takes each code of trim_steps for RX_HOLD.
    offset is the threshold offset (delvtrand) of the receiver's DQS_t input device.
    """
    stop = rx_stop(trim_steps)
    changes = [(0.0, 0)] + [(RX_SETTLE + RX_HOLD * index, code) for index, code in enumerate(trim_steps)]
    trims = code_schedule(changes)
    bias_lines, nets = bias()
    lines = [f"* DQS receiver, offset {offset * 1e3:g} mV, trim " + " ".join(str(code) for _, code in changes)]
    lines += slice.includes(header, netlist) + ["Vdd vdd 0 {vdd}"] + bias_lines
    for leg in ("t", "c"):
        up, down = strobe_controls(leg, stop)
        lines += [f"Vup_{leg} up_{leg} 0 {pwl(up)}", f"Vdn_{leg} dn_{leg} 0 {pwl(down)}",
                  f"Xdrv_{leg} up_{leg} dn_{leg} dqs_{leg}_far dram_driver",
                  f"Xch_{leg} dqs_{leg}_far dqs_{leg} chan_single", f"Xpad_{leg} dqs_{leg} 0 pad_term"]
    names = ["rx_sign"] + [f"rx_mag_{bit}" for bit in range(5)]
    for name, points in zip(names, trims):
        lines.append(f"V{name} {name} 0 " + pwl([(time, "{vdd}" if level else 0) for time, level in points]))
    lines += [f"Xrx dqs_t dqs_c rx_out {' '.join(names)} {nets['vbp_rx']} vdd 0 dqs_rx start=0.5 state=1",
              "Ven gate_source 0 {vdd}", "Ren gate_source gate_en 200",
              "Xgate rx_out gate_en gated vdd 0 dqs_gate start=1 enable=1",
              "Xcell gated cell_out 0 0 0 0 0 vdd 0 delay_cell start=1",
              ".ic v(xrx.ya)=0 v(xrx.yb)={vdd}"]
    lines += wires(["dqs_t", "dqs_c", "rx_out", "gate_en", "gated", "cell_out"])
    analyses = [f"alter @n.xrx.npair_p[delvtrand] = {offset:g}" if offset else "",
                f"tran 0.5p {stop:.4e} 0 1p", "wrdata rx.txt v(dqs_t) v(dqs_c) v(gated)"]
    lines += [".options klu"]
    return "\n".join(lines + ending([line for line in analyses if line])) + "\n"


def clock_loads():
    """The cells that the slice hangs on its four clocks, with their summer inputs deciding."""
    lines = ["* Summer outputs at a 20 mV decision through the summers' output resistance",
             "Vsum_p sum_source_p 0 0.21", "Vsum_n sum_source_n 0 0.19",
             "Rsum_e_p sum_source_p sum_e_p {1.6k*rscale}", "Rsum_e_n sum_source_n sum_e_n {1.6k*rscale}",
             "Rsum_o_p sum_source_n sum_o_p {1.6k*rscale}", "Rsum_o_n sum_source_p sum_o_n {1.6k*rscale}",
             "Xsl_e sum_e_p sum_e_n ckb_e sl_e_p sl_e_n vdd 0 slicer",
             "Xlat_e sl_e_p sl_e_n lat_e_q lat_e_qb vdd 0 sr_latch state=1",
             "Xsl_o sum_o_p sum_o_n ckb_o sl_o_p sl_o_n vdd 0 slicer start=0",
             "Xlat_o sl_o_p sl_o_n lat_o_q lat_o_qb vdd 0 sr_latch",
             "Xerr sum_e_p sum_e_n ckb_e 0 0 0 0 0 0 0 0 er_p er_n vbp_err vdd 0 err_slicer",
             "Xlat_x er_p er_n lat_x_q lat_x_qb vdd 0 sr_latch state=1",
             "Xfe1 lat_e_q ck_o fe1_q fe1_qb vdd 0 dff clock=1 data=1", "Xfe2 fe1_q ck_o fe2_q fe2_qb vdd 0 dff clock=1",
             "Xfe3 fe1_q ck_e fe3_q fe3_qb vdd 0 dff state=1", "Xfo1 lat_o_q ck_e fo1_q fo1_qb vdd 0 dff state=1",
             "Xfo2 fo1_q ck_e fo2_q fo2_qb vdd 0 dff data=1 state=1", "Xfo3 fo1_q ck_o fo3_q fo3_qb vdd 0 dff clock=1 data=1",
             "Xfx1 lat_x_q ck_o fx1_q fx1_qb vdd 0 dff clock=1 data=1", "Xfx2 fx1_q ck_o fx2_q fx2_qb vdd 0 dff clock=1",
             "Xdiv ck_e ckb_e nck nib_clk vdd 0 div2 state=1",
             "Xnib0 fe2_q nck nibble_0 nib0_b vdd 0 dff clock=1", "Xnib1 fo3_q nck nibble_1 nib1_b vdd 0 dff clock=1",
             "Xnib2 fe1_q nck nibble_2 nib2_b vdd 0 dff clock=1", "Xnib3 lat_o_q nck nibble_3 nib3_b vdd 0 dff clock=1",
             "Xnibx0 fx2_q nck err_0 nibx0_b vdd 0 dff clock=1", "Xnibx1 fx1_q nck err_1 nibx1_b vdd 0 dff clock=1",
             "* Start every latch, flop and the divider in a defined state",
             "* At time zero ck_e is low and ck_o high, and slicer O evaluates a zero. A flop whose clock is",
             "* high is set in its master, one whose clock is low in its slave.",
             ".ic v(lat_e_q)={vdd} v(lat_e_qb)=0 v(lat_o_q)=0 v(lat_o_qb)={vdd} v(lat_x_q)={vdd} v(lat_x_qb)=0"]
    masters = ["fe1", "fe2", "fo3", "fx1", "fx2", "div", "nib0", "nib1", "nib2", "nib3", "nibx0", "nibx1"]
    slaves = ["fe3", "fo1", "fo2", "div"]
    lines += [".ic " + " ".join(f"v(x{flop}.m1)=0" for flop in masters),
              ".ic " + " ".join(f"v(x{flop}.s1)=0" for flop in slaves)]
    nodes = ["sum_e_p", "sum_e_n", "sum_o_p", "sum_o_n", "sl_e_p", "sl_e_n", "sl_o_p", "sl_o_n", "er_p", "er_n",
             "lat_e_q", "lat_e_qb", "lat_o_q", "lat_o_qb", "lat_x_q", "lat_x_qb", "nck", "nib_clk"]
    nodes += [f"{flop}_{end}" for flop in ["fe1", "fe2", "fe3", "fo1", "fo2", "fo3", "fx1", "fx2"] for end in ("q", "qb")]
    nodes += ["nibble_0", "nibble_1", "nibble_2", "nibble_3", "err_0", "err_1"]
    nodes += [f"{flop}_b" for flop in ["nib0", "nib1", "nib2", "nib3", "nibx0", "nibx1"]]
    return lines + wires(nodes)


def clock_deck(header, netlist):
    """Gate output to the slicer clocks through the delay line and deskew at code 0, on the slice's loads.

    The gate is driven by an inverter the size of the receiver's output stage, and its output rises
    first, so the k-th rise of gated fires the k-th fall of ckb_e and the k-th fall fires ckb_o.
    """
    bias_lines, _ = bias()
    lines = ["* Strobe insertion from the gate to the slicer clocks"] + slice.includes(header, netlist, bench=False)
    lines += ["Vdd vdd 0 {vdd}"] + bias_lines
    lines += [f"Vclock clock_source 0 pulse({{vdd}} 0 100p 20p 20p 105p {STROBE_PERIOD:g})",
              "Rclock clock_source clock_in 200",
              "Ndrive_p rx_out clock_in vdd vdd pmos_lvt l=20n nfin=4",
              "Ndrive_n rx_out clock_in 0 0 nmos_lvt l=20n nfin=4",
              "Ven gate_source 0 {vdd}", "Ren gate_source gate_en 200",
              "Xgate rx_out gate_en gated vdd 0 dqs_gate enable=1",
              ".nodeset v(clock_in)={vdd} v(rx_out)=0",
              "Xdly gated dly_out 0 0 0 0 0 0 0 vdd 0 dqs_delay",
              "Xdsk dly_out dsk_out 0 0 0 0 0 0 vdd 0 dq_deskew",
              "Xck dsk_out ck_e ckb_e ck_o ckb_o vdd 0 clk_gen"]
    lines += clock_loads()
    lines += wires(["clock_in", "rx_out", "gate_en", "gated", "dly_out", "dsk_out", "ck_e", "ckb_e", "ck_o", "ckb_o"])
    lines += [".options klu"]
    # A 2 ps ceiling moved the delays of the line by under 0.4 ps against 1 ps.
    analyses = [f"tran 1p {CLOCK_STOP:.4e} 0 2p", "wrdata clock.txt v(gated) v(ckb_e) v(ckb_o)"]
    return "\n".join(lines + ending(analyses)) + "\n"


def cell_levels(windows, bit):
    """PWL points of one code net over the windows; each change falls CELL_CHANGE into the window before."""
    points = [(0.0, "{vdd}" if bit(windows[0]) else 0)]
    for index in range(1, len(windows)):
        before, after = bit(windows[index - 1]), bit(windows[index])
        if before != after:
            time = CELL_START + (index - 1) * CELL_WINDOW + CELL_CHANGE
            points += [(time, "{vdd}" if before else 0), (time + 10e-12, "{vdd}" if after else 0)]
    return pwl(points)


def cells_stop():
    return CELL_START + len(CELL_WINDOWS) * CELL_WINDOW


def cells_deck(header, netlist):
    """One pair of binary delay cells and one pair of coarse cells, their codes changed window by window.

    Each window sends one strobe pulse. The pairs sit in the chain as in the line, behind a coarse
    cell at code 0 and ahead of another.
    """
    lines = ["* Delay cell pairs against their codes"] + slice.includes(header, netlist, bench=False)
    lines += ["Vdd vdd 0 {vdd}",
              f"Vclock clock_source 0 pulse(0 {{vdd}} {CELL_START:g} 20p 20p 105p {CELL_WINDOW:g})",
              "Rclock clock_source clock_in 200",
              "Ndrive_p drive clock_in vdd vdd pmos_lvt l=20n nfin=4",
              "Ndrive_n drive clock_in 0 0 nmos_lvt l=20n nfin=4",
              "Xahead drive fine_in 0 vdd 0 delay_cell_coarse start=1",
              ".nodeset v(clock_in)=0 v(drive)={vdd}"]
    for bit in range(5):
        lines.append(f"Vfine{bit} fine_{bit} 0 " + cell_levels(CELL_WINDOWS, lambda window, bit=bit: (window[0] >> bit) & 1))
    lines.append("Vcoarse coarse 0 " + cell_levels(CELL_WINDOWS, lambda window: window[1]))
    fine = " ".join(f"fine_{bit}" for bit in range(5))
    first_fine, first_coarse = CELL_WINDOWS[0]
    lines += [f"Xfine_a fine_in fine_mid {fine} vdd 0 delay_cell code={first_fine}",
              f"Xfine_b fine_mid fine_out {fine} vdd 0 delay_cell start=1 code={first_fine}",
              f"Xcoarse_a fine_out coarse_mid coarse vdd 0 delay_cell_coarse code={first_coarse}",
              f"Xcoarse_b coarse_mid coarse_out coarse vdd 0 delay_cell_coarse start=1 code={first_coarse}",
              "Xbehind coarse_out behind_out 0 vdd 0 delay_cell_coarse"]
    lines += wires(["clock_in", "drive", "fine_in", "fine_mid", "fine_out", "coarse_mid", "coarse_out", "behind_out"])
    lines += [".options klu"]
    # Against the delay line bench at every code, a 2 ps ceiling read every bit about 0.6 % short and
    # a 1 ps ceiling 0.3 %, which left the tables 1.1 and 0.6 ps off at full code.
    analyses = [f"tran 0.5p {cells_stop():.4e} 0 0.5p", "wrdata cells.txt v(fine_in) v(fine_out) v(coarse_out)"]
    return "\n".join(lines + ending(analyses)) + "\n"


def window_starts():
    return CELL_START + CELL_WINDOW * np.arange(len(CELL_WINDOWS))


# Delay table check

TABLE_BENCHES = {"dqs_delay_table": "benches/dqsdelay.sp", "deskew_table": "benches/deskew.sp"}
# Every carry of the binary pair, each coarse step with the pair empty and full, and codes near the
# top with their lowest bits clear, where a run at every code found the largest errors
TABLE_CODES = {"dqs_delay_table": (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 63, 64, 95, 96, 120, 124, 127),
               "deskew_table": (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 56, 60, 63)}
# Periods without pulses after each group of codes that share their coarse bits, as in the benches
TABLE_GAP = 4
TABLE_KEY = "table:"


def table_schedule(codes, count):
    """Codes in rising order, the period slot of each and the slot at which its coarse group ends.

    Codes that share bits 5 and up take one slot each in a row, and the gap after each group lets
    the block drain before the coarse bits change.
    """
    codes = sorted({int(code) for code in codes})
    if not codes or codes[0] != 0:
        raise ValueError("the table check needs code 0, which every delay is taken against")
    if codes[-1] >= count:
        raise ValueError(f"code {codes[-1]} lies beyond the {count} codes of the bench")
    slots, ends = [], []
    slot = 0
    for group in sorted({code >> 5 for code in codes}):
        members = [code for code in codes if code >> 5 == group]
        slots += [slot + index for index in range(len(members))]
        slot += len(members) + TABLE_GAP
        ends += [slot] * len(members)
    return codes, slots, ends


def one_match(pattern, text, bench, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ValueError(f"{bench} has {len(found)} {what}, not one")
    return found[0]


def table_bench(bench):
    """Title, circuit and control block of a table bench, and what its control block measures."""
    text = (slice.ROOT / bench).read_text()
    circuit, marker, rest = text.partition("\n.control\n")
    control, ending_marker, _ = rest.partition("\n.endc\n")
    if not marker or not ending_marker:
        raise ValueError(f"{bench} has no control block")
    title, _, circuit = circuit.partition("\n")
    count = int(one_match(r"^let codes = (\d+)$", control, bench, "code counts"))
    if count < 2 or count & (count - 1):
        raise ValueError(f"{bench} runs {count} codes, not a power of two")
    measures = re.findall(r"^ *(meas tran (\w+) .* > /dev/null)$", control, re.M)
    names = [name for _, name in measures]
    drains = [name for name in names if name.endswith("_clear") and name != "pair_clear"]
    if sorted(names) != sorted(["one", "two", "pair_clear"] + drains) or len(drains) != 1:
        raise ValueError(f"{bench} measures {', '.join(names)}, not one, two, pair_clear and one drain")
    return {"title": title, "circuit": circuit, "count": count,
            "pulses": int(one_match(r"^ *let pulse = (\d*)\*?code \+ 1$", control, bench, "pulse counts") or 1),
            "save": one_match(r"^(save .*)$", control, bench, "save lines"),
            "tran": one_match(r"^(tran \S+ \$&stop 0 \S+)$", control, bench, "transients"),
            "output": one_match(r"^let above = v\((\S+)\) gt half$", control, bench, "edge counts"),
            "measures": [line for line, _ in measures], "drain": drains[0]}


def slot_time(slot, offset):
    return f"{{{slot}*period{offset:+d}p}}"


def wrapped(name, nodes, points):
    """A PWL source with a few points a line."""
    chunks = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    lines = [f"{name} {nodes} pwl({chunks[0]}"] + [f"+ {chunk}" for chunk in chunks[1:]]
    return lines[:-1] + [lines[-1] + ")"]


def table_sources(codes, slots, ends, bits):
    """Code nets that take each code at the start of its slot with 20 ps edges, and the gap of the train."""
    lines = ["* Code schedule, one slot a code"]
    for bit in range(bits):
        levels = [(code >> bit) & 1 for code in codes]
        points = [f"0 {'{vdd}' if levels[0] else 0}"]
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                before, after = ("{vdd}", "0") if levels[index - 1] else ("0", "{vdd}")
                points += [f"{slot_time(slots[index], -10)} {before}", f"{slot_time(slots[index], 10)} {after}"]
        lines += wrapped(f"Vc{bit}", f"code_{bit} 0", points)
    # Without pulses from 10 ps after the last slot of a group to 10 ps before the first of the next
    points = ["0 1"]
    for end in sorted(set(ends)):
        start = end - TABLE_GAP
        points += [f"{slot_time(start, 10)} 1", f"{slot_time(start, 11)} 0",
                   f"{slot_time(end, -11)} 0", f"{slot_time(end, -10)} 1"]
    return lines, wrapped("Vgap", "gap 0", points)


def table_deck(header, netlist, bench, codes):
    """A table bench of the project run at the given codes only, one pulse slot a code.

    The circuit, the strobe train, the transient and the measures are the bench's own. Only the
    code counter, the gaps of the train and the length of the run follow the codes.
    """
    parts = table_bench(bench)
    codes, slots, ends = table_schedule(codes, parts["count"])
    counter, gap = table_sources(codes, slots, ends, parts["count"].bit_length() - 1)
    paragraphs = parts["circuit"].replace(".include spice/", f".include {slice.ROOT}/spice/").split("\n\n")
    counters = [index for index, paragraph in enumerate(paragraphs) if re.search(r"(?m)^Vc0 ", paragraph)]
    gaps = [index for index, paragraph in enumerate(paragraphs) if re.search(r"(?m)^Vgap ", paragraph)]
    if len(counters) != 1 or len(gaps) != 1 or counters == gaps:
        raise ValueError(f"{bench} no longer has one paragraph with the code counter and another with Vgap")
    paragraphs[counters[0]] = "\n".join(counter)
    paragraphs[gaps[0]] = "\n".join(sum((gap if line.startswith("Vgap ") else [line]
                                         for line in paragraphs[gaps[0]].splitlines()), []))

    drain = parts["drain"]
    control = [".control", parts["save"], f"let stop = {ends[-1]}*period", parts["tran"],
               "let finish = time[length(time) - 1]", "let half = high/2",
               "compose table_codes values " + " ".join(map(str, codes)),
               "compose table_slots values " + " ".join(map(str, slots)),
               "compose table_ends values " + " ".join(map(str, ends)),
               "let count = length(table_codes)", "let index = 0",
               "if finish < stop*0.9999", f'  echo "{TABLE_KEY} transient stopped at $&finish s"', "  let index = count",
               "end",
               "while index < count",
               "  let code = table_codes[index]", f"  let pulse = {parts['pulses']}*index + 1",
               "  let next = (table_slots[index] + 1)*period", "  let drained = table_ends[index]*period",
               "  let one = -1", "  let two = -1", "  let pair_clear = -1", f"  let {drain} = -1"]
    control += [f"  {line}" for line in parts["measures"]]
    # Each pulse must have left the first pair before the next code, and the block before the next group.
    control += [f"  if one > 0 and two > 0 and pair_clear > 0 and pair_clear < next - 10e-12 and {drain} > 0 "
                f"and {drain} < drained",
                "    let shown = one*1e12", "    let shown_fall = two*1e12",
                f'    echo "{TABLE_KEY} code $&code delay $&shown ps rising, $&shown_fall ps falling"',
                "  else", f'    echo "{TABLE_KEY} code $&code failed"', "  end",
                "  let index = index + 1",
                "end",
                f"let above = v({parts['output']}) gt half", "let points = length(above)",
                "let falls = mean((above[0,points - 2] - above[1,points - 1]) gt 0.5)*(points - 1)",
                f'echo "{TABLE_KEY} falling edges $&falls"', f"echo {slice.DONE}", ".endc", ".end"]
    title = f"* Delay table check on {bench}, {len(codes)} codes"
    body = "\n\n".join(paragraphs).rstrip("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", body, ""] + control) + "\n"
