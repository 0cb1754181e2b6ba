# TEST TAIL
# Every bench loads VBN with tails of 200 uA, an npn13G2 of Nx = 4 over the emitter resistor of that option.
DEVICE = "npn13G2 Nx=4"
EMITTER = "rppd w=0.5u l=0.709u"

# The collectors sit 2.3 V below VCC. At VCC they would see 2.5 V, and at 125 C their negative avalanche
# base current would lift VBN.
COLLECTOR_DROP = 2.3
COLLECTOR = f"vdd - {COLLECTOR_DROP:g}"


def tails(prefix, vbn, collector, emitter_end, count):
    """Identical tails in parallel as one instance pair with a multiplier. At slow 125 C 3.465 V, 63 tails
    drawn this way gave the same VBN and tail current as 63 separate instances to 1e-8, in under half the time."""
    return [f"xq{prefix} {collector} {vbn} e{prefix} 0 {DEVICE} m={count}",
            f"xr{prefix} e{prefix} {emitter_end} 0 {EMITTER} m={count}"]


def stacked(prefix, vbn, top, count):
    """Tails whose collectors hang from top through three diode-connected npn13G2, as in a gate, so they start
    conducting with VCC the way a gate's tail does."""
    lines = []
    for level, (upper, lower) in enumerate(((top, f"{prefix}d1"), (f"{prefix}d1", f"{prefix}d2"), (f"{prefix}d2", f"{prefix}c"))):
        lines.append(f"xd{level}{prefix} {upper} {upper} {lower} 0 {DEVICE} m={count}")
    return lines + tails(prefix, vbn, f"{prefix}c", "0", count)
