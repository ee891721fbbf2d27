#!/usr/bin/env python3
"""Production trim of bretrim's full scale, as a tester runs it, here on the transistors.

Steps: force code 1023, hold the pin at 1.5 V, measure the pin current, and find
TRIM[4:0] by successive approximation from the MSB, then take whichever of the
last code and its upper neighbour lies closer to 25.6 mA.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import mapping, ngspice  # noqa: E402

TARGET = 25.6e-3  # A
BITS = 5
FORCED_PIN = 1.5  # V, the tester's forced pin voltage
SEARCH_VDD, SEARCH_TEMP = 1.8, 27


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


# TRANSISTOR MEASUREMENT

def deck(trim, vdd, header, netlist, temp=None, vled=None):
    """One operating point of the core at code 1023. With vled the LED model loads the pin, else 1.5 V is forced."""
    lines = [f"* bretrim trim step, TRIM = {trim}", f'.include "{header}"']
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f'.include "{ROOT}/spice/bretrim.sp"', f'.include "{netlist}"',
              f"VDD VDD 0 {vdd}", "IREF IREF 0 16u", "RREF IREF 0 20meg"]
    for bit in range(BITS):
        lines += [f"VT{bit} NT{bit} 0 {vdd if trim >> bit & 1 else 0}", f"RT{bit} NT{bit} TRIM{bit} 1k"]
    controls = mapping.controls(1023)
    for name, level in controls.items():
        lines += [f"V{name} N{name} 0 {vdd if level else 0}", f"R{name} N{name} {name} 1k"]
    if vled is None:
        lines.append(f"VPIN ILED 0 {FORCED_PIN}")
    else:
        lines += [f'.include "{ROOT}/tests/cases/led_model.sp"', f"VLED LEDSUP 0 {vled}",
                  "RLED LEDSUP ANODE 0.2", "XLED ANODE ILED bretrim_led", "VPIN PIN ILED 0"]
    pins = " ".join(["VDD 0 IREF", *(f"TRIM{bit}" for bit in range(BITS)), *controls, "PIN" if vled is not None else "ILED"])
    lines += [f"XDUT {pins} bretrim_core", ".control", "op", "let pin_current = -i(vpin)", "print pin_current", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder, name):
    return parse_current(ngspice.run(text, folder, name), 0, folder / f"{name}.log")


def parse_current(log, returncode, where="ngspice"):
    ngspice.check(log, returncode, where)
    value = ngspice.printed(log, "pin_current", where)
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

    if args.sweep:
        return sweep(header, netlist, folder)

    try:
        code, steps = search(lambda trim: run(deck(trim, SEARCH_VDD, header, netlist, temp=SEARCH_TEMP), folder, f"search_{trim:02d}"))
        full = run(deck(code, vdd, header, netlist, temp=temp, vled=vled), folder, "corner")
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for trial, current in steps:
        print(f"# TRIM {trial:2d}: {current * 1e3:.4f} mA at {FORCED_PIN} V, {SEARCH_VDD} V, {SEARCH_TEMP} C")
    print(f"trim_code = {code}")
    print(f"search_fs_ma = {dict(steps)[code] * 1e3:.6g}")
    print(f"fs_ma = {full * 1e3:.6g}")
    print(f"fs_error_pct = {(full - TARGET) / TARGET * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
