#!/usr/bin/env python3
"""Production trim of bretrim's full scale and mirror ratios, as a tester runs it, here on the transistors.

At 1.8 V and 27 C with the pin forced to 1.5 V: TRIM[4:0] by successive
approximation at code 1023 with every MTRIM at 64, then I(0), then each MTRIMk by
successive approximation on I(256(k+1)) - I(256k) (mirror 3: I(1023) - I(768))
against its share of 25.6 mA - I(0). The boundaries and middles of the mirrors
are read once at those codes, and each MTRIM moves by up to three codes so that
the mirrors' bows are centred on the endpoint line. Full scale is then read at
the corner with the LED model on the pin.
"""

import argparse
import itertools
import os
import queue
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import mapping, ngspice  # noqa: E402

TARGET = 25.6e-3  # A
BITS = 5
FORCED_PIN = 1.5  # V, the tester's forced pin voltage
SEARCH_VDD, SEARCH_TEMP = 1.8, 27
SPICE_SETTINGS = ("num_threads=1", "ng_nomodcheck", "norefvalue", "numdgt=10", "ngbehavior=hsa")


TrimError = ngspice.SimulationError


def search(measure, target=TARGET, bits=BITS):
    """(code, steps): successive approximation on a current that rises with the code.

    measure(code) returns the pin current. steps lists (code, current) in the order measured.
    """
    steps, seen = [], {}

    def current(code):
        if code not in seen:
            seen[code] = measure(code)
            steps.append((code, seen[code]))
        return seen[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if current(trial) <= target:
            code = trial
    if code < (1 << bits) - 1 and abs(current(code + 1) - target) < abs(current(code) - target):
        code += 1
    return code, steps


# MIRROR TRIM PROCEDURE
MIRROR_BITS = 7
MIRROR_MIDDLE = 64
FULL_CODE = 1023


def mirror_span(k):
    """(low code, high code, units): the two codes whose difference is mirror k's four segments alone."""
    return (256 * k, FULL_CODE, 255) if k == 3 else (256 * k, 256 * (k + 1), 256)


def procedure(read, target=TARGET):
    """(TRIM, [MTRIM0..3], steps): the production trim as a tester runs it.

    read(trim, mtrims, code) returns the pin current with the pin forced. TRIM is searched
    at code 1023 with every mirror at its middle code, then I(0) is read, then each mirror's
    code is searched on I(high) - I(low) against its share of 25.6 mA - I(0), reading both
    codes at every trial. The BOW_CODES are then read once, each MTRIM is centred, and
    full scale is read at the codes returned. steps lists (trim, mtrims, code, current)
    in the order read.
    """
    steps, mtrims, slopes = [], [MIRROR_MIDDLE] * 4, []

    def logged(trim, codes, code):
        current = read(trim, tuple(codes), code)
        steps.append((trim, tuple(codes), code, current))
        return current

    trim, _ = search(lambda trial: logged(trial, mtrims, FULL_CODE), target, BITS)
    zero = logged(trim, mtrims, 0)
    for k in range(4):
        low, high, units = mirror_span(k)
        goal = units * (target - zero) / FULL_CODE

        def difference(trial, k=k, low=low, high=high):
            codes = mtrims[:k] + [trial] + mtrims[k + 1:]
            return logged(trim, codes, high) - logged(trim, codes, low)

        mtrims[k], trials = search(difference, goal, MIRROR_BITS)
        slopes.append(span_slope(mtrims[k], trials))

    readings = {code: logged(trim, mtrims, code) for code in BOW_CODES}
    mtrims = centred(mtrims, slopes, readings)
    logged(trim, mtrims, FULL_CODE)
    return trim, mtrims, steps


# BOW CENTRING
# Within a mirror's range the trimmed current bows away from its chord, by up to
# about 1 LSB at the middle code. Each MTRIM is moved by a few codes from the
# chord, so that the boundaries between mirrors sit where the bows are centred on
# the line through codes 0 and 1023. The tester reads the boundaries and middles
# once at the chord codes and predicts each move from the search's own slope.
BOW_CODES = (1023, 768, 896, 512, 256, 640, 384, 0, 128)
BOUNDARIES = (0, 256, 512, 768, 1023)
MIDDLES = (128, 384, 640, 896)
CENTRE_MOVES = range(-3, 4)


def span_slope(code, trials):
    """Rise of a mirror's span per MTRIM code, from the two trials nearest the code found, or None where it does not rise."""
    nearest = sorted(trials, key=lambda trial: (abs(trial[0] - code), trial[0]))
    first = nearest[0]
    second = next((trial for trial in nearest if trial[0] != first[0]), None)
    if second is None:
        raise TrimError("a mirror search read only one code")
    slope = (second[1] - first[1]) / (second[0] - first[0])
    return slope if slope > 0 else None


def predicted_inl(readings, moves, slopes):
    """Largest |INL| in LSB at the boundaries and middles once each mirror's span moves by slope times moves."""
    shift = {code: 0.0 for code in readings}
    for k, (move, slope) in enumerate(zip(moves, slopes)):
        low, high = BOUNDARIES[k], BOUNDARIES[k + 1]
        for code in readings:
            if code >= high:
                shift[code] += move * slope
            elif code > low:
                shift[code] += move * slope * (code - low) / (high - low)
    currents = {code: readings[code] + shift[code] for code in readings}
    lsb = (currents[FULL_CODE] - currents[0]) / FULL_CODE
    return max(abs((currents[code] - currents[0]) / lsb - code) for code in currents)


def centred(mtrims, slopes, readings):
    """MTRIM codes within CENTRE_MOVES of the chord codes that give the least predicted INL.

    Of moves within 0.01 LSB of the least, the one that shifts full scale least is taken."""
    # A span that does not rise with the code can't be centred; the chord codes stand.
    if None in slopes:
        return list(mtrims)
    best = None
    for moves in itertools.product(CENTRE_MOVES, repeat=4):
        codes = [code + move for code, move in zip(mtrims, moves)]
        if not all(0 <= code < 1 << MIRROR_BITS for code in codes):
            continue
        shift = abs(sum(move * slope for move, slope in zip(moves, slopes)))
        key = (round(predicted_inl(readings, moves, slopes), 2), round(shift, 9), sum(map(abs, moves)), moves)
        if best is None or key < best[0]:
            best = key, codes
    return best[1]


# TRANSISTOR MEASUREMENT

def deck(trim, vdd, header, netlist, temp=None, vled=None, mtrims=(MIRROR_MIDDLE,) * 4):
    """One operating point of the core at code 1023. With vled the LED model loads the pin, else 1.5 V is forced."""
    lines = [f"* bretrim trim step, TRIM = {trim}, MTRIM = {' '.join(map(str, mtrims))}", f'.include "{header}"']
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f'.include "{ROOT}/spice/bretrim.sp"', f'.include "{netlist}"', ".option klu",
              f"VDD VDD 0 {vdd}", "IREF IREF 0 16u", "RREF IREF 0 20meg"]
    for bit in range(BITS):
        lines += [f"VT{bit} NT{bit} 0 {vdd if trim >> bit & 1 else 0}", f"RT{bit} NT{bit} TRIM{bit} 1k"]
    lines += mapping.mirror_trim_sources(vdd, tuple(mtrims))
    controls = mapping.controls(1023)
    for name, level in controls.items():
        lines += [f"V{name} N{name} 0 {vdd if level else 0}", f"R{name} N{name} {name} 1k"]
    if vled is None:
        lines.append(f"VPIN ILED 0 {FORCED_PIN}")
    else:
        lines += [f'.include "{ROOT}/tests/cases/led_model.sp"', f"VLED LEDSUP 0 {vled}",
                  "RLED LEDSUP ANODE 0.2", "XLED ANODE ILED bretrim_led", "VPIN PIN ILED 0"]
    pins = " ".join(["VDD 0 IREF", *(f"TRIM{bit}" for bit in range(BITS)), *mapping.mirror_trim_pins(), *controls, "PIN" if vled is not None else "ILED"])
    lines += [f"XDUT {pins} bretrim_core", ".control", "op", "let pin_current = -i(vpin)", "print pin_current", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# HELD SIMULATION
# The reads are holds of one transient, each starting from the state that the one
# before left. A hold is long against every time constant of the core, so the
# large steps of the gear method settle it in a few dozen points. ngspice runs in
# pipe mode: the transient is stopped at the middle and end of every hold, and
# Python alters the level sources for the next trial before it resumes.
#
# The deck holds two copies of the core on shared TRIM and MTRIM nets. During a
# mirror search HIGH sits at the upper code of the span and LOW at its lower code,
# so one hold gives both reads of a trial at exactly the settings that the tester
# has for each. LOW sits at code 0 through the TRIM search, and the bow reads are
# paired in the same way. Every reading is kept, and a read at settings and a
# code already held takes that reading, so the steps keep the tester's order
# with fewer holds. Without mismatch the two copies are the same circuit.

HOLD = 200e-6  # s
STEP = HOLD / 4  # s, longest time step
EDGE = 10e-9  # s, first step after a change
MOST_HOLDS = 200
OPTIONS = "klu trtol=100"  # only a hold's settled end is read, so the path to it may be coarse
SETTLED = 1e-4  # share of a reading that it may still move over the second half of its hold
COPIES = ("HIGH", "LOW")
PARTNER = {mirror_span(k)[1]: mirror_span(k)[0] for k in range(4)}
READY = "@@ready"
COMMAND_SECONDS = 900


def levels(trim, mtrims, codes, vdd):
    """Level of each logic net: TRIM and MTRIM shared by both copies, and each copy's switch row at its code."""
    found = {f"TRIM{bit}": vdd * (trim >> bit & 1) for bit in range(BITS)}
    for k, mtrim in enumerate(mtrims):
        found |= {f"MTRIM{k}_{bit}": vdd * (mtrim >> bit & 1) for bit in range(MIRROR_BITS)}
    for copy in COPIES:
        found |= {f"{name}_{copy}": vdd * level for name, level in mapping.controls(codes[copy]).items()}
    return found


def held_deck(header, netlist, vdd, temp, trim, mtrims, codes):
    """Both copies of the core with a level source on every logic net, set for the first hold, pins forced."""
    lines = ["* bretrim trim procedure, reads held in one transient", f'.include "{header}"', f".temp {temp:g}",
             f'.include "{ROOT}/spice/bretrim.sp"', f'.include "{netlist}"', f".option method=gear {OPTIONS}",
             f"VDD VDD 0 {vdd}"]
    for net, level in levels(trim, mtrims, codes, vdd).items():
        lines += [f"V{net} N{net} 0 {level:g}", f"R{net} N{net} {net} 1k"]
    trims = [*(f"TRIM{bit}" for bit in range(BITS)), *mapping.mirror_trim_pins()]
    for copy in COPIES:
        controls = [f"{name}_{copy}" for name in mapping.controls(0)]
        lines += [f"IREF_{copy} IREF_{copy} 0 16u", f"RREF_{copy} IREF_{copy} 0 20meg", f"VPIN_{copy} ILED_{copy} 0 {FORCED_PIN}",
                  f"XCORE_{copy} {' '.join(['VDD 0', f'IREF_{copy}', *trims, *controls, f'ILED_{copy}'])} bretrim_core"]

    # The reads need the pin currents alone, and a whole transient of every node outgrew the machine's memory.
    lines.append(".save " + " ".join(f"i(vpin_{copy.lower()})" for copy in COPIES))
    return "\n".join(lines + [".end"]) + "\n"


def alterations(before, after):
    return [f"alter v{net.lower()} dc = {level:g}" for net, level in after.items() if before[net] != level]


def reading_commands():
    lines = [f"let current_{copy.lower()} = -i(vpin_{copy.lower()})[length(time) - 1]" for copy in COPIES]
    return lines + ["let hold_time = time[length(time) - 1]", f"print {' '.join(f'current_{copy.lower()}' for copy in COPIES)} hold_time"]


def parse_reading(text, after, where="ngspice"):
    """({copy: pin current}, time reached) from what ngspice printed at a stop past `after`."""
    currents = {copy: parse_current(text, 0, where, f"current_{copy.lower()}") for copy in COPIES}
    reached = ngspice.printed(text, "hold_time", where)
    if not reached > after:
        raise TrimError(f"the transient stopped at {reached:g} s in {where}, not past {after:g} s")
    return currents, reached


def hold_reading(middle, end, where="hold"):
    """The end of a hold; fails where the second half of the hold still moves it."""
    if abs(end - middle) > SETTLED * max(abs(end), 1e-9):
        raise TrimError(f"pin current in {where} moves from {middle:.9g} to {end:.9g} A over the second half of its hold")
    return end


class Held:
    """One transient of the two copies at the search conditions; read() is the procedure's read."""

    def __init__(self, header, netlist, folder, vdd=SEARCH_VDD, temp=SEARCH_TEMP, program=("ngspice", "-p")):
        self.folder, self.header, self.netlist, self.vdd, self.temp = Path(folder), header, netlist, vdd, temp
        self.program, self.process, self.transcript = list(program), None, None
        self.settings, self.codes, self.readings, self.known = None, None, {}, {}
        self.holds, self.time, self.count = [], 0.0, 0

    # NGSPICE IN PIPE MODE

    def start(self, trim, mtrims, codes):
        deck_path = self.folder / "held.sp"
        deck_path.write_text(held_deck(self.header, self.netlist, self.vdd, self.temp, trim, mtrims, codes))
        self.transcript = (self.folder / "held.log").open("w")
        self.process = subprocess.Popen([*self.program, deck_path.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        # A thread of its own reads ngspice's output, so that a silent ngspice
        # times out rather than blocking the search.
        threading.Thread(target=self.listen, daemon=True).start()
        self.command("set num_threads=1", "set numdgt=10", f"save {' '.join(f'i(vpin_{copy.lower()})' for copy in COPIES)}")

    def listen(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *lines):
        """Send lines, and return what ngspice printed until it had taken them all."""
        self.count += 1
        marker = f"{READY}{self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise TrimError(f"ngspice has gone before {lines[0]!r}, see {self.folder / 'held.log'}") from None
        output = []
        while True:
            try:
                line = self.lines.get(timeout=COMMAND_SECONDS)
            except queue.Empty:
                line = None
            if line is None:
                self.transcript.write("".join(output))
                self.process.kill()
                raise TrimError(f"ngspice stopped answering after {lines[-1]!r}, see {self.folder / 'held.log'}")
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        self.transcript.write(text)
        self.transcript.flush()
        ngspice.check(text, 0, self.folder / "held.log")
        return text

    def run_to(self, until):
        """Run on to the first time point past `until`: ({copy: pin current}, time reached)."""
        run = "resume" if self.time else f"tran {STEP / 2:g} {HOLD * MOST_HOLDS:g} 0 {STEP:g}"
        text = self.command("delete all", f"stop when time > {until:.9g}", run, *reading_commands())
        currents, self.time = parse_reading(text, until, self.folder / "held.log")
        return currents

    def run_past_edge(self):
        """Run on just past EDGE after a change, reading only the time reached."""
        until = self.time + EDGE
        text = self.command("delete all", f"stop when time > {until:.9g}", "resume", "let hold_time = time[length(time) - 1]",
                            "print hold_time")
        reached = ngspice.printed(text, "hold_time", self.folder / "held.log")
        if not reached > until:
            raise TrimError(f"the transient stopped at {reached:g} s in {self.folder / 'held.log'}, not past {until:g} s")
        self.time = reached

    # HOLDS

    def hold(self, trim, mtrims, codes):
        """Set both copies and hold; every reading of the hold is kept for the reads that follow."""
        if len(self.holds) == MOST_HOLDS:
            raise TrimError(f"the procedure asked for more than {MOST_HOLDS} holds")
        wanted = levels(trim, mtrims, codes, self.vdd)
        if self.process is None:
            self.start(trim, mtrims, codes)
        begin, started = self.time, time.monotonic()
        if len(self.holds):
            self.command(*alterations(levels(*self.settings, self.codes, self.vdd), wanted))
            # A stop EDGE after the change caps the first step at EDGE. Without it the
            # step that the last hold ended on is tried first, and Newton spends some
            # 400 iterations on it and its cuts before a step of a few ns is taken.
            # A stop 1 ns after the change did not cap the step, so EDGE stays well
            # above ngspice's least breakpoint spacing of 5e-5 STEP.
            self.run_past_edge()
        self.settings, self.codes = (trim, tuple(mtrims)), dict(codes)
        middle = self.run_to(begin + HOLD / 2)
        end = self.run_to(begin + HOLD)
        number = len(self.holds) + 1
        self.readings = {copy: hold_reading(middle[copy], end[copy], f"hold {number}, copy {copy}") for copy in COPIES}
        self.holds.append((trim, tuple(mtrims), dict(codes), middle, end, time.monotonic() - started))

    def read(self, trim, mtrims, code):
        """The pin current at (TRIM, MTRIMs, code), from the hold that last read those settings and that code."""
        settings = (trim, tuple(mtrims))
        if (settings, code) not in self.known:
            self.hold(trim, mtrims, self.pair(settings, code))
            self.known |= {(settings, self.codes[copy]): self.readings[copy] for copy in COPIES}
        return self.known[settings, code]

    def pair(self, settings, code):
        """Codes of both copies for a hold that reads `code`.

        Where a copy already sits at `code`, both copies keep their codes, as they do
        from one trial of a search to the next. Otherwise the other copy takes the code
        that the procedure reads next at the same settings, preferring one not read
        there yet, and where none is known it keeps its code."""
        if self.codes and code in self.codes.values():
            return dict(self.codes)
        _, mtrims = settings
        if code == FULL_CODE and all(mtrim == MIRROR_MIDDLE for mtrim in mtrims):
            # I(0) follows the TRIM search at the TRIM found, so the TRIM search holds code 0
            # in its other copy and I(0) needs no hold of its own.
            following = [0]
        elif code in PARTNER:
            following = [PARTNER[code]]
        elif code in BOW_CODES:
            following = [other for other in BOW_CODES[BOW_CODES.index(code) + 1:] if other != code]
        else:
            following = []
        waiting = [other for other in following if (settings, other) not in self.known]
        if waiting or following:
            other = (waiting or following)[0]
        elif self.codes is None:
            other = 0
        else:
            return {"HIGH": self.codes["HIGH"], "LOW": code}
        return {"HIGH": max(code, other), "LOW": min(code, other)}

    def close(self):
        if self.process is None:
            return
        try:
            self.process.stdin.close()
            self.process.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        self.transcript.close()


def run(text, folder, name):
    return parse_current(ngspice.run(text, folder, name), 0, folder / f"{name}.log")


def parse_current(log, returncode, where="ngspice", name="pin_current"):
    ngspice.check(log, returncode, where)
    value = ngspice.printed(log, name, where)
    if not 0 < value < 1:
        raise TrimError(f"pin current {value:g} A in {where} is not a sinking current below 1 A")
    return value


def sweep(header, netlist, folder):
    """Full scale at every TRIM code at the search conditions, for the datasheet's curve."""
    lines = [f"# full scale at code 1023, pin at {FORCED_PIN} V, {SEARCH_VDD} V, {SEARCH_TEMP} C; written by tools/trim.py --sweep"]
    try:
        for trim in range(1 << BITS):
            current = run(deck(trim, SEARCH_VDD, header, netlist, temp=SEARCH_TEMP), folder, f"sweep_{trim:02d}")
            lines.append(f"{trim} {current:.9g}")
            print(f"# TRIM {trim:2d}: {current * 1e3:.4f} mA", flush=True)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    (folder / "sweep.txt").write_text("\n".join(lines) + "\n")
    return 0


# PRINTED STEPS

def step_lines(steps, target=TARGET):
    """Comment lines of the procedure's steps, as a tester would copy them."""
    lines = [f"# pin forced to {FORCED_PIN} V, VDD {SEARCH_VDD} V, {SEARCH_TEMP} C",
             f"# TRIM search at code {FULL_CODE} for {target * 1e3:g} mA, every MTRIM at {MIRROR_MIDDLE}"]

    def line(number, step, note=""):
        trim, mtrims, code, current = step
        return (f"# step {number:2d}: TRIM {trim:2d}, MTRIM {' '.join(f'{mtrim:3d}' for mtrim in mtrims)}, "
                f"CODE {code:4d}, read {current * 1e3:8.4f} mA{note}")

    zero = next((index for index, step in enumerate(steps) if step[2] == 0), None)
    centring = len(steps) - len(BOW_CODES) - 1
    if zero is None or centring < zero + 1 or (centring - zero - 1) % 2:
        raise TrimError("the steps hold no I(0) read, or a mirror read without its pair")
    if tuple(step[2] for step in steps[centring:]) != (*BOW_CODES, FULL_CODE):
        raise TrimError("the steps do not end with the bow reads and full scale at the centred codes")
    lines += [line(number, step) for number, step in enumerate(steps[:zero], 1)]
    lines += ["# I(0)", line(zero + 1, steps[zero])]
    spans = {frozenset(mirror_span(k)[:2]): k for k in range(4)}
    mirror = None
    for number in range(zero + 2, centring + 1, 2):
        first, second = steps[number - 1], steps[number]
        k = spans.get(frozenset((first[2], second[2])))
        if k is None:
            raise TrimError(f"steps {number} and {number + 1} read codes {first[2]} and {second[2]}, not one mirror's pair")
        low, high, units = mirror_span(k)
        if k != mirror:
            mirror, goal = k, units * (target - steps[zero][3]) / FULL_CODE
            lines.append(f"# MTRIM{k} search on I({high}) - I({low}) for {goal * 1e3:.4f} mA")
        difference = (first[3] - second[3]) * (1 if first[2] == high else -1)
        lines += [line(number, first), line(number + 1, second, f", I({high}) - I({low}) = {difference * 1e3:.4f} mA")]
    lines.append("# bow reads at the codes found, boundaries and middles of the mirrors")
    lines += [line(number, step) for number, step in enumerate(steps[centring:-1], centring + 1)]
    lines.append("# MTRIM moved for the least INL at those codes, then full scale")
    lines.append(line(len(steps), steps[-1]))
    return lines


def hold_lines(holds):
    """One line a hold: its settings, its seconds and the larger of the two copies' moves over its second half."""
    lines = []
    for number, (trim, mtrims, codes, middle, end, seconds) in enumerate(holds, 1):
        moved = max(abs(end[copy] - middle[copy]) / max(abs(end[copy]), 1e-9) for copy in COPIES)
        lines.append(f"hold {number:3d}: TRIM {trim:2d}, MTRIM {' '.join(f'{mtrim:3d}' for mtrim in mtrims)}, "
                     f"HIGH {codes['HIGH']:4d}, LOW {codes['LOW']:4d}, {seconds:6.1f} s, moved {moved:.1e}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--process", default="tt", help="process corner when run outside sign-off")
    parser.add_argument("--folder", default="build/trim", help="run folder when run outside sign-off")
    parser.add_argument("--sweep", action="store_true", help="full scale at every TRIM code, outside sign-off, into FOLDER/sweep.txt")
    args = parser.parse_args(argv)

    if "SIGNOFF_HEADER" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd, temp, vled = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VLED"])
    else:
        folder = Path(args.folder)
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = ngspice.standalone_files(folder, args.process)
        vdd, temp, vled = SEARCH_VDD, SEARCH_TEMP, 3.6
        # ngspice reads this from its working folder. These are the settings of
        # sign-off's own runs, so that a run outside it reads what the bench reads.
        (folder / ".spiceinit").write_text("".join(f"set {setting}\n" for setting in SPICE_SETTINGS))

    if args.sweep:
        return sweep(header, netlist, folder)
    if os.environ.get("SIGNOFF_SEED"):
        print("trim: the two copies of the held simulation would draw their mismatch apart, so the bench runs without mismatch", file=sys.stderr)
        return 1

    held = Held(header, netlist, folder)
    try:
        try:
            code, mtrims, steps = procedure(held.read)
            trimmed = held.read(code, mtrims, FULL_CODE)
        finally:
            held.close()
            (folder / "holds.txt").write_text("".join(line + "\n" for line in hold_lines(held.holds)))
        full = run(deck(code, vdd, header, netlist, temp=temp, vled=vled, mtrims=mtrims), folder, "corner")
        lines = step_lines(steps)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print("\n".join(lines))
    print(f"# found TRIM {code}, MTRIM {' '.join(map(str, mtrims))}: {trimmed * 1e3:.4f} mA at code {FULL_CODE}")
    seconds = [hold[-1] for hold in held.holds]
    print(f"# {len(steps)} reads in {len(held.holds)} holds of {HOLD * 1e6:g} us: the first, with the operating point, "
          f"{seconds[0]:.0f} s, the others {sum(seconds[1:]):.0f} s (at most {max(seconds[1:], default=0):.0f} s); "
          f"{sum(usage.ru_utime + usage.ru_stime for usage in used):.0f} CPU seconds in this run")
    print(f"trim_code = {code}")
    for k, mtrim in enumerate(mtrims):
        print(f"mtrim_{k} = {mtrim}")
    print(f"zero_ua = {next(step[3] for step in steps if step[2] == 0) * 1e6:.6g}")
    print(f"trimmed_fs_ma = {trimmed * 1e3:.6g}")
    print(f"fs_ma = {full * 1e3:.6g}")
    print(f"fs_error_pct = {(full - TARGET) / TARGET * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
