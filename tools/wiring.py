#!/usr/bin/env python3
"""Checks, on the whole macro with its gate-level decoder, that every source's current
reaches the mirror input or dump node that the mapping plans for it.

The codes that tell the wiring apart: each LSB bit alone (1 to 32), and both ends of
every segment (64k and 64k + 63). Each code is held for two clocks; the last 50 ns
of the second give the currents of the four mirror input devices and the four dump
sinks, which are compared with the mapping's units plus each node's 2 uA bias leg.
The codes run in three simulations, each from reset, side by side where the
machine's cores and memory have room.
"""

import bisect
import math
import os
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import mapping, ngspice  # noqa: E402

CODES = [0, 1, 2, 4, 8, 16, 32, 63] + [code for k in range(1, 16) for code in (64 * k, 64 * k + 63)]
PERIOD = 100e-9
HOLD = 2  # clocks a code
START = 300e-9  # after reset
BIAS_UNITS = {"IN": 2, "D": 8}  # pre-bias leg of each mirror, keep-alive leg of each regulator
UNIT = 1e-6  # A, IREF / 16 at the default trim
TOLERANCE_UNITS, TOLERANCE_SHARE = 0.5, 0.03
WINDOW = 50e-9
MAX_STEP = 10e-9  # s, a 2 ns limit moved no read by more than 0.08 units
# With the default chgtol of 1e-14 C and 10 ns steps, the falling clock edge in the
# second clock of code 511 flipped the LSEL4_1 flop, and IN1 read 13 units under plan.
# 1e-15 holds it, and 1e-16 moved no read by more than 0.02 units.
OPTIONS = "klu chgtol=1e-15"
PARTS = 3
PART_MEMORY = 3.5e9  # bytes, about 2.5 GB a run of the whole macro and a margin

# PROBES
# The device whose drain current is the node's current at DC.
PROBES = {f"IN{k}": f"@m.xdut.xcore.xom{k}.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]" for k in range(4)}
PROBES |= {f"D{k}": f"@m.xdut.xcore.xdr{k}.xms.msky130_fd_pr__nfet_01v8[id]" for k in range(4)}


class WiringError(Exception):
    pass


def load_edge(index):
    """The rising clock edge that loads the index-th code."""
    return START + index * HOLD * PERIOD


