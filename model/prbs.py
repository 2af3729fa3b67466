# ==========================================================================
# prbs.py  PRBS7 bit source, x^7 + x^6 + 1
# ==========================================================================

PERIOD = 127


def prbs7(count=PERIOD, seed=0x7F):
    """count bits of the x^7 + x^6 + 1 sequence from the 7-bit start state seed."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be a non-zero 7-bit state, got {seed!r}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count!r}")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits
