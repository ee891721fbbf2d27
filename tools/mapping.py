"""Where each current source of bretrim lands for a code: the reference for benches and tests.

Written apart from rtl/bretrim_decoder.sv, from the mapping as designed.
"""

SEGMENTS = range(1, 16)
BITS = range(6)
DUMP = 4  # the fifth way of an LSB bit, into D3


def controls(code):
    """Switch-row levels for a code: {'SEG1': 0 or 1, ..., 'LSEL5_4': 0 or 1}."""
    if not 0 <= code <= 1023 or code != int(code):
        raise ValueError(f"code {code!r} is not 0 to 1023")
    msb, lsb = code >> 6, code & 63
    levels = {f"SEG{j}": int(msb >= j) for j in SEGMENTS}
    for i in BITS:
        way = msb // 4 if lsb >> i & 1 else DUMP
        levels |= {f"LSEL{i}_{k}": int(k == way) for k in range(5)}
    return levels


def units(code):
    """Array units that reach each mirror input (IN0..IN3) and dump node (D0..D3), spare included."""
    msb, lsb = code >> 6, code & 63
    found = {f"{kind}{k}": 0 for kind in ("IN", "D") for k in range(4)}
    for j in SEGMENTS:
        mirror = (j - 1) // 4
        found[f"IN{mirror}" if msb >= j else f"D{mirror}"] += 64
    found[f"IN{msb // 4}"] += lsb
    found["D3"] += 63 - lsb + 1
    return found
