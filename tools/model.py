#!/usr/bin/env python3
"""Runs the real-number model of bretrim (model/bretrim.sv) in Icarus and reads its figures.

The parameter file holds one entry a line, `name value`, `name index value` or, for a
mirror table, `output MIRROR MTRIM POINT value`, in SI units, with `#` starting a comment.
Every entry must be given exactly once. A table gives a mirror's output at the pin voltage
vref for each input current (input 0 to 7, the pre-bias riding on each) at MTRIM 0, 64
and 127.
"""

import argparse
import copy
import math
import numbers
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import mapping, trim  # noqa: E402

SOURCES = [ROOT / "model" / "bretrim.sv", ROOT / "model" / "bretrim_tb.sv", ROOT / "rtl" / "bretrim_decoder.sv"]
CODES = 1024
TRIM_CODES = range(32)
MTRIM_CODES = range(128)
MTRIM_MIDDLE = 64
SCALARS = ("iref_ref", "trim_ref", "vref", "prebias")
GROUPS = tuple(f"S{j}" for j in range(1, 16)) + tuple(f"B{i}" for i in range(6)) + ("SPARE",)
MIRRORS = 4
POINTS = 8  # input currents of each mirror table
TABLE_CODES = (0, 64, 127)  # MTRIM of the three tables
RATIO = 25
COMPILE_SECONDS, RUN_SECONDS = 60, 60

# ASCII digits only, as the model's own loader reads them
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
LINE = re.compile(r"([0-9]+) (\S+)")


class ModelError(Exception):
    pass


# PARAMETER FILE

def nominal_parameters():
    """Every unit 1 uA and every mirror 25 x (input + 2 uA) at each MTRIM, no pin conductance."""
    inputs = [0.0, 16e-6, 32e-6, 64e-6, 128e-6, 192e-6, 256e-6, 296e-6]
    return {
        "iref_ref": 16e-6,
        "trim_ref": 16,
        "vref": 1.5,
        "prebias": 2e-6,
        "group": {**{f"S{j}": 64e-6 for j in range(1, 16)}, **{f"B{i}": 2 ** i * 1e-6 for i in range(6)}, "SPARE": 1e-6},
        "conductance": [0.0] * MIRRORS,
        "input": inputs,
        "output": [[[RATIO * (current + 2e-6) for current in inputs] for _ in TABLE_CODES] for _ in range(MIRRORS)],
    }


def _entries():
    """(key, where in the dictionary) for every entry of a parameter file, in file order."""
    entries = [(name, (name,)) for name in SCALARS]
    entries += [(f"group {name}", ("group", name)) for name in GROUPS]
    entries += [(f"conductance {k}", ("conductance", k)) for k in range(MIRRORS)]
    entries += [(f"input {i}", ("input", i)) for i in range(POINTS)]
    entries += [(f"output {k} {code} {i}", ("output", k, table, i))
                for k in range(MIRRORS) for table, code in enumerate(TABLE_CODES) for i in range(POINTS)]
    return entries


def _get(params, where):
    value = params
    for step in where:
        value = value[step]
    return value


def _check_values(params, where):
    if params["iref_ref"] <= 0:
        raise ModelError(f"{where}: iref_ref must be positive")
    trim_ref = params["trim_ref"]
    if trim_ref != int(trim_ref) or int(trim_ref) not in TRIM_CODES:
        raise ModelError(f"{where}: trim_ref must be a TRIM code, 0 to 31")
    params["trim_ref"] = int(trim_ref)
    if params["prebias"] <= 0:
        raise ModelError(f"{where}: prebias must be positive")
    inputs = params["input"]
    if inputs[0] < 0:
        raise ModelError(f"{where}: input 0 must not be negative")
    for i in range(1, POINTS):
        if inputs[i] <= inputs[i - 1]:
            raise ModelError(f"{where}: input {i} must be above input {i - 1}")
    for k in range(MIRRORS):
        for table, code in enumerate(TABLE_CODES):
            for i in range(POINTS):
                if params["output"][k][table][i] <= 0:
                    raise ModelError(f"{where}: 'output {k} {code} {i}' must be positive")
    return params


def _empty():
    return {"group": {}, "conductance": [None] * MIRRORS, "input": [None] * POINTS,
            "output": [[[None] * POINTS for _ in TABLE_CODES] for _ in range(MIRRORS)]}


