import itertools

import pytest

from model.coding import (
    bits_to_symbols,
    decode,
    decode_group,
    encode,
    encode_group,
    full_steps,
    prbs7,
    prbs7_check,
    symbols_to_bits,
)


def wrong_bits(a, b):
    return sum(bin(x ^ y).count("1") for x, y in zip(a, b))


# GROUP CODING

def test_every_group_after_every_previous_symbol():
    cases = 0
    for previous in range(4):
        # the symbol before a group is S4 of the group before
        (_, _, _, previous_coded), _ = encode_group((0, 0, 0, previous))
        for group in itertools.product(range(4), repeat=4):
            coded, flags = encode_group(group)
            assert full_steps([previous_coded, *coded]) == 0, (previous, group, coded)
            assert decode_group(coded, flags) == group
            cases += 1
    assert cases == 1024


@pytest.mark.parametrize("data, coded, flags", [
    ((1, 0, 2, 3), (1, 3, 2, 2), (1, 1)),
    ((0, 0, 0, 0), (0, 1, 0, 1), (1, 1)),
    ((3, 3, 3, 3), (3, 2, 3, 2), (1, 1)),
    ((2, 1, 1, 2), (2, 3, 1, 2), (0, 0)),
    ((1, 2, 0, 1), (1, 2, 0, 1), (0, 0)),
])
def test_hand_worked_groups(data, coded, flags):
    assert encode_group(data) == (coded, flags)
    assert decode_group(coded, flags) == data


def test_late_frame_gives_wrong_bits():
    data = (1, 0, 2, 3)
    coded, flags = encode_group(data)
    next_group_s1 = 0
    late = (*coded[1:], next_group_s1)
    assert wrong_bits(decode_group(late, flags), data) == 4


def test_stream_round_trip_has_no_full_step():
    symbols = bits_to_symbols(prbs7(8 * 64, seed=0x2B))
    coded, flags = encode(symbols)
    assert full_steps(symbols) > 0
    assert full_steps(coded) == 0
    assert decode(coded, flags) == symbols
    assert len(flags) == 64


def test_full_steps_counts_both_directions():
    assert full_steps([0, 3, 0, 1, 2, 1]) == 2
    assert full_steps([3, 2, 1, 0]) == 0


@pytest.mark.parametrize("call", [
    lambda: encode_group((0, 1, 2)),
    lambda: encode_group((0, 1, 2, 4)),
    lambda: decode_group((0, 1, 2, -1), (0, 0)),
    lambda: decode_group((0, 1, 2, 1), (0, 2)),
    lambda: encode([0, 1, 2, 3, 0]),
    lambda: decode([0, 1, 2, 3], []),
])
def test_garbled_groups_raise(call):
    with pytest.raises(ValueError):
        call()


# SYMBOLS

def test_symbols_are_msb_first():
    assert bits_to_symbols([1, 0, 0, 1, 1, 1, 0, 0]) == [2, 1, 3, 0]
    assert symbols_to_bits([2, 1, 3, 0]) == [1, 0, 0, 1, 1, 1, 0, 0]
    with pytest.raises(ValueError):
        bits_to_symbols([1, 0, 1])
    with pytest.raises(ValueError):
        symbols_to_bits([5])


# PRBS7

def test_prbs7_first_bits_from_all_ones():
    # b[n] = b[n-7] xor b[n-6] worked by hand from seven ones
    assert prbs7(14) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_is_maximal_length():
    bits = prbs7(127 + 7)
    assert bits[127:] == bits[:7]
    windows = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows
    assert sum(bits[:127]) == 64


def test_prbs7_seed_moves_the_phase():
    reference = prbs7(127)
    other = prbs7(127, seed=0x15)
    assert other != reference
    assert any(reference[n:] + reference[:n] == other for n in range(127))


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs7_rejects_a_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_checker_passes_clean_prbs_from_any_seed():
    assert prbs7_check(prbs7(200, seed=0x4C)) == (193, 0)


def test_checker_counts_one_flipped_bit_three_times():
    bits = prbs7(200)
    bits[100] ^= 1
    assert prbs7_check(bits) == (193, 3)


@pytest.mark.parametrize("level", [0, 1])
def test_checker_fails_a_stuck_input(level):
    assert prbs7_check([level] * 50) == (43, 43)


def test_checker_needs_seven_bits_to_lock():
    assert prbs7_check([1, 0, 1]) == (0, 0)
    with pytest.raises(ValueError):
        prbs7_check([0, 1, 2])
