import sys

import numpy as np

PERIOD = 127
SEED = 0b1111111


def prbs7_bits(count, state=SEED):
    """PRBS7 (x^7 + x^6 + 1) as a Fibonacci LFSR.

    The state holds b7..b1 in bits 6..0. Every step forms b7 xor b6, emits it and shifts it in at b1,
    so the first bits from the all-ones state are 0000001.
    """
    if count < 0:
        raise ValueError("bit count must not be negative")
    state &= 0x7F
    if state == 0:
        raise ValueError("the all-zeros state locks the LFSR")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = new
        state = ((state << 1) | new) & 0x7F
    return bits


def check_prbs7():
    """Period and balance of the generator, raising on any fault."""
    state = SEED
    for step in range(1, PERIOD + 1):
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
        if state == SEED:
            break
    if step != PERIOD or state != SEED:
        raise AssertionError(f"PRBS7 period is {step}, not {PERIOD}")

    ones = int(prbs7_bits(PERIOD).sum())
    if ones != 64:
        raise AssertionError(f"PRBS7 holds {ones} ones in a period, not 64")

    return PERIOD, ones


def to_text(bits):
    return "".join("1" if bit else "0" for bit in bits)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not argv[0].isdigit():
        print("usage: python -m model.prbs N", file=sys.stderr)
        return 2
    check_prbs7()
    print(to_text(prbs7_bits(int(argv[0]))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
