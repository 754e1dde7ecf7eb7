#!/usr/bin/env python3
# Offset trim bench

import os
import queue
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readpath import trim  # noqa: E402

PERIOD = 250e-12
FIRST_RISE = 100e-12
# Each side's decision is read, and its own inputs changed, 140 ps after its clock edge at the bench
# source. At the slow corner the slicer clock follows that edge by 33 ps and a small input needs
# about 55 ps more to reach the latch output, and the side still has about 140 ps to settle.
READ_AFTER = 140e-12
STEP = 3e-12
FALLBACK_STEP = 2e-12
WORKERS = 2
# The nominal case searches each decision level over +-32 mV in 7 steps, the other cases over +-8 mV
# around the nominal level in 5 steps, both to 0.5 mV.
NOMINAL_WINDOW = (32e-3, 7)
CASE_WINDOW = (8e-3, 5)
# A step is confirmed with each code held for two decisions (500 ps), or three after a change of more
# than 32 codes, which leaves the summer output up to a third of an LSB off at the second decision at ss
HOLD = 2
LARGE_CHANGE = 32
CHECK_TOLERANCE = {"summer": 0.2, "slicer": 0.3}
PROBE_LIMIT = 400
UNRESOLVED_LIMIT = 8
REPLY_TIMEOUT = 900
DONE = "run_complete_marker"
FATAL = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*no such vector.*"
                   r"|.*unknown (?:command|vector).*|.*not (?:found|parsed).*)$")


def report(message):
    print(f"offset: {message}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDQ", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"offset: {', '.join(missing)} not set; run this bench through signoff")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDQ"]), os.environ["SIGNOFF_CORNER"])


# Circuit under trim

CODE_FIELDS = ["trim_e", "trim_o", "err"]
SAVED = ["v(lat_e_q)", "v(lat_e_qb)", "v(lat_o_q)", "v(lat_o_qb)", "v(lat_x_q)", "v(lat_x_qb)", "v(dq)",
         "v(sum_e_p)", "v(sum_e_n)", "v(sum_o_p)", "v(sum_o_n)"]


def code_bits(field):
    return [f"{field}_sign"] + [f"{field}_mag_{bit}" for bit in range(7)]


def code_levels(code, vdd):
    """Levels of the sign and magnitude nets for a signed code."""
    code = int(code)
    if abs(code) > trim.CODE_LIMIT:
        raise ValueError(f"code {code} is out of range")
    return [vdd if code < 0 else 0.0] + [vdd if (abs(code) >> bit) & 1 else 0.0 for bit in range(7)]


def start_code(code):
    """Start-state parameters of a DAC cell for a signed code."""
    return f" negative={int(int(code) < 0)} magnitude={abs(int(code))}"


# Levels of the tap decisions at time zero, as the start states of the latches and flops set them
START_DECISIONS = {"lat_e_q": 0, "lat_o_q": 1, "fe1_q": 0, "fo1_q": 0}
# Half the differential output of a summer at the high level of DQ: 0.12, 0.15 and 0.17 V at ss, tt and ff
SUMMER_SWING = 0.145


def summer_starts(taps, codes):
    """Nodesets of the summer outputs and of the DAC steering nodes at the high level of DQ."""
    high, low = f"{{0.27*vdd+{SUMMER_SWING:g}}}", f"{{0.27*vdd-{SUMMER_SWING:g}}}"
    starts = []
    for side, decisions in taps.items():
        starts.append([f"v(sum_{side}_p)={high}", f"v(sum_{side}_n)={low}"])
        for tap, pair in enumerate(decisions, start=1):
            # A high decision turns the p-channel switch from steer_0 to outn on
            near, far = (low, high) if START_DECISIONS[pair.split()[0]] else (high, low)
            starts.append([f"v(xtap{tap}_{side}.selected)={near}", f"v(xtap{tap}_{side}.steer_0)={near}",
                           f"v(xtap{tap}_{side}.steer_1)={far}"])
        negative = int(codes.get(f"trim_{side}", 0)) < 0
        starts.append([f"v(xtrim_{side}.selected)={low if negative else high}"])
    return [".nodeset " + " ".join(group) for group in starts]