def _put(params, where, value):
    target = params
    for step in where[:-1]:
        target = target[step]
    target[where[-1]] = value


def read_parameters(path):
    """The parameter file as the dictionary of nominal_parameters()."""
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
        if len(words) not in (2, 3, 5):
            raise ModelError(f"{path} line {number}: expected 'name value', 'name index value' or 'output mirror code point value'")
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

    params = _empty()
    for key, where in known.items():
        _put(params, where, found[key])
    return _check_values(params, path)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{what} is {value!r}, not a finite number")
    return value


def _shape(params):
    """Fails unless params has exactly the keys and list lengths of nominal_parameters()."""
    keys = {*SCALARS, "group", "conductance", "input", "output"}
    if not isinstance(params, dict) or set(params) != keys:
        raise ModelError(f"parameters must have exactly the keys {', '.join(sorted(keys))}")
    if not isinstance(params["group"], dict) or set(params["group"]) != set(GROUPS):
        raise ModelError(f"group must have exactly {', '.join(GROUPS)}")

    def listed(value, length, what):
        if not isinstance(value, (list, tuple)) or len(value) != length:
            raise ModelError(f"{what} must list {length} values")

    listed(params["conductance"], MIRRORS, "conductance")
    listed(params["input"], POINTS, "input")
    listed(params["output"], MIRRORS, "output")
    for k in range(MIRRORS):
        listed(params["output"][k], len(TABLE_CODES), f"output {k}")
        for table, code in enumerate(TABLE_CODES):
            listed(params["output"][k][table], POINTS, f"output {k} {code}")


def write_parameters(path, params):
    """Writes a parameter file that read_parameters() and the model's loader take back exactly."""
    _shape(params)
    checked = _empty()
    for key, where in _entries():
        _put(checked, where, _number(_get(params, where), key))
    checked = _check_values(checked, "parameters")

    lines = []
    for key, where in _entries():
        value = _get(checked, where)
        lines.append(f"{key} {value if where == ('trim_ref',) else repr(float(value))}")
    Path(path).write_text("\n".join(lines) + "\n")


def scaled_mirrors(params, gains):
    """A copy of params with every table of mirror k multiplied by gains[k]."""
    _shape(params)
    if len(gains) != MIRRORS:
        raise ModelError(f"{len(gains)} mirror gains, expected {MIRRORS}")
    for k, gain in enumerate(gains):
        if not _number(gain, f"gain {k}") > 0:
            raise ModelError(f"gain {k} is {gain!r}, not positive")
    copied = copy.deepcopy(params)
    copied["output"] = [[[value * gains[k] for value in table] for table in params["output"][k]] for k in range(MIRRORS)]
    return copied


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


def _settings(trim, mtrims):
    if isinstance(trim, bool) or not isinstance(trim, numbers.Integral) or int(trim) not in TRIM_CODES:
        raise ModelError(f"trim {trim!r} is not a TRIM code, 0 to 31")
    if not isinstance(mtrims, (list, tuple)) or len(mtrims) != MIRRORS or any(
            isinstance(code, bool) or not isinstance(code, numbers.Integral) or int(code) not in MTRIM_CODES for code in mtrims):
        raise ModelError(f"mirror trims {mtrims!r} are not four MTRIM codes, 0 to 127")
    return int(trim), tuple(int(code) for code in mtrims)


def _prepare(params_path, folder, vpin, vdd, iref):
    for name, value in (("vpin", vpin), ("vdd", vdd), ("iref", iref)):
        _number(value, name)
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise ModelError(f"parameter file {params_path} is missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [f"+params={params_path}", f"+vpin={float(vpin)!r}", f"+vdd={float(vdd)!r}", f"+iref={float(iref)!r}"]
    return folder, _compile(folder), arguments


def _errors(log):
    """The simulator's error lines; vvp exits 0 after some runtime errors, so its messages count as well."""
    return [line for line in log.splitlines() if re.match(r"\s*(FATAL|ERROR)\b", line)]


def run_model(params_path, folder, trim=16, vpin=1.5, *, mtrims=(MTRIM_MIDDLE,) * MIRRORS, vdd=1.8, iref=16e-6, name=None):
    """Pin currents at codes 0 to 1023, in code order, from one Icarus run."""
    trim, mtrims = _settings(trim, mtrims)
    folder, image, arguments = _prepare(params_path, folder, vpin, vdd, iref)

    if name is None:
        name = f"currents_trim{trim}_mtrim{'_'.join(map(str, mtrims))}_vpin{vpin!r}.txt"
    out = folder / name
    out.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), *arguments, f"+out={out}", f"+trim={trim}",
               *(f"+mtrim{k}={code}" for k, code in enumerate(mtrims))]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"vvp failed: {error}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = _errors(log)
    if done.returncode != 0 or errors:
        raise ModelError(f"model run failed: {(errors or [log.strip()])[0]}")
    if not out.exists():
        raise ModelError(f"model run wrote no {out}")
    return parse_currents(out.read_text(), str(out))


