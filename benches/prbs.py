"""PRBS7 patterns from the register x^7 + x^6 + 1, and a PWL source that plays them."""

SEED = 0b1111111
PERIOD = 127


class PatternError(Exception):
    pass


def prbs7(count, seed=SEED):
    """count bits of the register. Bit 6 of seed is stage 7, which is sent first, and stage 7 xor stage 6
    shifts into stage 1 at each bit."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise PatternError(f"a count of bits must be a whole number of 0 or more, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed <= 0b1111111:
        raise PatternError(f"a seed must be 1 to 127, since the register stays at 0 for good, not {seed!r}")
    bits, state = [], seed
    for _ in range(count):
        seventh, sixth = state >> 6 & 1, state >> 5 & 1
        bits.append(seventh)
        state = (state << 1 | seventh ^ sixth) & 0b1111111
    return bits


def pwl(bits, high, start_ns=0.5, bit_ns=1.0, edge_ps=20.0):
    """ngspice pwl() of the bits: 0 V before start_ns, then one bit each bit_ns with edges of edge_ps.
    Only the changes get points, which keeps a long pattern short."""
    if any(bit not in (0, 1) for bit in bits):
        raise PatternError("a pattern holds bits of 0 and 1 only")
    if not 0 < edge_ps / 1000 < bit_ns or start_ns < 0:
        raise PatternError(f"edges of {edge_ps:g} ps do not fit bits of {bit_ns:g} ns from {start_ns:g} ns")
    points, level = [(0.0, 0.0)], 0.0
    for at, bit in enumerate(bits):
        value = high if bit else 0.0
        if value != level:
            edge = start_ns + at * bit_ns
            points += [(edge, level), (edge + edge_ps / 1000, value)]
            level = value
    return "pwl(" + " ".join(f"{time:.4f}n {value:g}" for time, value in points) + ")"
