def de_bruijn(count):
    """Indices 0 to count - 1 in an order where every ordered pair, repeats too, is adjacent exactly once."""
    # the Lyndon words of length one and two, concatenated in order, form a cyclic de Bruijn sequence
    sequence = []
    for first in range(count):
        sequence.append(first)
        for second in range(first + 1, count):
            sequence += [first, second]

    # the first index again closes the cycle
    return sequence + sequence[:1]
