# Tap and trim DAC weights

from readpath import slice


def dac_deck(header, netlist, vdd, standin=False):
    lines = ["* DAC weights at the summer output"] + slice.includes(header, netlist, bench=False, standin=standin)
    lines += ["Vdd vdd 0 {vdd}", "Iref iref 0 20u", "Vdq dq 0 0.114", "Vref vref 0 0.114",
              "Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd 0 bias",
              "Xsum dq vref outp outn vbp_sum vbn vcm_ref vdd 0 summer",
              "Vd1 d1 0 0", "Vd1b d1b 0 {vdd}", "Vd2 d2 0 0", "Vd2b d2b 0 {vdd}", "Vts ts 0 0",
              "Vm1 m1 0 0", "Vm2 m2 0 0", "Vmt mt 0 0",
              "Xtap1 outp outn d1 d1b 0 m1 m1 m1 m1 m1 vbp_tap1 vdd 0 tap_dac",
              "Xtap2 outp outn d2 d2b 0 m2 m2 m2 m2 m2 vbp_tap vdd 0 tap_dac_small",
              "Xtrim outp outn ts mt mt mt mt mt mt mt vbp_trim vdd 0 trim_dac",
              ".control"]
    high, low = f"dc = {vdd:g}", "dc = 0"
    # Step each DAC at full code across zero while the other two sit at code zero, so the summer stays
    # out of compression and every weight is the slope through the eye's centre.
    steps = [("tap1_low", [f"alter vm1 {high}"]),
             ("tap1_high", [f"alter vd1 {high}", f"alter vd1b {low}"]),
             ("tap_low", [f"alter vd1 {low}", f"alter vd1b {high}", f"alter vm1 {low}", f"alter vm2 {high}"]),
             ("tap_high", [f"alter vd2 {high}", f"alter vd2b {low}"]),
             ("trim_low", [f"alter vd2 {low}", f"alter vd2b {high}", f"alter vm2 {low}", f"alter vmt {high}"]),
             ("trim_high", [f"alter vts {high}"])]
    for name, changes in steps:
        lines += changes + ["op", "let swing = v(outp) - v(outn)", f'echo "dac {name} $&swing"']
    lines += [f"echo {slice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DAC_STATES = ("tap1_low", "tap1_high", "tap_low", "tap_high", "trim_low", "trim_high")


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
