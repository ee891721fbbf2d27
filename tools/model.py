#!/usr/bin/env python3
"""Runs the real-number model of bretrim (model/bretrim.sv) in Icarus and reads its figures.

The parameter file holds one entry a line, `name value` or `name index value`, in SI
units, with `#` starting a comment. Every entry must be given exactly once.
"""

import argparse
import math
import numbers
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "bretrim.sv", ROOT / "model" / "bretrim_tb.sv", ROOT / "rtl" / "bretrim_decoder.sv"]
CODES = 1024
TRIM_CODES = range(32)
SCALARS = ("iref_ref", "trim_ref", "vref")
GROUPS = tuple(f"S{j}" for j in range(1, 16)) + tuple(f"B{i}" for i in range(6)) + ("SPARE",)
PER_MIRROR = ("ratio", "prebias", "conductance")
MIRRORS = 4
COMPILE_SECONDS, RUN_SECONDS = 60, 60

# ASCII digits only, as the model's own loader reads them
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
LINE = re.compile(r"([0-9]+) (\S+)")


class ModelError(Exception):
    pass


# PARAMETER FILE

def nominal_parameters():
    """Every unit 1 uA, ratio 25, pre-bias 2 uA, no pin conductance."""
    return {
        "iref_ref": 16e-6,
        "trim_ref": 16,
        "group": {**{f"S{j}": 64e-6 for j in range(1, 16)}, **{f"B{i}": 2 ** i * 1e-6 for i in range(6)}, "SPARE": 1e-6},
        "ratio": [25.0] * MIRRORS,
        "prebias": [2e-6] * MIRRORS,
        "conductance": [0.0] * MIRRORS,
        "vref": 1.5,
    }


def _entries():
    """(key, where in the dictionary) for every entry of a parameter file, in file order."""
    entries = [("iref_ref", ("iref_ref", None)), ("trim_ref", ("trim_ref", None))]
    entries += [(f"group {name}", ("group", name)) for name in GROUPS]
    entries += [(f"{name} {k}", (name, k)) for name in PER_MIRROR for k in range(MIRRORS)]
    entries.append(("vref", ("vref", None)))
    return entries


def _check_values(params, where):
    if params["iref_ref"] <= 0:
        raise ModelError(f"{where}: iref_ref must be positive")
    trim_ref = params["trim_ref"]
    if trim_ref != int(trim_ref) or int(trim_ref) not in TRIM_CODES:
        raise ModelError(f"{where}: trim_ref must be a TRIM code, 0 to 31")
    params["trim_ref"] = int(trim_ref)
    return params


def read_parameters(path):
    """The parameter file as {"iref_ref", "trim_ref", "group": {name: A}, "ratio", "prebias", "conductance", "vref"}."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read parameter file {path}: {error}") from None

    known = dict(_entries())
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) not in (2, 3):
            raise ModelError(f"{path} line {number}: expected 'name value' or 'name index value'")
        key, value = " ".join(words[:-1]), words[-1]
        if key not in known:
            raise ModelError(f"{path} line {number}: unknown entry '{key}'")
        if key in found:
            raise ModelError(f"{path} line {number}: '{key}' given twice")
        if not NUMBER.fullmatch(value):
            raise ModelError(f"{path} line {number}: '{value}' is not a number")
        if not math.isfinite(float(value)):
            raise ModelError(f"{path} line {number}: '{value}' is not finite")
        found[key] = float(value)

    missing = [key for key in known if key not in found]
    if missing:
        more = f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""
        raise ModelError(f"{path}: '{missing[0]}' is missing{more}")

    params = {"group": {}, **{name: [None] * MIRRORS for name in PER_MIRROR}}
    for key, (name, index) in known.items():
        if index is None:
            params[name] = found[key]
        else:
            params[name][index] = found[key]
    return _check_values(params, path)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{what} is {value!r}, not a finite number")
    return value


def write_parameters(path, params):
    """Writes a parameter file that read_parameters() and the model's loader take back exactly."""
    if not isinstance(params, dict) or set(params) != {*SCALARS, "group", *PER_MIRROR}:
        raise ModelError(f"parameters must have exactly the keys {', '.join((*SCALARS, 'group', *PER_MIRROR))}")
    if not isinstance(params["group"], dict) or set(params["group"]) != set(GROUPS):
        raise ModelError(f"group must have exactly {', '.join(GROUPS)}")
    for name in PER_MIRROR:
        if not isinstance(params[name], (list, tuple)) or len(params[name]) != MIRRORS:
            raise ModelError(f"{name} must list {MIRRORS} values")

    checked = {name: _number(params[name], name) for name in SCALARS}
    checked["group"] = {name: _number(value, f"group {name}") for name, value in params["group"].items()}
    checked |= {name: [_number(value, f"{name} {k}") for k, value in enumerate(params[name])] for name in PER_MIRROR}
    checked = _check_values(checked, "parameters")

    lines = []
    for key, (name, index) in _entries():
        value = checked[name] if index is None else checked[name][index]
        lines.append(f"{key} {value if name == 'trim_ref' else repr(float(value))}")
    Path(path).write_text("\n".join(lines) + "\n")


