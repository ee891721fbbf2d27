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


# MIRROR TRIM
MIRROR_TRIM_BITS = range(7)
MIRROR_TRIM_MIDDLE = 64  # no offset between M1 and M2


def mirror_trim_pins():
    """MTRIM0_0 .. MTRIM3_6 in pin order."""
    return [f"MTRIM{k}_{bit}" for k in range(4) for bit in MIRROR_TRIM_BITS]


def mirror_trim_sources(vdd, codes=(MIRROR_TRIM_MIDDLE,) * 4):
    """Static level sources, through 1 kohm, that set each mirror's trim code."""
    if len(codes) != 4 or any(not 0 <= code < 1 << len(MIRROR_TRIM_BITS) or code != int(code) for code in codes):
        raise ValueError(f"mirror trim codes {codes!r} are not four codes of 0 to 127")
    lines = ["VMT0 NMT0 0 0", f"VMT1 NMT1 0 {vdd}"]
    for k, code in enumerate(codes):
        lines += [f"RMT{k}_{bit} NMT{code >> bit & 1} MTRIM{k}_{bit} 1k" for bit in MIRROR_TRIM_BITS]
    return lines
