#!/usr/bin/env python3
"""Static linearity figures and the PMOS stack margin from the code sweep that benches/dnl.sp writes."""

import math
import os
import sys

BOUNDARIES = [32] + [64 * m for m in range(1, 16)]
HANDOFFS = [256, 512, 768]
NEEDED = {0, 1023, *BOUNDARIES, *(code - 1 for code in BOUNDARIES), *HANDOFFS, *(code + 1 for code in HANDOFFS)}

# STACK GROUPS
# Each array group's source node (unit drain, cascode source) and its cascode's drain.
GROUPS = [(f"ns{j}", f"s{j}") for j in range(1, 16)] + [(f"nb{i}", f"b{i}") for i in range(6)] + [("nspare", "spare")]
SETTLED_LSB = 1e-3  # largest move of the pin current over the last quarter of a hold
COLUMNS = ["code", "pin", "vdd", "unit_vdsat", "cascode_vdsat", "nd", *(node for group in GROUPS for node in group)]


class BadInput(Exception):
    pass


def parse(text):
    """The table's rows as dicts of named values, in time order."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BadInput("the table is empty")
    header = lines[0]
    if missing := [name for name in ["time", "index", *COLUMNS] if name not in header]:
        raise BadInput(f"no column for {missing}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            if len(words) != len(header):
                raise ValueError
            values = [float(word) for word in words]
        except ValueError:
            raise BadInput(f"line {number} does not hold {len(header)} numbers: {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BadInput(f"line {number} holds a value that is not a finite number")
        rows.append(dict(zip(header, values)))
    return rows


def holds(rows):
    """The last row of each code's hold, and a row from its last quarter to show that it settled."""
    found = {}
    for row in rows:
        index = row["index"]
        if abs(index - round(index)) > 1e-9:
            continue
        code = row["code"]
        if abs(code - round(code)) > 1e-6:
            raise BadInput(f"code {code:g} at index {index:g} is not a whole number")
        found.setdefault(round(code), []).append(row)
    ends = {}
    for code, hold in found.items():
        start, end = hold[0]["time"], hold[-1]["time"]
        if round(hold[0]["index"]) != round(hold[-1]["index"]):
            raise BadInput(f"code {code} is held at two indices")
        earlier = [row for row in hold if row["time"] <= end - (end - start) / 4]
        if not earlier:
            raise BadInput(f"code {code} has no point before the last quarter of its hold")
        ends[code] = (hold[-1], earlier[-1])
    return ends


def margins(row):
    """Saturation margins (V) of the unit and the cascode of every group, at one code.

    The reference cascode XCR runs at a far larger Vds than the array's, so it needs
    less Vsg for the same density. Where a group's source sits above the reference
    diode node (nd), its cascode's Vdsat is raised by that difference."""
    found = []
    for source, drain in GROUPS:
        found.append(row["vdd"] - row[source] - row["unit_vdsat"])
        cascode_vdsat = row["cascode_vdsat"] + max(0.0, row[source] - row["nd"])
        found.append(row[source] - row[drain] - cascode_vdsat)
    return found


def figures(rows):
    ends = holds(rows)
    if missing := sorted(NEEDED - ends.keys()):
        raise BadInput(f"no current for codes {missing}")
    currents = {code: last["pin"] for code, (last, _) in ends.items()}
    lsb = (currents[1023] - currents[0]) / 1023
    if lsb <= 0:
        raise BadInput(f"full scale {currents[1023]:g} A is not above zero scale {currents[0]:g} A")
    for code, (last, earlier) in sorted(ends.items()):
        if abs(last["pin"] - earlier["pin"]) > SETTLED_LSB * lsb:
            raise BadInput(f"code {code} moved {abs(last['pin'] - earlier['pin']) / lsb:.2g} LSB "
                           f"in the last quarter of its hold")

    def step(code):
        return (currents[code] - currents[code - 1]) / lsb

    return {
        "dnl_max_lsb": max(abs(step(code) - 1) for code in BOUNDARIES),
        "handoff_min_lsb": min(step(code) for handoff in HANDOFFS for code in (handoff, handoff + 1)),
        "lsb_ua": lsb * 1e6,
        "iled_code0_ua": currents[0] * 1e6,
        "iled_code1023_ma": currents[1023] * 1e3,
        "pmos_margin_min_v": min(min(margins(last)) for last, _ in ends.values()),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "dnl_sweep.txt")
    try:
        with open(path) as handle:
            found = figures(parse(handle.read()))
    except (OSError, BadInput) as error:
        print(f"dnl_post: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