def deck(header, netlist, vdd, codes):
    lines = ["* Offset trim: both slicers and the error slicer with their summers",
             f".include {header}", f".include {netlist}", f".include {ROOT / 'benches/dram_driver.sp'}",
             ".subckt bench_inv a y vdd vss pfin=2 nfin=2",
             "Np y a vdd vdd pmos_slvt l=20n nfin={pfin}",
             "Nn y a vss vss nmos_slvt l=20n nfin={nfin}",
             ".ends",
             "* Supplies, reference current and static levels",
             "Vdd vdd 0 {vdd}", "Iref iref 0 20u", "Vlow low 0 0", "Vhigh high 0 {vdd}",
             "* DQ from the bench DRAM driver into the pad and termination",
             "* The controls are altered during the run, so each has a 25 ps edge of its own.",
             "Vup up_set 0 dc 1", "Rup up_set up 11k", "Cup up 0 1f",
             "Vdn dn_set 0 dc 0", "Rdn dn_set dn 11k", "Cdn dn 0 1f",
             "Xdrv up dn dq dram_driver", "Xpad dq 0 pad_term",
             "* Vref from the bench source",
             "Vvref vref_source 0 0.114", "Rvref vref_source vref 50", "Cvref vref 0 1p",
             "* 4 GHz strobe through two inverters into the clock generator",
             f"Vclock clock_source 0 pulse(0 {{vdd}} {FIRST_RISE:g} 20p 20p 105p {PERIOD:g})",
             "Xclock_a clock_source clock_a vdd 0 bench_inv pfin=3 nfin=2",
             "Xclock_b clock_a clock_in vdd 0 bench_inv pfin=4 nfin=3",
             "Xck clock_in ck_e ckb_e ck_o ckb_o vdd 0 clk_gen",
             "* Bias",
             "Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd 0 bias",
             "* Summers with every tap at code zero; tap one takes the other phase's latch",
             "Xsum_e dq vref sum_e_p sum_e_n vbp_sum vbn vcm_ref vdd 0 summer",
             "Xsum_o dq vref sum_o_p sum_o_n vbp_sum vbn vcm_ref vdd 0 summer"]
    taps = {"e": ["lat_o_q lat_o_qb", "fe1_q fe1_qb", "fo1_q fo1_qb", "fe1_q fe1_qb"],
            "o": ["lat_e_q lat_e_qb", "fo1_q fo1_qb", "fe1_q fe1_qb", "fo1_q fo1_qb"]}
    for side, decisions in taps.items():
        for tap, pair in enumerate(decisions, start=1):
            bias, cell = ("vbp_tap1", "tap_dac") if tap == 1 else ("vbp_tap", "tap_dac_small")
            lines.append(f"Xtap{tap}_{side} sum_{side}_p sum_{side}_n {pair} low low low low low low {bias} vdd 0 {cell}")
        lines.append(f"Xtrim_{side} sum_{side}_p sum_{side}_n " + " ".join(code_bits(f"trim_{side}"))
                     + " vbp_trim vdd 0 trim_dac" + start_code(codes.get(f"trim_{side}", 0)))
    lines += ["* Slicers, error slicer and latches",
              "Xsl_e sum_e_p sum_e_n ckb_e sl_e_p sl_e_n vdd 0 slicer",
              "Xlat_e sl_e_p sl_e_n lat_e_q lat_e_qb vdd 0 sr_latch",
              "Xsl_o sum_o_p sum_o_n ckb_o sl_o_p sl_o_n vdd 0 slicer start=0 decision=1",
              "Xlat_o sl_o_p sl_o_n lat_o_q lat_o_qb vdd 0 sr_latch state=1",
              "Xerr sum_e_p sum_e_n ckb_e " + " ".join(code_bits("err")) + " er_p er_n vbp_err vdd 0 err_slicer"
              + start_code(codes.get("err", 0)),
              "Xlat_x er_p er_n lat_x_q lat_x_qb vdd 0 sr_latch",
              "* First retiming flops, as in the slice",
              "Xfe1 lat_e_q ck_o fe1_q fe1_qb vdd 0 dff clock=1",
              "Xfo1 lat_o_q ck_e fo1_q fo1_qb vdd 0 dff data=1",
              "Xfx1 lat_x_q ck_o fx1_q fx1_qb vdd 0 dff clock=1",
              "* The odd latch also feeds a nibble flop; its clock is held low, so the master stays open and loads it most.",
              "Xnib3 lat_o_q low nibble_3 nib3_b vdd 0 dff data=1",
              "* Codes from the sequencer's registers, each with an edge of its own"]
    for field in CODE_FIELDS:
        for net, level in zip(code_bits(field), code_levels(codes.get(field, 0), vdd)):
            lines += [f"Vset_{net} {net}_set 0 dc {level:g}", f"Rset_{net} {net}_set {net} 10k", f"Cset_{net} {net} 0 1f"]
    nets = ["iref", "up", "dn", "dq", "vref", "clock_a", "clock_in", "ck_e", "ckb_e", "ck_o", "ckb_o", "vbp_sum",
            "vbp_tap1", "vbp_tap", "vbp_trim", "vbp_err", "vbp_rx", "vbn", "vcm_ref", "sum_e_p", "sum_e_n", "sum_o_p",
            "sum_o_n", "sl_e_p", "sl_e_n", "sl_o_p", "sl_o_n", "er_p", "er_n", "lat_e_q", "lat_e_qb", "lat_o_q",
            "lat_o_qb", "lat_x_q", "lat_x_qb", "fe1_q", "fe1_qb", "fo1_q", "fo1_qb", "fx1_q", "fx1_qb", "nibble_3",
            "nib3_b"]
    lines.append("* Wire loads")
    lines += [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in nets]
    # The odd slicer evaluates DQ high at the operating point and sets its latch, so only the even
    # latches get an initial condition. The nodesets set the rest, with the strobe source low.
    lines += ["* Start states", ".ic v(lat_e_q)=0 v(lat_e_qb)={vdd} v(lat_x_q)=0 v(lat_x_qb)={vdd}",
              ".nodeset v(clock_a)={vdd} v(clock_in)=0"]
    # The run starts at the high level of DQ, where the summer outputs lie about 0.3 V apart, far from
    # the balanced guesses of their cells, and the direct iteration then fails for many offset cases.
    # At code zero the DAC steering nodes carry no current and sit at the output that their switches
    # select, so they are started there too.
    lines += summer_starts(taps, codes)
    lines += [".save " + " ".join(SAVED), ".end"]
    return "\n".join(lines) + "\n"


