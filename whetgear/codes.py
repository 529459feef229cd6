"""The code lines that the logic's decoders drive into the analog cells, as the RTL decodes them.

The fine code's upper five bits select 31 equal segments of the fine DAC, a segment line high switching its
capacitor onto the collector. Segments leave in index order as the code rises, so segment k is on while the upper
bits are at most k. The lower seven bits drive their binary capacitors through active-low lines.

The tail DAC is segmented in the same way in ring_dac and in the bias cell's replica: four groups of four binary
switches (a to d) and three thermometer switches t1 to t3. band[5:4] selects which groups count band[3:0].
"""

import re

FINE_BITS = 12
SEGMENTS = 31
LOWER_BITS = 7
BAND_BITS = 6


def segment_lines(fine):
    """seg[0] to seg[30]."""
    upper = fine >> LOWER_BITS
    return [int(upper <= k) for k in range(SEGMENTS)]


def bit_lines(fine):
    """bitn[0] to bitn[6], each the complement of its code bit."""
    return [1 - ((fine >> k) & 1) for k in range(LOWER_BITS)]


def band_lines(band):
    """Tail DAC switch lines: {'ba': [4], 'bb': [4], 'bc': [4], 'bd': [4], 'bt': [3]}, each list from bit 0 up;
    bt[0] is t1 (band[5] or band[4]), bt[1] is band[5] and bt[2] is t3 (band[5] and band[4])."""
    low = [(band >> k) & 1 for k in range(4)]
    b4, b5 = (band >> 4) & 1, (band >> 5) & 1
    t1, t3 = b4 | b5, b4 & b5
    return {"ba": low, "bb": [bit & t1 for bit in low], "bc": [bit & b5 for bit in low],
            "bd": [bit & t3 for bit in low], "bt": [t1, b5, t3]}


def fine_from_lines(segments, bits):
    """The fine code that segment and bit lines encode; a segment pattern that is not a thermometer is an error."""
    upper = SEGMENTS - sum(segments)
    if list(segments) != [0] * upper + [1] * (SEGMENTS - upper):
        raise ValueError(f"segment lines {segments} are not a thermometer code")
    return (upper << LOWER_BITS) | sum((1 - bit) << k for k, bit in enumerate(bits))


# every line as (group, bit), in the order of the top's code pins; the top names a line's net ba3 and its pin ba_in3
LINES = ([(group, bit) for group in ("ba", "bb", "bc", "bd") for bit in reversed(range(4))]
         + [("bt", bit) for bit in reversed(range(3))] + [("seg", bit) for bit in reversed(range(SEGMENTS))]
         + [("bitn", bit) for bit in reversed(range(LOWER_BITS))])
FINE_GROUPS = ("seg", "bitn")


def line_levels(band, fine):
    """Every line's level at a band and fine code, keyed (group, bit)."""
    if not (0 <= band < 1 << BAND_BITS and 0 <= fine < 1 << FINE_BITS):
        raise ValueError(f"band {band} or fine {fine} is out of range")
    levels = {(group, bit): level for group, values in band_lines(band).items() for bit, level in enumerate(values)}
    levels.update({("seg", bit): level for bit, level in enumerate(segment_lines(fine))})
    levels.update({("bitn", bit): level for bit, level in enumerate(bit_lines(fine))})
    return levels


# d_cosim reads a Verilator port wider than this wrongly: its bits 32 and up come back as the bits below them
COSIM_PORT_BITS = 32


def cosim_outputs(text):
    """The output bits of the co-simulation wrapper (SystemVerilog text) in the order that a d_cosim instance lists
    them: the output ports as declared, each from its top bit, each bit named after the signal that the port's
    assignment puts there (fine[11], flag)."""
    widths, outputs = {}, []
    for line in text.splitlines():
        declared = re.match(r"\s*(output\s+|input\s+)?logic\s*(?:\[(\d+):0\])?\s*([\w\s,]+?)\s*[,;]?\s*$", line)
        if declared:
            names = [name.strip() for name in declared[3].split(",") if name.strip()]
            widths.update({name: int(declared[2] or 0) + 1 for name in names})
            if (declared[1] or "").strip() == "output":
                outputs += names
    assigned = dict(re.findall(r"assign\s+(\w+)\s*=\s*\{?([\w\s,]*?)\}?\s*;", text))
    bits = []
    for port in outputs:
        if widths[port] > COSIM_PORT_BITS:
            raise ValueError(f"output {port} is {widths[port]} bits wide, and d_cosim reads only "
                             f"{COSIM_PORT_BITS} bits of a port")
        if port not in assigned:
            raise ValueError(f"output {port} is not assigned signals or a concatenation of them")
        parts = [part.strip() for part in assigned[port].split(",")]
        names = [name for part in parts for name in
                 ([part] if widths.get(part) == 1 else [f"{part}[{bit}]" for bit in reversed(range(widths.get(part, 0)))])]
        if len(names) != widths[port] or any(part not in widths for part in parts):
            raise ValueError(f"output {port} is {widths[port]} bits wide, and its concatenation {parts} is not")
        bits += names
    return bits
