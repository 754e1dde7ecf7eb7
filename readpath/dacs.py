# Tap and trim DAC weights

from readpath import slice


# Deck parameters and the states of the operating points, in run order. Each DAC is stepped at full
# code across zero while the other two sit at code zero, so the summer stays out of compression and
# every weight is the slope through the eye's centre.
DAC_PARAMETERS = ("tap1_full", "tap1_decision", "tap_full", "tap_decision", "trim_full", "trim_negative")
DAC_SETTINGS = {"tap1_low": {"tap1_full": 1}, "tap1_high": {"tap1_full": 1, "tap1_decision": 1},
                "tap_low": {"tap_full": 1}, "tap_high": {"tap_full": 1, "tap_decision": 1},
                "trim_low": {"trim_full": 1}, "trim_high": {"trim_full": 1, "trim_negative": 1}}
DAC_STATES = tuple(DAC_SETTINGS)


def dac_parameters(state):
    return {name: DAC_SETTINGS[state].get(name, 0) for name in DAC_PARAMETERS}


def dac_deck(header, netlist, standin=False):
    first = dac_parameters(DAC_STATES[0])
    lines = ["* DAC weights at the summer output"] + slice.includes(header, netlist, bench=False, standin=standin)
    lines += [".param " + " ".join(f"{name}={value}" for name, value in first.items())]
    lines += ["Vdd vdd 0 {vdd}", "Iref iref 0 20u", "Vdq dq 0 0.114", "Vref vref 0 0.114",
              "Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd 0 bias",
              "Xsum dq vref outp outn vbp_sum vbn vcm_ref vdd 0 summer",
              "Vd1 d1 0 {vdd*tap1_decision}", "Vd1b d1b 0 {vdd*(1-tap1_decision)}",
              "Vd2 d2 0 {vdd*tap_decision}", "Vd2b d2b 0 {vdd*(1-tap_decision)}", "Vts ts 0 {vdd*trim_negative}",
              "Vm1 m1 0 {vdd*tap1_full}", "Vm2 m2 0 {vdd*tap_full}", "Vmt mt 0 {vdd*trim_full}",
              "Xtap1 outp outn d1 d1b 0 m1 m1 m1 m1 m1 vbp_tap1 vdd 0 tap_dac magnitude={31*tap1_full}",
              "Xtap2 outp outn d2 d2b 0 m2 m2 m2 m2 m2 vbp_tap vdd 0 tap_dac_small magnitude={31*tap_full}",
              "Xtrim outp outn ts mt mt mt mt mt mt mt vbp_trim vdd 0 trim_dac negative={trim_negative} "
              "magnitude={127*trim_full}",
              "* Settle every operating point within a microvolt. At the default reltol the first state stopped",
              "* 41 uV short at tt, which moved tap one's weight in its fifth digit.",
              ".options reltol=1e-5", ".control"]
    # Change the states through the parameters, which also set the cells' start levels. An operating
    # point after an alter of the sources starts from the nodesets of the first state and steps gmin.
    for index, name in enumerate(DAC_STATES):
        if index:
            lines += [f"alterparam {key} = {value}" for key, value in dac_parameters(name).items()] + ["reset"]
        lines += ["op", "let swing = v(outp) - v(outn)", f'echo "dac {name} $&swing"']
    lines += [f"echo {slice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_weights(text):
    """Summer output step per LSB of tap one, of the other taps and of the trim DAC.

    Each DAC is stepped at full code from one sign of its output to the other, so a weight is half
    the step over the full magnitude.
    """
    values = {}
    for name in DAC_STATES:
        found = [line.split()[2] for line in text.splitlines() if line.startswith(f"dac {name} ")]
        if len(found) != 1:
            raise RuntimeError(f"DAC run printed {len(found)} values of {name}")
        values[name] = float(found[0])
    # A positive weight with a previous one steers to outn, so d rising from 0 to 1 lowers the output,
    # and the trim's sign bit does the same.
    tap1 = -(values["tap1_high"] - values["tap1_low"]) / 2 / 31
    tap = -(values["tap_high"] - values["tap_low"]) / 2 / 31
    trim = -(values["trim_high"] - values["trim_low"]) / 2 / 127
    if min(tap1, tap, trim) <= 0:
        raise RuntimeError(f"DAC weights have the wrong sign: tap1 {tap1:g}, taps {tap:g}, trim {trim:g} V/LSB")
    return {"tap1": tap1, "tap": tap, "trim": trim}
