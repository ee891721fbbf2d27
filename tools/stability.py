#!/usr/bin/env python3
"""Loop gain and phase margin of every feedback loop of bretrim, in the whole core.

Each loop is broken by a Tian probe (a series voltage source and a shunt current
source, both zero at DC) inserted into a copy of its block's netlist, so the
blocks themselves are simulated as sign-off supplies them. The core runs at
code 0 and code 1023, which give every loop its least and its greatest current;
--codes names other codes, such as the segment and mirror boundaries.
"""

import argparse
import cmath
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import mapping, ngspice  # noqa: E402

# LOOPS
# (block, loop, instance, node index, side): the instance's node is cut from the
# rest of its net. side is "driver" where the instance drives the loop there.
LOOPS = [
    ("bretrim_outmirror", "input", "XAIN", -1, "driver"),
    ("bretrim_outmirror", "boost", "XABOOST", -1, "driver"),
    ("bretrim_dumpreg", "regulator", "XMS", 1, "load"),
]
INSTANCES = {"bretrim_outmirror": [f"XOM{k}" for k in range(4)], "bretrim_dumpreg": [f"XDR{k}" for k in range(4)]}
CODES = (0, 1023)
SWEEP = "ac dec 10 1k 2g"  # 10 a decade reads a smooth loop's margin within 0.05 degrees


class StabilityError(Exception):
    pass


# NETLIST SURGERY

def logical_lines(text):
    return text.replace("\r", "").replace("\n+", " ").split("\n")


def subcircuit(text, name):
    """The lines of .subckt name ... .ends, joined."""
    lines, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        if inside:
            lines.append(line)
            if words[:1] and words[0].lower() == ".ends":
                return lines
    raise StabilityError(f"no subcircuit {name}")


def split_instance(line):
    """(name, nodes, model, parameters) of an X or M line. An end-of-line comment is dropped."""
    words = re.split(r"\s[;$]", " " + line, maxsplit=1)[0].split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    last = plain[-1]
    if "=" in " ".join(words[1:last + 1]):
        raise StabilityError(f"can't read the instance line {line!r}")
    return words[0], words[1:last], words[last], words[last + 1:]


def probed_block(text, block):
    """A copy of the block with every listed loop cut; it gains two ports a loop, (load, driver)."""
    lines = subcircuit(text, block)
    ports = []
    for loop_block, loop, instance, index, side in LOOPS:
        if loop_block != block:
            continue
        found = [number for number, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == instance.lower()]
        if len(found) != 1:
            raise StabilityError(f"{block} has {len(found)} instances named {instance}")
        name, nodes, model, parameters = split_instance(lines[found[0]])
        net, cut = nodes[index], f"probe_{loop}_cut"
        nodes[index] = cut
        lines[found[0]] = " ".join([name, *nodes, model, *parameters])
        ports += [net, cut] if side == "driver" else [cut, net]
    header = lines[0].split()
    lines[0] = " ".join([header[0], f"{block}_probe", *header[2:], *ports])
    lines[-1] = ".ends"
    return "\n".join(lines)


def probed_core(text):
    """bretrim_core with its mirrors and regulators swapped for probed copies, the probes' nets made ports."""
    lines = subcircuit(text, "bretrim_core")
    extra = []
    for number, line in enumerate(lines):
        words = line.split()
        for block, instances in INSTANCES.items():
            if words and words[0] in instances and words[-1] == block:
                nets = [f"{words[0]}_{loop}_{end}" for loop_block, loop, *_ in LOOPS if loop_block == block for end in ("l", "d")]
                lines[number] = " ".join([*words[:-1], *nets, f"{block}_probe"])
                extra += nets
    if len(extra) != 2 * sum(len(INSTANCES[block]) for block, *_ in LOOPS):
        raise StabilityError(f"found {len(extra) // 2} of the core's probed loops")
    header = lines[0].split()
    lines[0] = " ".join([header[0], "bretrim_core_probe", *header[2:], *extra])
    return "\n".join(lines), extra


def probes():
    """(label, load net, driver net) for every loop of every instance."""
    return [(f"{instance}_{loop}", f"{instance}_{loop}_l", f"{instance}_{loop}_d")
            for block, loop, *_ in LOOPS for instance in INSTANCES[block]]