class Reader:
    """The model kept running, answering one pin current at a time for (TRIM, MTRIMs, code).

    Use it in a with statement, so that the simulator is stopped.
    """

    def __init__(self, params_path, folder, vpin=1.5, *, vdd=1.8, iref=16e-6):
        folder, image, arguments = _prepare(params_path, folder, vpin, vdd, iref)
        self.log = folder / "serve.log"
        self.lines = []
        try:
            self.process = subprocess.Popen(["vvp", "-n", str(image), *arguments, "+serve"], cwd=folder, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            raise ModelError(f"vvp failed: {error}") from None
        self._answer("ready")

    def _answer(self, word):
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise ModelError(f"model run failed: {(_errors(''.join(self.lines)) or ['the simulator stopped'])[0]}")
            self.lines.append(line)
            if _errors(line):
                self.close()
                raise ModelError(f"model run failed: {line.strip()}")
            if line.split()[:1] == [word]:
                return line.split()[1:]

    def __call__(self, trim, mtrims, code):
        trim, mtrims = _settings(trim, mtrims)
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
            raise ModelError(f"code {code!r} is not 0 to 1023")
        try:
            self.process.stdin.write(f"{trim} {' '.join(map(str, mtrims))} {int(code)}\n")
            self.process.stdin.flush()
        except (OSError, ValueError) as error:
            raise ModelError(f"model run failed: {error}") from None
        words = self._answer("current")
        if len(words) != 1 or not NUMBER.fullmatch(words[0]) or not math.isfinite(float(words[0])):
            raise ModelError(f"model answered {' '.join(words)!r}, not a current")
        return float(words[0])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.close()
                self.process.wait(timeout=RUN_SECONDS)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.write_text("".join(self.lines))

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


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


def mirror_input(params, k, code):
    """Current that the reference mapping puts on mirror k's input at a code, at the tables' TRIM."""
    levels = mapping.controls(code)
    current = sum(params["group"][f"S{j}"] for j in mapping.SEGMENTS if (j - 1) // 4 == k and levels[f"SEG{j}"])
    return current + sum(params["group"][f"B{i}"] for i in mapping.BITS if levels[f"LSEL{i}_{k}"])


def chord_gains(params, currents):
    """The factor on each mirror's output that makes its chord over its span exactly RATIO times its input.

    currents are the model's at the tables' TRIM, reference and pin voltage; the span of mirror k
    (trim.mirror_span) changes the input of mirror k alone."""
    _checked_currents(currents)
    gains = []
    for k in range(MIRRORS):
        low, high, _ = trim.mirror_span(k)
        chord = currents[high] - currents[low]
        if not chord > 0:
            raise ModelError(f"mirror {k} does not rise over its span")
        gains.append(RATIO * (mirror_input(params, k, high) - mirror_input(params, k, low)) / chord)
    return gains


def span_errors(currents):
    """Each mirror's rise over its span against its units times the endpoint line's LSB, as a share."""
    lsb = _checked_currents(currents)
    errors = []
    for k in range(MIRRORS):
        low, high, units = trim.mirror_span(k)
        errors.append((currents[high] - currents[low]) / (units * lsb) - 1)
    return errors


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
    parser.add_argument("--mtrim", type=int, nargs=MIRRORS, default=[MTRIM_MIDDLE] * MIRRORS, help="MTRIM of mirrors 0 to 3")
    parser.add_argument("--vpin", type=float, default=1.5, help="ILED pin voltage, V")
    parser.add_argument("--folder", default="build/model", help="compile and run folder")
    parser.add_argument("--out", help="copy of the `code current` listing")
    args = parser.parse_args(argv)

    try:
        currents = run_model(args.params, args.folder, trim=args.trim, vpin=args.vpin, mtrims=tuple(args.mtrim))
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
