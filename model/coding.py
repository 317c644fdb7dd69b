FULL_STEP = {(0, 3), (3, 0)}


def _check_symbol(symbol):
    if symbol not in (0, 1, 2, 3):
        raise ValueError(f"symbol {symbol!r} is not a PAM4 level 0 to 3")


def _check_bit(bit):
    if bit not in (0, 1):
        raise ValueError(f"bit {bit!r} is not 0 or 1")


def _is_outer(symbol):
    return symbol in (0, 3)


def _is_middle(symbol):
    return symbol in (1, 2)


# GROUP CODING

def encode_group(group):
    """Return the coded group and its flags (f2, f4) for data symbols S1..S4."""
    if len(group) != 4:
        raise ValueError(f"a group has 4 symbols, got {len(group)}")
    for symbol in group:
        _check_symbol(symbol)
    s1, s2, s3, s4 = group

    f2 = int(_is_outer(s2))
    f4 = int(_is_outer(s4))
    c2 = s2 ^ f2
    c4 = s4 ^ f4

    if _is_middle(s1) and _is_middle(s3):
        c2 ^= 0b10

    return (s1, c2, s3, c4), (f2, f4)


def decode_group(coded, flags):
    """Return the data symbols of a framed coded group with its flags (f2, f4)."""
    if len(coded) != 4:
        raise ValueError(f"a group has 4 symbols, got {len(coded)}")
    for symbol in coded:
        _check_symbol(symbol)
    f2, f4 = flags
    _check_bit(f2)
    _check_bit(f4)
    c1, c2, c3, c4 = coded

    # an even symbol is middle after MTA, so an outer S2 was injected
    if _is_outer(c2):
        c2 ^= 0b10

    return (c1, c2 ^ f2, c3, c4 ^ f4)


# STREAMS

def encode(symbols):
    """Encode whole groups and return the coded symbols and one flag pair per group."""
    if len(symbols) % 4:
        raise ValueError(f"{len(symbols)} symbols do not fill whole groups")
    coded, flags = [], []
    for start in range(0, len(symbols), 4):
        group, pair = encode_group(symbols[start:start + 4])
        coded.extend(group)
        flags.append(pair)
    return coded, flags


def decode(coded, flags):
    """Decode framed coded symbols with one flag pair per group."""
    if len(coded) % 4:
        raise ValueError(f"{len(coded)} symbols do not fill whole groups")
    if len(flags) != len(coded) // 4:
        raise ValueError(f"{len(flags)} flag pairs for {len(coded) // 4} groups")
    symbols = []
    for group, start in enumerate(range(0, len(coded), 4)):
        symbols.extend(decode_group(coded[start:start + 4], flags[group]))
    return symbols


def full_steps(symbols):
    """Count 0-to-3 and 3-to-0 steps between neighbouring symbols."""
    return sum((a, b) in FULL_STEP for a, b in zip(symbols, symbols[1:]))


# SYMBOLS AND BITS

def bits_to_symbols(bits):
    """Pair bits MSB first, so symbol k is {bit 2k, bit 2k+1}."""
    if len(bits) % 2:
        raise ValueError(f"{len(bits)} bits do not fill whole symbols")
    for bit in bits:
        _check_bit(bit)
    return [2 * msb + lsb for msb, lsb in zip(bits[0::2], bits[1::2])]


def symbols_to_bits(symbols):
    bits = []
    for symbol in symbols:
        _check_symbol(symbol)
        bits.extend((symbol >> 1, symbol & 1))
    return bits


# PRBS7

def prbs7(count, seed=0x7F):
    """Return count bits of x^7 + x^6 + 1, where seed holds the seven bits before the first
    output with bit 0 the oldest, so b[n] = b[n-7] xor b[n-6]."""
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"seed {seed!r} is outside 1 to 127")
    stream = [(seed >> j) & 1 for j in range(7)]
    for n in range(7, count + 7):
        stream.append(stream[n - 7] ^ stream[n - 6])
    return stream[7:]


def prbs7_check(bits):
    """Self-synchronising check, returning (compared, errors). The first seven bits only fill
    the history. Seven zeros in a row count as an error, because PRBS7 never has them."""
    for bit in bits:
        _check_bit(bit)
    errors = 0
    for n in range(7, len(bits)):
        history = bits[n - 7:n]
        if bits[n] != history[0] ^ history[1] or not any(history):
            errors += 1
    return max(len(bits) - 7, 0), errors
