"""PRBS7, x^7 + x^6 + 1, from an all-ones seed."""


def prbs7(count, seed=0x7F):
    state = seed & 0x7F
    if state == 0:
        raise ValueError("an all-zero seed never leaves zero")
    bits = []
    for _ in range(count):
        newest = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | newest) & 0x7F
    return bits