def deck(code, header, netlist, vdd, vled, labels=None, nodeset=None):
    """The probed core at one code. With labels, Tian's runs of those loops from the nodeset;
    without, one operating point written to op_CODE.raw."""
    blocks = Path(netlist).read_text()
    core, extra = probed_core((ROOT / "spice" / "bretrim.sp").read_text())
    lines = [f"* bretrim loop gains at code {code}", f'.include "{header}"', f'.include "{netlist}"',
             probed_block(blocks, "bretrim_outmirror"), probed_block(blocks, "bretrim_dumpreg"), core,
             f'.include "{ROOT}/tests/cases/led_model.sp"',
             f"VDD VDD 0 {vdd}", "IREF IREF 0 16u", "RREF IREF 0 20meg",
             f"VLED LEDSUP 0 {vled}", "RLED LEDSUP ANODE 0.2", "XLED ANODE ILED bretrim_led",
             "VT0 NT0 0 0", f"VT4 NT4 0 {vdd}", *(f"RT{bit} NT{0 if bit < 4 else 4} TRIM{bit} 1k" for bit in range(5)),
             *mapping.mirror_trim_sources(vdd)]
    controls = mapping.controls(code)
    for name, level in controls.items():
        lines += [f"V{name} N{name} 0 {vdd if level else 0}", f"R{name} N{name} {name} 1k"]
    for label, load, driver in probes():
        lines += [f"VI_{label} {load} {driver} DC 0 AC 0", f"II_{label} 0 {load} DC 0 AC 0"]
    pins = ["VDD", "0", "IREF", *(f"TRIM{bit}" for bit in range(5)), *mapping.mirror_trim_pins(), *controls, "ILED", *extra]
    lines.append(f"XDUT {' '.join(pins)} bretrim_core_probe")

    # Each AC run solves its own operating point, which costs most of the run: KLU
    # takes it from about 25 s to 7 s, and reads the same loop gain.
    lines.append(".option klu")
    lines += [f".nodeset v({node})={value:.9g}" for node, value in (nodeset or {}).items()]

    # The AC runs keep the probes' vectors alone: every node of 24 sweeps took the run to 4 GB.
    probed = [(label, load) for label, load, _ in probes() if labels is not None and label in labels]
    if probed:
        lines.append(".save " + " ".join(f"v({load}) i(vi_{label})" for label, load in probed))
    lines += [".control", "set numdgt=10"]
    if labels is None:
        lines += ["set filetype=ascii", "op", f"write op_{code}.raw"]
    for number, (label, load, _) in enumerate(probe for probe in probes() if labels is not None and probe[0] in labels):
        lines += tian_commands(f"vi_{label}", f"ii_{label}", load, f"ac{2 * number + 1}", f"loop_{code}_{label}.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_operating_point(path):
    """{node: volts} from an ASCII raw file of one operating point; currents and device-internal nodes are left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StabilityError(f"no operating point: {error}") from None
    if "\nVariables:\n" not in text or "\nValues:\n" not in text:
        raise StabilityError(f"{path} is not an ASCII raw file")
    head, values = text.split("\nValues:\n", 1)
    names = []
    for line in head.split("\nVariables:\n", 1)[1].splitlines():
        words = line.split()
        if words:
            if len(words) != 3 or words[0] != str(len(names)):
                raise StabilityError(f"{path}: can't read the variable line {line.strip()!r}")
            names.append((words[1], words[2]))
    numbers = values.split()
    if not names or len(numbers) != len(names) + 1 or numbers[0] != "0":
        raise StabilityError(f"{path} holds {len(numbers)} values for {len(names)} variables, not one point")
    voltages = {}
    for (name, kind), word in zip(names, numbers[1:]):
        try:
            value = float(word)
        except ValueError:
            raise StabilityError(f"{path}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise StabilityError(f"{path}: {name} is {word}")
        if kind == "voltage" and name.startswith("v(") and name.endswith(")") and "#" not in name:
            voltages[name[2:-1]] = value
    if not voltages:
        raise StabilityError(f"{path} holds no node voltage")
    return voltages


def tian_commands(voltage, current, load, first, output):
    """Control lines for one loop: a run with the series source, one with the shunt source, then
    Tian's loop gain written to output. first is the plot that ngspice gives the first run."""
    return [f"alter {voltage} acmag=1", SWEEP, f"let v1 = v({load})", f"let i1 = i({voltage})",
            f"alter {voltage} acmag=0", f"alter {current} acmag=1", SWEEP,
            f"let loop = -1/(1-1/(2*({first}.i1*v({load})-{first}.v1*i({voltage}))+{first}.v1+i({voltage})))",
            f"wrdata {output} loop", f"alter {current} acmag=0"]


# PHASE MARGIN

def phase_margin(frequency, gain):
    """Least phase margin in degrees over the unity-gain crossings of a loop gain.

    The gain is taken with the sign where a negative-feedback loop reads positive at
    low frequency. A loop whose low-frequency gain is negative has -180.

    The phase is followed from its low-frequency value. Where it has fallen at the
    crossing (the usual loop), the margin is 180 degrees plus that phase. Where it has
    risen, the opened loop has a right-half-plane pole: the dump regulator at its least
    current has one, because cutting the sink's gate leaves the compensation capacitor
    and the OTA as a local positive loop. Such a loop is stable only if it passes the
    -1 point's angle before it crosses unity, so its margin is the phase minus 180.
    """
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise StabilityError("the loop gain has fewer than two points")
    if not all(f1 > f0 for f0, f1 in zip(frequency, frequency[1:])):
        raise StabilityError("frequency does not increase")
    if abs(gain[0]) <= 1:
        raise StabilityError(f"the loop gain at {frequency[0]:g} Hz is {abs(gain[0]):.3g}, below 1: no loop there")
    phase = [cmath.phase(gain[0])]
    for value in gain[1:]:
        step = cmath.phase(value) - phase[-1]
        phase.append(phase[-1] + (step + math.pi) % (2 * math.pi) - math.pi)
    if abs(phase[0]) > math.pi / 2:
        return -180.0
    margins = []
    for index in range(1, len(gain)):
        a, b = abs(gain[index - 1]), abs(gain[index])
        if (a - 1) * (b - 1) <= 0 and a != b:
            share = math.log(a) / (math.log(a) - math.log(b))
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            degrees = math.degrees(crossing)
            margins.append(180 + degrees if degrees <= 0 else degrees - 180)
    if not margins:
        raise StabilityError(f"the loop gain never falls to 1 below {frequency[-1]:g} Hz")
    return min(margins)


def read_loop(path):
    """(frequency, complex gain) from wrdata of a complex vector: frequency, real, imaginary."""
    frequency, gain = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise StabilityError(f"{path} line {number} is not numbers") from None
        if len(words) != 3 or not all(map(math.isfinite, words)):
            raise StabilityError(f"{path} line {number} is not frequency, real, imaginary")
        frequency.append(words[0])
        gain.append(complex(words[1], words[2]))
    return frequency, gain


def parse_codes(text):
    """Codes from a list with commas, such as '63,64,255,256'; each 0 to 1023, none twice."""
    try:
        codes = tuple(int(word) for word in text.split(","))
    except ValueError:
        raise StabilityError(f"codes {text!r} are not whole numbers with commas between them") from None
    if not all(0 <= code <= 1023 for code in codes) or len(set(codes)) != len(codes):
        raise StabilityError(f"codes {text!r} must each be 0 to 1023, and none twice")
    return codes


TRANSIENT_OP = "Transient op started"
GROUPS = 3  # Tian runs a code, side by side


def checked_run(text, folder, name):
    log = ngspice.run(text, folder, name, timeout=3600)
    # A failed operating point becomes a transient one, which can leave the switch
    # latches metastable, and Tian's two runs may then not share one solution.
    if TRANSIENT_OP in log:
        raise StabilityError(f"an operating point fell back to a transient one, see {folder / f'{name}.log'}")
    return log


def operating_point(code, folder, header, netlist, vdd, vled):
    """Every node voltage of the probed core at one code, from one operating point."""
    try:
        checked_run(deck(code, header, netlist, vdd, vled), folder, f"op_{code}")
    except StabilityError as error:
        raise StabilityError(f"code {code}: {error}") from None
    return read_operating_point(folder / f"op_{code}.raw")


def group_labels(group, groups=GROUPS):
    """The loop labels of one group; the groups split the probes evenly and in order."""
    labels = [label for label, _, _ in probes()]
    size = -(-len(labels) // groups)
    return labels[group * size:(group + 1) * size]


def run_group(code, group, nodeset, folder, header, netlist, vdd, vled, groups=GROUPS):
    """Margins of one group of loops at one code, keyed LOOP_CODE. Every AC run starts its operating
    point from the nodeset, so it converges at once instead of stepping gmin again."""
    labels = group_labels(group, groups)
    try:
        checked_run(deck(code, header, netlist, vdd, vled, labels, nodeset), folder, f"stability_{code}_{group}")
    except StabilityError as error:
        raise StabilityError(f"code {code}: {error}") from None
    return {f"{label}_{code}".lower(): phase_margin(*read_loop(folder / f"loop_{code}_{label}.txt")) for label in labels}


def parse_jobs(text):
    """How many codes run at once: a whole number from 1."""
    if not text.isdigit() or int(text) < 1:
        raise StabilityError(f"jobs {text!r} must be a whole number from 1")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of every loop of bretrim in the whole core.")
    parser.add_argument("--codes", default=",".join(map(str, CODES)), help="codes to run, with commas between them")
    parser.add_argument("--jobs", default="1", help="codes simulated at once")
    arguments = parser.parse_args(argv)
    try:
        codes, jobs = parse_codes(arguments.codes), parse_jobs(arguments.jobs)
    except StabilityError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vled = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VLED"])
    except KeyError as missing:
        print(f"stability: sign-off sets {missing}; run it as a sign-off bench", file=sys.stderr)
        return 1

    # Figures keep the order of --codes, whichever run finishes first. The operating
    # points run side by side, then every group of every code.
    # A single job probes every loop of a code in one run, since each run holds about 2 GB.
    margins = {}
    groups = GROUPS if jobs > 1 else 1
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        try:
            points = [pool.submit(operating_point, code, folder, header, netlist, vdd, vled) for code in codes]
            runs = [[pool.submit(run_group, code, group, point.result(), folder, header, netlist, vdd, vled, groups)
                     for group in range(groups)] for code, point in zip(codes, points)]
            for code_runs in runs:
                for run in code_runs:
                    margins.update(run.result())
        except (OSError, StabilityError, ngspice.SimulationError) as error:
            pool.shutdown(cancel_futures=True)
            print(f"stability: {error}", file=sys.stderr)
            return 1
    print(f"pm_min_deg = {min(margins.values()):.4g}")
    for name, value in margins.items():
        print(f"pm_{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