# ngspice session

def alter_command(source, value):
    return f"alter {source} dc = {value:.9g}"


class Session:
    """One interactive ngspice process, stopped after every decision and resumed with new inputs.

    Each probe then costs only the time to its decision, with no new operating point. Every reply
    is written to the log and checked for errors.
    """

    def __init__(self, folder, name, text, vdd, step):
        self.folder, self.name, self.vdd, self.step = Path(folder), name, vdd, step
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(text)
        self.log = (self.folder / f"{name}.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.count = 0
        self.started = False
        self.time = 0.0
        self.send(["set noaskquit"])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def send(self, commands):
        """Send commands and return ngspice's reply up to an echo marker."""
        self.count += 1
        marker = f"reply_marker_{self.count}"
        for command in commands + [f"echo {marker}"]:
            self.log.write(f"> {command}\n")
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        reply = []
        while True:
            try:
                line = self.lines.get(timeout=REPLY_TIMEOUT)
            except queue.Empty:
                raise RuntimeError(f"ngspice session {self.name} gave no reply; see {self.log.name}") from None
            if line is None:
                raise RuntimeError(f"ngspice session {self.name} ended early; see {self.folder / self.name}.log")
            self.log.write(line)
            if line.strip() == marker:
                break
            reply.append(line)
        text = "".join(reply)
        fatal = FATAL.search(text)
        if fatal:
            self.log.flush()
            raise RuntimeError(f"ngspice session {self.name} failed ({fatal.group(1).strip()}); see {self.log.name}")
        return text

    def run_to(self, stop, changes=()):
        """Apply the changes, run on to the time stop and read the latches, DQ and summer outputs."""
        if stop <= self.time:
            raise ValueError(f"stop at {stop:g} s is not after {self.time:g} s")
        commands = list(changes) + ["delete all", f"stop when time > {stop:.6e}"]
        if self.started:
            commands.append("resume")
        else:
            commands.append(f"tran {self.step:g} {PROBE_LIMIT * PERIOD:.4e} 0 {self.step:g}")
            self.started = True
        names = ["now", "e_q", "e_qb", "o_q", "o_qb", "x_q", "x_qb", "dq_level", "sum_e", "sum_o"]
        commands += ["let last = length(time) - 1", "let now = time[last]",
                     "let e_q = v(lat_e_q)[last]", "let e_qb = v(lat_e_qb)[last]",
                     "let o_q = v(lat_o_q)[last]", "let o_qb = v(lat_o_qb)[last]",
                     "let x_q = v(lat_x_q)[last]", "let x_qb = v(lat_x_qb)[last]",
                     "let dq_level = v(dq)[last]",
                     "let sum_e = v(sum_e_p)[last] - v(sum_e_n)[last]",
                     "let sum_o = v(sum_o_p)[last] - v(sum_o_n)[last]",
                     "print " + " ".join(names)]
        values = trim.printed_values(self.send(commands), names)
        if values["now"] < stop:
            raise RuntimeError(f"ngspice session {self.name} stopped at {values['now']:g} s, before {stop:g} s")
        self.time = values["now"]
        return values

    def close(self):
        self.send([f"echo {DONE}"])
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        code = self.process.wait()
        self.log.close()
        text = (self.folder / f"{self.name}.log").read_text()
        if code != 0 or DONE not in text:
            raise RuntimeError(f"ngspice session {self.name} failed (exit {code}); see {self.folder / self.name}.log")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()


# Trim procedure

READING_SIDE = {"e": "e", "x": "e", "o": "o"}
LATCH_NAMES = {"e": ("e_q", "e_qb"), "o": ("o_q", "o_qb"), "x": ("x_q", "x_qb")}


class Procedure:
    """The sequencer's trim of one mismatch case, run on a session.

    The stops alternate between the even side, READ_AFTER after the even clock edge of the bench
    source, and the odd side, READ_AFTER after the odd edge. The even slicer and the error slicer
    are read at the even stop and the odd slicer at the odd stop, and a side's codes change at its
    own stop, about 140 ps before it decides again. A change of DQ or of a mismatch reaches both sides, so it spoils the other side's next
    decision, which is then not counted.
    """

    def __init__(self, session, vdd, vddq):
        self.session, self.vdd, self.vddq = session, vdd, vddq
        self.period = 0
        self.side = "e"
        self.queued = []
        self.spoiled = set()
        self.levels = {}
        self.dq = "high"
        self.unresolved = 0
        self.applied = {field: 0 for field in CODE_FIELDS}

    def advance(self):
        """Run to the next stop with the queued changes; return its side, values and whether its decision counts."""
        side = self.side
        stop = FIRST_RISE + self.period * PERIOD + READ_AFTER + (PERIOD / 2 if side == "o" else 0)
        values = self.session.run_to(stop, self.queued)
        self.queued = []
        valid = side not in self.spoiled
        self.spoiled.discard(side)
        if side == "o":
            self.period += 1
            if self.period >= PROBE_LIMIT - 1:
                raise RuntimeError(f"the procedure ran past {PROBE_LIMIT} periods")
        self.side = "o" if side == "e" else "e"
        if valid and self.dq in ("high", "low"):
            self.levels[self.dq] = values["dq_level"]
        return side, values, valid

    def touch(self, side):
        """Spoil a side's next decision when its inputs change at the other side's stop."""
        last = "o" if self.side == "e" else "e"
        if side != last:
            self.spoiled.add(side)

    def queue_dq(self, level):
        if level == "low":
            up, down = 0.0, 1.0
        elif level == "high":
            up, down = 1.0, 0.0
        else:
            up, down = trim.driver_fraction(level, self.levels["high"], self.vddq), 0.0
        self.queued += [alter_command("vup", up), alter_command("vdn", down)]
        self.touch("e")
        self.touch("o")
        self.dq = level

    def queue_code(self, field, code):
        """Queue a code change; return the code it replaces."""
        self.touch("o" if field == "trim_o" else "e")
        old, self.applied[field] = self.applied[field], int(code)
        self.queued += [alter_command(f"vset_{net}", level)
                        for net, level in zip(code_bits(field), code_levels(code, self.vdd))]
        return old

    def queue_mismatch(self, device, value):
        self.touch("o" if device.endswith("_o") or "_o." in device else "e")
        self.queued.append(f"alter @n.{device}[delvtrand] = {value:.6g}")

    def decision(self, values, reading):
        """Latch state, or None for a latch still unresolved at the stop; that probe is then run again."""
        q, qb = LATCH_NAMES[reading]
        try:
            return trim.decision(values[q], values[qb], self.vdd)
        except ValueError:
            self.unresolved += 1
            if self.unresolved > UNRESOLVED_LIMIT:
                raise RuntimeError(f"more than {UNRESOLVED_LIMIT} latches unresolved at their stop") from None
            return None

    def search_codes(self, tasks, level):
        """Run code searches side by side at one DC level of DQ.

        tasks maps a reading ('e', 'o' or 'x') to its code field and its step search.
        """
        pending = {reading: None for reading in tasks}
        moved = level == self.dq
        while any(not search.done for _, search in tasks.values()):
            side, values, valid = self.advance()
            mine = [reading for reading in tasks if READING_SIDE[reading] == side]
            for reading in mine:
                field, search = tasks[reading]
                if pending[reading] is None or not valid:
                    continue
                code, wait = pending[reading]
                decided = self.decision(values, reading) if wait == 1 else None
                if decided is not None:
                    search.record(code, decided)
                    pending[reading] = None
                elif wait > 1:
                    pending[reading] = (code, wait - 1)
            fresh = not moved
            if not moved:
                self.queue_dq(level)
                moved = True
            for reading in mine:
                field, search = tasks[reading]
                if pending[reading] is None and not search.done:
                    code, wait = search.probe()
                    # A code already in place has settled for a period, so its next decision counts,
                    # unless DQ moves at this stop.
                    if code == self.applied[field]:
                        wait = 1 if not fresh else wait
                    else:
                        if wait > 1 and abs(code - self.applied[field]) > LARGE_CHANGE:
                            wait += 1
                        self.queue_code(field, code)
                    pending[reading] = (code, wait)
        return {reading: search.step for reading, (_, search) in tasks.items()}

    def find_flip(self, reading, search):
        """Bisect the DC level of DQ at which one trimmed slicer flips; also return the summer readings."""
        side = READING_SIDE[reading]
        pending = None
        summer = []
        while not search.done:
            at, values, valid = self.advance()
            if at != side:
                # Only readings at a probed level count, not the one left from the previous search.
                if reading != "o" and pending is not None:
                    summer.append((values["dq_level"], values["sum_e"]))
                continue
            decided = self.decision(values, reading) if pending is not None and valid else None
            if decided is not None:
                search.record(pending, decided, actual=values["dq_level"])
                pending = None
            if not search.done and pending is None:
                pending = search.probe()
                self.queue_dq(pending)
        return search.flip, summer


def trim_case(procedure, guesses=None, centres=None):
    """Offset trim of both slicers and the error slicer, then each one's decision level.

    Without guesses every step is found by a quick bisection and then searched again with held codes.
    With guesses (each slicer's first step and the distance to its second) the held search alone runs,
    from the guess.
    """
    def searcher(reading, order, stepped):
        if guesses is None:
            return trim.HeldStep(trim.StepSearch(stepped=stepped), HOLD)
        guess, distance = guesses[reading]
        start = guess if order == 0 else first[reading] + distance
        return trim.HeldStep(None, HOLD, guess=start, stepped=stepped)

    # Data slicers: ones rise with the trim code, the high level steps first
    first = procedure.search_codes({"e": ("trim_e", searcher("e", 0, 1)), "o": ("trim_o", searcher("o", 0, 1))},
                                   "high")
    second = procedure.search_codes({"e": ("trim_e", searcher("e", 1, 1)), "o": ("trim_o", searcher("o", 1, 1))},
                                    "low")
    steps = {reading: (first[reading], second[reading]) for reading in ("e", "o")}
    codes = {reading: trim.midway(*steps[reading]) for reading in ("e", "o")}
    procedure.queue_code("trim_o", codes["o"])
    procedure.queue_code("trim_e", codes["e"])

    # Error slicer on the trimmed summer: a higher code raises its threshold, so the low level steps first
    first["x"] = procedure.search_codes({"x": ("err", searcher("x", 0, 0))}, "low")["x"]
    second_x = procedure.search_codes({"x": ("err", searcher("x", 1, 0))}, "high")["x"]
    steps["x"] = (first["x"], second_x)
    codes["x"] = trim.midway(*steps["x"])
    procedure.queue_code("err", codes["x"])

    # Decision levels, each searched around the midpoint of the two levels
    high, low = procedure.levels["high"], procedure.levels["low"]
    flips, summer = {}, []
    # Slicer E first, then O, then the error slicer, whose code changed last and settles meanwhile
    for reading in ("e", "o", "x"):
        if centres is None:
            search = trim.LevelSearch((high + low) / 2, *NOMINAL_WINDOW)
        else:
            search = trim.LevelSearch(centres[reading], *CASE_WINDOW)
        flips[reading], readings = procedure.find_flip(reading, search)
        if reading == "e":
            summer = readings
    residuals = {reading: trim.residual_mv(flip, high, low) for reading, flip in flips.items()}
    return {"steps": steps, "codes": codes, "high": high, "low": low, "flips": flips, "residuals": residuals,
            "summer": summer}


def offset_check(procedure, result):
    """Move the even decision level by 10 mV of delvtrand on the summer and then on the slicer.

    A p-channel device with delvtrand +d conducts as if its gate were d lower, so +10 mV on the DQ
    device of the summer raises the level at which the even slicer flips by 10 mV, and +10 mV on the
    slicer's inp device raises it by 10 mV over the summer gain.
    """
    gain = trim.summer_gain(result["summer"])
    shifts = {}
    for name, device in (("summer", "xsum_e.nin_dq"), ("slicer", "xsl_e.nin_p")):
        expected = trim.FIXED_OFFSET * (1 if name == "summer" else 1 / gain)
        # Measure the level without the offset again by the same search, because the decision near the
        # level depends a little on the decisions before it (0.5 mV at ff), and the shift is a difference.
        base, _ = procedure.find_flip("e", trim.LevelSearch(result["flips"]["e"], *CASE_WINDOW))
        procedure.queue_mismatch(device, trim.FIXED_OFFSET)
        flip, _ = procedure.find_flip("e", trim.LevelSearch(base + expected, *CASE_WINDOW))
        procedure.queue_mismatch(device, 0.0)
        shifts[name] = (flip - base, expected)
    return gain, shifts


def summer_levels(procedure):
    """Differential output of summer E at both long-run levels with its trim at code zero.

    It is read at the odd stop, while the even slicer is in reset, on the second period of each level.
    """
    procedure.queue_code("trim_e", 0)
    outputs = {}
    for level in ("high", "low"):
        procedure.queue_dq(level)
        readings = []
        while len(readings) < 2:
            side, values, valid = procedure.advance()
            if side == "o" and valid:
                readings.append(values["sum_e"])
        outputs[level] = readings[-1]
    return outputs


# Cases

def run_case(folder, name, text, vdd, vddq, offsets, guesses=None, centres=None, check=False):
    """One mismatch case in its own session, repeated once at the finer step if the solver stalls."""
    for step in (STEP, FALLBACK_STEP):
        session = Session(folder, name if step == STEP else f"{name}_fine", text, vdd, step)
        try:
            procedure = Procedure(session, vdd, vddq)
            for device, value in offsets.items():
                procedure.queue_mismatch(device, value)
            started = time.time()
            result = trim_case(procedure, guesses, centres)
            if check:
                result["check"] = offset_check(procedure, result)
                result["summer_levels"] = summer_levels(procedure)
            result["periods"] = procedure.period
            result["seconds"] = time.time() - started
            session.close()
            return result
        except RuntimeError as error:
            session.kill()
            if "timestep too small" not in str(error).lower() or step == FALLBACK_STEP:
                raise
            report(f"{name}: the solver stalled; running the case again at a {FALLBACK_STEP * 1e12:g} ps ceiling")
        finally:
            session.kill()


def chosen_cases(cases, names):
    """The cases named in a comma-separated list of case folders, or every case without a list.

    A run of a few cases prints its figures over those cases and the nominal one, and runs one session
    at a time. It serves work on the bench and is never part of sign-off.
    """
    if names is None:
        return cases
    wanted = [name.strip() for name in names.split(",") if name.strip()]
    folders = {name.replace(" ", "_"): (name, offsets) for name, offsets in cases}
    unknown = [name for name in wanted if name not in folders]
    if unknown:
        raise SystemExit(f"offset: no case {', '.join(unknown)}; the cases are {', '.join(folders)}")
    report(f"OFFSET_CASES chooses {len(wanted)} of {len(cases)} mismatch cases")
    return [folders[name] for name in wanted]


def describe(name, result):
    steps, codes, residuals = result["steps"], result["codes"], result["residuals"]
    return (f"{name}: even steps {steps['e'][0]} and {steps['e'][1]}, trim {codes['e']}, residual "
            f"{residuals['e']:+.2f} mV; odd steps {steps['o'][0]} and {steps['o'][1]}, trim {codes['o']}, residual "
            f"{residuals['o']:+.2f} mV; error slicer steps {steps['x'][0]} and {steps['x'][1]}, code {codes['x']}, "
            f"residual {residuals['x']:+.2f} mV ({result['periods']} periods, {result['seconds']:.0f} s)")


def main():
    header, netlist, folder, vdd, vddq, corner = environment()
    started = time.time()
    report(f"corner {corner}, work in {folder}")
    text = deck(header, netlist, vdd, {})

    # Nominal case first: it checks delvtrand and predicts the distance between the two steps
    report("nominal case with the delvtrand check")
    nominal = run_case(folder / "nominal", "nominal", text, vdd, vddq, {}, check=True)
    report(describe("nominal", nominal))
    gain, shifts = nominal["check"]
    report(f"summer gain at the midpoint {gain:.3f}")
    for name, (shift, expected) in shifts.items():
        report(f"+10 mV of delvtrand on the {name} pair moved the even decision level by {shift * 1e3:+.2f} mV "
               f"(expected {expected * 1e3:+.2f} mV)")
        if abs(shift - expected) > CHECK_TOLERANCE[name] * abs(expected):
            raise SystemExit(f"offset: the {name} offset moved the decision level by {shift * 1e3:+.2f} mV, "
                             f"not about {expected * 1e3:+.2f} mV")

    # Mismatch cases, two sessions side by side
    chosen = os.environ.get("OFFSET_CASES")
    cases = chosen_cases(trim.sign_cases() + trim.sample_cases(), chosen)
    workers = WORKERS if chosen is None else 1
    sessions = f"{workers} sessions side by side" if workers > 1 else "one session at a time"
    report(f"{len(cases)} mismatch cases, {sessions}")
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for name, offsets in cases:
            guesses = trim.step_guesses(nominal["steps"], nominal["high"], nominal["low"], gain, offsets)
            futures[name] = pool.submit(run_case, folder / name.replace(" ", "_"), name.replace(" ", "_"), text, vdd,
                                        vddq, offsets, guesses, nominal["flips"])
        for name, future in futures.items():
            results[name] = future.result()
            report(describe(name, results[name]))

    data = [results[name]["residuals"][reading] for name in results for reading in ("e", "o")]
    data += [nominal["residuals"][reading] for reading in ("e", "o")]
    errors = [result["residuals"]["x"] for result in results.values()] + [nominal["residuals"]["x"]]
    even = [result["residuals"]["e"] for result in results.values()] + [nominal["residuals"]["e"]]
    odd = [result["residuals"]["o"] for result in results.values()] + [nominal["residuals"]["o"]]
    trims = [result["codes"][reading] for result in list(results.values()) + [nominal] for reading in ("e", "o")]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"residual_mv = {trim.worst(data):.3f}")
    print(f"residual_even_mv = {trim.worst(even):.3f}")
    print(f"residual_odd_mv = {trim.worst(odd):.3f}")
    print(f"residual_error_slicer_mv = {trim.worst(errors):.3f}")
    print(f"cases = {len(results) + 1}")
    print(f"high_level_mv = {nominal['high'] * 1e3:.2f}")
    print(f"trim_code_min = {min(trims)}")
    print(f"trim_code_max = {max(trims)}")
    print(f"summer_gain = {gain:.3f}")
    print(f"check_summer_shift_mv = {shifts['summer'][0] * 1e3:.3f}")
    print(f"check_slicer_shift_mv = {shifts['slicer'][0] * 1e3:.3f}")
    print(f"summer_high_mv = {nominal['summer_levels']['high'] * 1e3:.2f}")
    print(f"summer_low_mv = {nominal['summer_levels']['low'] * 1e3:.2f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    report(f"done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
