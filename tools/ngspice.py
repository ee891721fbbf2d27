import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["inmirror", "array", "switches", "dumpreg", "outmirror"]
FAILED = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|aborted|Timestep too small")


class SimulationError(Exception):
    pass


# RUNNING

def check(log, returncode, where="ngspice"):
    if returncode != 0 or FAILED.search(log):
        raise SimulationError(f"ngspice failed, see {where}")


def run(text, folder, name, timeout=900):
    """Write name.sp into folder, run it in batch mode there, keep name.log, and return the log."""
    folder = Path(folder)
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s on {deck_path}") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    check(log, done.returncode, log_path)
    return log


def printed(log, name, where="ngspice"):
    """The one value that the log prints as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(found) != 1:
        raise SimulationError(f"{len(found)} values of {name} in {where}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"{name} = {found[0]!r} in {where} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} = {found[0]} in {where}")
    return value


# TABLES

def read_table(text, where="table"):
    """Columns by name from wrdata with wr_singlescale and wr_vecnames: one header line, then numbers."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{where} has no rows")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise SimulationError(f"{where} names a column twice")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise SimulationError(f"{where} line {number} has {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{where} line {number} is not numbers") from None
        if not all(map(math.isfinite, values)):
            raise SimulationError(f"{where} line {number} holds a value that is not finite")
        rows.append(values)
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


# PIECEWISE-LINEAR HOLDS

EDGE = 10e-9  # s, move from one hold to the next


def holds_pwl(levels, hold):
    """PWL text that holds each level for `hold` seconds and moves to the next over 10 ns."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        end = (index + 1) * hold
        if index:
            points.append((index * hold + EDGE, level))
        points.append((end, level))
    return "PWL(" + " ".join(f"{time:.9g} {level:.9g}" for time, level in points) + ")"


# OUTSIDE SIGN-OFF

def standalone_files(folder, process):
    """Header and netlist for runs outside sign-off, from the kit's library and the schematics."""
    folder = Path(folder).resolve()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n")
    netlist.write_text("".join((ROOT / "spice" / f"bretrim_{block}.sp").read_text() for block in BLOCKS))
    return header, netlist