# ICARUS RUN

def _compile(folder):
    """Compiles the model and its testbench into folder."""
    image = folder / "bretrim_tb.vvp"
    # The decoder has no timescale of its own, and the model must wake on any word of its parameter arrays.
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-sensitivity-entire-array",
               "-s", "bretrim_tb", "-o", str(image), *map(str, SOURCES)]
    image.unlink(missing_ok=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"iverilog failed: {error}") from None
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise ModelError(f"iverilog failed, see {folder / 'compile.log'}")
    return image


def parse_currents(text, where="model output"):
    """The pin currents of a `code current` listing, which must hold codes 0 to 1023 in order."""
    lines = text.splitlines()
    if len(lines) != CODES:
        raise ModelError(f"{where}: {len(lines)} lines, expected {CODES}")
    currents = []
    for code, line in enumerate(lines):
        match = LINE.fullmatch(line)
        if not match or int(match[1]) != code or not NUMBER.fullmatch(match[2]):
            raise ModelError(f"{where}: line {code + 1} is not '{code} current': {line!r}")
        value = float(match[2])
        if not math.isfinite(value):
            raise ModelError(f"{where}: current at code {code} is not finite")
        currents.append(value)
    return currents


def run_model(params_path, folder, trim=16, vpin=1.5, *, vdd=1.8, iref=16e-6):
    """Pin currents at codes 0 to 1023, in code order, from one Icarus run."""
    if isinstance(trim, bool) or not isinstance(trim, numbers.Integral) or int(trim) not in TRIM_CODES:
        raise ModelError(f"trim {trim!r} is not a TRIM code, 0 to 31")
    trim = int(trim)
    for name, value in (("vpin", vpin), ("vdd", vdd), ("iref", iref)):
        _number(value, name)
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise ModelError(f"parameter file {params_path} is missing")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = _compile(folder)

    out = folder / f"currents_trim{trim}_vpin{vpin!r}.txt"
    out.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+params={params_path}", f"+out={out.resolve()}",
               f"+trim={trim}", f"+vpin={float(vpin)!r}", f"+vdd={float(vdd)!r}", f"+iref={float(iref)!r}"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"vvp failed: {error}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    # vvp exits 0 after some runtime errors, so its messages count as well.
    errors = [line for line in log.splitlines() if re.match(r"\s*(FATAL|ERROR)\b", line)]
    if done.returncode != 0 or errors:
        raise ModelError(f"model run failed: {(errors or [log.strip()])[0]}")
    if not out.exists():
        raise ModelError(f"model run wrote no {out}")
    return parse_currents(out.read_text(), str(out))


# FIGURES

def _checked_currents(currents):
    if len(currents) != CODES:
        raise ModelError(f"{len(currents)} currents, expected {CODES}")
    for code, value in enumerate(currents):
        _number(value, f"current at code {code}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise ModelError("the current does not rise from code 0 to code 1023")
    return lsb


def inl_lsb(currents):
    """INL of each code in LSB, against the line through codes 0 and 1023."""
    lsb = _checked_currents(currents)
    return [(current - currents[0]) / lsb - code for code, current in enumerate(currents)]


def dnl_lsb(currents):
    """DNL in LSB of each step, entry n being the step from code n to code n + 1 (1023 entries)."""
    lsb = _checked_currents(currents)
    return [(upper - lower) / lsb - 1 for lower, upper in zip(currents, currents[1:])]


def inl_max_lsb(currents):
    return max(abs(value) for value in inl_lsb(currents))


def dnl_max_lsb(currents):
    return max(abs(value) for value in dnl_lsb(currents))


def agreement_pct(model_current, transistor_current):
    """Model error against the transistors, in percent of the transistor current."""
    _number(model_current, "model current")
    _number(transistor_current, "transistor current")
    if not transistor_current > 0:
        raise ModelError(f"transistor current {transistor_current!r} is not positive")
    return abs(model_current - transistor_current) / transistor_current * 100


def worst_agreement_pct(pairs):
    """Largest agreement_pct over (model, transistor) pairs."""
    figures = [agreement_pct(model_current, transistor_current) for model_current, transistor_current in pairs]
    if not figures:
        raise ModelError("no (model, transistor) pairs to compare")
    return max(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="parameter file")
    parser.add_argument("--trim", type=int, default=16)
    parser.add_argument("--vpin", type=float, default=1.5, help="ILED pin voltage, V")
    parser.add_argument("--folder", default="build/model", help="compile and run folder")
    parser.add_argument("--out", help="copy of the `code current` listing")
    args = parser.parse_args(argv)

    try:
        currents = run_model(args.params, args.folder, trim=args.trim, vpin=args.vpin)
        inl, dnl = inl_max_lsb(currents), dnl_max_lsb(currents)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text("".join(f"{code} {current!r}\n" for code, current in enumerate(currents)))
    print(f"inl_max_lsb = {inl:.6g}")
    print(f"dnl_max_lsb = {dnl:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
