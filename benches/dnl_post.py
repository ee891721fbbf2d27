#!/usr/bin/env python3
"""Static linearity figures from the currents that benches/dnl.sp writes."""

import math
import os
import sys

BOUNDARIES = [32] + [64 * m for m in range(1, 16)]
HANDOFFS = [256, 512, 768]


class BadInput(Exception):
    pass


def parse(text):
    """Pin current by code, and the PMOS stack margins, from the deck's lines."""
    currents, margins = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "margin" and len(words) == 4:
                margins += [float(words[2]), float(words[3])]
            elif len(words) == 2:
                currents[int(words[0])] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise BadInput(f"line {number} is not 'code current' or 'margin code unit cascode': {line!r}") from None
    values = list(currents.values()) + margins
    if not all(math.isfinite(value) for value in values):
        raise BadInput("a current or margin is not a finite number")
    return currents, margins


def figures(currents, margins):
    needed = {0, 1023, *BOUNDARIES, *(code - 1 for code in BOUNDARIES), *HANDOFFS, *(code + 1 for code in HANDOFFS)}
    if missing := sorted(needed - currents.keys()):
        raise BadInput(f"no current for codes {missing}")
    if not margins:
        raise BadInput("no PMOS stack margin")
    lsb = (currents[1023] - currents[0]) / 1023
    if lsb <= 0:
        raise BadInput(f"full scale {currents[1023]:g} A is not above zero scale {currents[0]:g} A")

    def step(code):
        return (currents[code] - currents[code - 1]) / lsb

    return {
        "dnl_max_lsb": max(abs(step(code) - 1) for code in BOUNDARIES),
        "handoff_min_lsb": min(step(code) for handoff in HANDOFFS for code in (handoff, handoff + 1)),
        "lsb_ua": lsb * 1e6,
        "iled_code0_ua": currents[0] * 1e6,
        "iled_code1023_ma": currents[1023] * 1e3,
        "pmos_margin_min_v": min(margins),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "dnl_currents.txt")
    try:
        with open(path) as handle:
            found = figures(*parse(handle.read()))
    except (OSError, BadInput) as error:
        print(f"dnl_post: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