def part_codes(part):
    """The part-th of PARTS runs of consecutive CODES."""
    size = -(-len(CODES) // PARTS)
    return CODES[part * size:(part + 1) * size]


def code_waves(vdd, codes=CODES):
    """PWL text for CODE0..CODE9: each code is put on the bus half a clock before its edge."""
    waves = []
    for bit in range(10):
        points, level = [(0.0, 0.0)], 0
        for index, code in enumerate(codes):
            new = code >> bit & 1
            if new != level:
                change = load_edge(index) - PERIOD / 2
                points += [(change, level * vdd), (change + 1e-9, new * vdd)]
                level = new
        waves.append("PWL(" + " ".join(f"{time:.4g} {volts:g}" for time, volts in points) + ")")
    return waves


def deck(header, netlist, vdd, vled, codes=CODES, waves="wiring_wave.txt"):
    stop = load_edge(len(codes))
    kit_cells = f"{os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines = ["* bretrim wiring", f'.include "{header}"', f'.include "{ROOT}/spice/bretrim.sp"', f'.include "{netlist}"',
             f'.include "{ROOT}/build/bretrim_decoder.sp"', f'.include "{kit_cells}"', f'.include "{ROOT}/tests/cases/led_model.sp"',
             f"VDD VDD 0 {vdd}", "IREF IREF 0 16u", "RREF IREF 0 20meg",
             f"VLED LEDSUP 0 {vled}", "RLED LEDSUP ANODE 0.2", "XLED ANODE ILED bretrim_led",
             "VT0 NT0 0 0", f"VT4 NT4 0 {vdd}", *(f"RT{bit} NT{0 if bit < 4 else 4} TRIM{bit} 1k" for bit in range(5)),
             *mapping.mirror_trim_sources(vdd),
             f"VCLK NCLK 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)", "RCLK NCLK CLK 100",
             f"VRST NRST 0 PWL(0 0 130n 0 131n {vdd})", "RRST NRST RST_N 100"]
    for bit, wave in enumerate(code_waves(vdd, codes)):
        lines += [f"VC{bit} NC{bit} 0 {wave}", f"RC{bit} NC{bit} CODE{bit} 100"]
    lines += ["XDUT VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 " + " ".join(mapping.mirror_trim_pins()) + " CLK RST_N " + " ".join(f"CODE{bit}" for bit in range(10)) + " ILED bretrim",
              ".save " + " ".join(PROBES.values()),
              f".option {OPTIONS}", ".control", f"tran 0.5n {stop:.4g} 0 {MAX_STEP * 1e9:g}n", f"wrdata {waves} " + " ".join(PROBES.values()), "rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waves(text, columns):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise WiringError(f"wave line {number} is not numbers") from None
        if not all(map(math.isfinite, words)):
            raise WiringError(f"wave line {number} holds a value that is not finite")
        if len(words) != 2 * columns:
            raise WiringError(f"wave line {number} has {len(words)} numbers, not {2 * columns}")
        if rows and words[0] < rows[-1][0]:
            raise WiringError(f"wave line {number} goes back in time")
        rows.append([words[0], *words[1::2]])
    if len(rows) < 2:
        raise WiringError("no waves")
    return [list(column) for column in zip(*rows)]


def bias_units(node):
    return BIAS_UNITS[node.rstrip("0123456789")]


def window_mean(time, value, start, stop):
    """Mean of the wave from start to stop, linear between its samples."""
    if not time[0] <= start < stop <= time[-1]:
        raise WiringError(f"the waves do not cover {start:g} to {stop:g} s")
    area = 0.0
    first = max(bisect.bisect_right(time, start) - 1, 0)
    for index in range(first, len(time) - 1):
        before, after = time[index], time[index + 1]
        if before >= stop:
            break
        low, high = max(before, start), min(after, stop)
        if high > low:
            slope = (value[index + 1] - value[index]) / (after - before)
            area += (value[index] + slope * ((low + high) / 2 - before)) * (high - low)
    return area / (stop - start)


def check(waves, codes=CODES):
    """(misrouted, checked, worst): counts of node currents off the plan, and the worst miss in units."""
    time, *currents = waves
    misrouted, checked, worst = 0, 0, 0.0
    for index, code in enumerate(codes):
        end = load_edge(index + 1) - 2e-9  # before the next code can move anything
        planned = mapping.units(code)
        for node, current in zip(PROBES, currents):
            measured = abs(window_mean(time, current, end - WINDOW, end)) / UNIT
            expected = planned[node] + bias_units(node)
            miss = abs(measured - expected)
            worst = max(worst, miss)
            checked += 1
            if miss > TOLERANCE_UNITS + TOLERANCE_SHARE * expected:
                misrouted += 1
                print(f"# code {code}: {node} carries {measured:.2f} units, planned {expected}")
    return misrouted, checked, worst


def available_memory(meminfo):
    """MemAvailable of /proc/meminfo, in bytes."""
    for line in meminfo.splitlines():
        words = line.split()
        if words[:1] == ["MemAvailable:"] and len(words) == 3 and words[2] == "kB" and words[1].isdigit():
            return int(words[1]) * 1024
    raise WiringError("no MemAvailable line in /proc/meminfo")


def run_parts(run_part, memory=lambda: available_memory(Path("/proc/meminfo").read_text()), cores=lambda: len(os.sched_getaffinity(0))):
    """run_part(part) for every part; a part starts beside the others only where a core is free and memory has room."""
    with ThreadPoolExecutor(PARTS) as pool:
        started = []
        for part in range(PARTS):
            busy = {future for future in started if not future.done()}
            while busy and (len(busy) >= cores() or memory() < PART_MEMORY):
                _, busy = wait(busy, return_when=FIRST_COMPLETED)
            started.append(pool.submit(run_part, part))
        return [future.result() for future in started]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vled = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VLED"])
    except KeyError as missing:
        print(f"wiring: sign-off sets {missing}; run it as a sign-off bench", file=sys.stderr)
        return 1
    try:
        def run_part(part):
            codes, waves = part_codes(part), f"wiring_wave_{part}.txt"
            ngspice.run(deck(header, netlist, vdd, vled, codes, waves), folder, f"wiring_{part}", timeout=3600)
            return check(read_waves((folder / waves).read_text(), len(PROBES)), codes)

        results = run_parts(run_part)
        misrouted, checked = sum(result[0] for result in results), sum(result[1] for result in results)
        worst = max(result[2] for result in results)
    except (OSError, WiringError, ngspice.SimulationError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"misrouted = {misrouted}")
    print(f"checked_nodes = {checked}")
    print(f"worst_miss_units = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
