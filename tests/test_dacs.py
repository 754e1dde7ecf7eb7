# Start states of the generated DAC decks

import math
import re
from pathlib import Path

from readpath import dacs, param_decks as decks

VDD = 0.7


def value(text, parameters):
    """A number or a braced deck expression, with the deck's parameters and vdd."""
    names = dict(parameters, vdd=VDD, floor=math.floor)
    return float(eval(text.strip("{}"), {"__builtins__": {}}, names))


def analyses(deck, command):
    """Source levels and instance parameters at each analysis that starts with command.

    An alterparam takes effect only at the next reset, as in ngspice.
    """
    netlist, control = deck.split("\n.control\n")
    parameters, pending = {}, {}
    for line in netlist.splitlines():
        if line.startswith(".param "):
            parameters.update(dict(re.findall(r"(\w+)=(\S+)", line[7:])))
    found = []
    for line in control.splitlines():
        words = line.split()
        assert words[:1] != ["alter"], f"an alter is dropped by the next reset: {line}"
        if words[:1] == ["alterparam"]:
            pending[words[1]] = words[3]
        elif words[:1] == ["reset"]:
            parameters.update(pending)
            pending = {}
        elif line.startswith(command):
            current = {name: value(text, parameters) for name, text in parameters.items()}
            sources, cells = {}, {}
            for part in netlist.splitlines():
                words = part.split()
                if words and words[0][0] == "V" and len(words) == 4:
                    sources[words[0].lower()] = value(words[3], current)
                if words and words[0][0] == "X":
                    cells[words[0].lower()] = {key: value(text, current)
                                              for key, text in re.findall(r"(\w+)=(\S+)", part)}
            found.append((sources, cells))
    return found


def test_dac_deck_sets_each_dac_and_its_start_state_together():
    found = analyses(dacs.dac_deck(Path("header.sp"), Path("cells.sp")), "op")
    print(f"dac deck: {len(found)} operating points")
    assert len(found) == len(dacs.DAC_STATES)
    full = {"xtap1": ("vm1", 31), "xtap2": ("vm2", 31), "xtrim": ("vmt", 127)}
    for (sources, cells), state in zip(found, dacs.DAC_STATES):
        # Exactly one DAC at full code, the one named by the state
        high = [cell for cell, (source, _) in full.items() if sources[source] == VDD]
        assert high == [{"tap1": "xtap1", "tap": "xtap2", "trim": "xtrim"}[state.rsplit("_", 1)[0]]]
        for cell, (source, magnitude) in full.items():
            assert cells[cell].get("magnitude", 0) == magnitude * sources[source] / VDD
        assert cells["xtrim"]["negative"] == sources["vts"] / VDD
        assert sources["vd1"] + sources["vd1b"] == VDD and sources["vd2"] + sources["vd2b"] == VDD
        flip = {"tap1": sources["vd1"], "tap": sources["vd2"], "trim": sources["vts"]}[state.rsplit("_", 1)[0]]
        assert flip == (VDD if state.endswith("_high") else 0)


def test_summer_deck_sets_each_trim_code_and_its_start_state_together():
    deck = decks.summer_deck(Path("header.sp"), Path("cells.sp"))
    found = analyses(deck, f"dc vdq {decks.TRIM_SWEEP[0]:g}")
    print(f"summer deck: {len(found)} trim sweeps")
    assert len(found) == len(decks.TRIM_CODES)
    for (sources, cells), code in zip(found, decks.TRIM_CODES):
        magnitude = sum(1 << bit for bit in range(7) if sources[f"vset_trim_mag_{bit}"] == VDD)
        sign = -1 if sources["vset_trim_sign"] == VDD else 1
        assert sign * magnitude == code
        assert cells["xtrim_e"]["magnitude"] == abs(code)
        assert cells["xtrim_e"]["negative"] == (code < 0)
