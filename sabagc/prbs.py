"""Pseudo-random bit sequences from Fibonacci shift registers."""

# polynomial taps (x^n + x^m + 1) by order
TAPS = {7: (7, 6), 9: (9, 5), 11: (11, 9), 15: (15, 14)}


def prbs(order, count, seed=None):
    """count bits of PRBS-order, all-ones start unless a seed is given."""
    if order not in TAPS:
        raise ValueError(f"no polynomial for PRBS{order}")
    high, low = TAPS[order]
    state = seed if seed is not None else (1 << order) - 1
    if not 0 < state < 1 << order:
        raise ValueError(f"seed {seed} is not a nonzero {order}-bit state")
    bits = []
    for _ in range(count):
        new = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits.append(new)
    return bits
