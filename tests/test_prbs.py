import numpy as np
import pytest

from enspex.prbs import PERIOD, halves, pack, prbs7, unpack, words64


def as_text(bits):
    return "".join(str(int(bit)) for bit in bits)


# b[n] = b[n-6] xor b[n-7], worked out by hand from each seed
def test_first_bits_all_ones_seed():
    assert as_text(prbs7(16, seed=0x7F)) == "1111111000000100"


def test_first_bits_single_one_seed():
    assert as_text(prbs7(16, seed=0x01)) == "1000000100000110"


def test_period_127():
    bits = prbs7(3 * PERIOD)
    assert PERIOD == 127
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    for shift in range(1, PERIOD):
        assert not np.array_equal(bits[:PERIOD], np.roll(bits[:PERIOD], shift))


def test_balance():
    bits = prbs7(PERIOD, seed=0x35)
    assert int(bits.sum()) == 64
    assert PERIOD - int(bits.sum()) == 63


def test_every_nonzero_state_once():
    bits = prbs7(PERIOD + 6)
    states = {tuple(bits[k:k + 7]) for k in range(PERIOD)}
    assert len(states) == PERIOD
    assert (0,) * 7 not in states


def test_bad_seed():
    for seed in (0, 128, -1):
        with pytest.raises(ValueError):
            prbs7(10, seed=seed)


def test_pack_lsb_first():
    bits = [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0]
    assert pack(bits, 8) == [0x01, 0x06]
    assert pack([0, 1, 1, 1], 4) == [0xE]


def test_word_round_trip():
    bits = prbs7(64 * 4, seed=0x5A)
    words = pack(bits, 64)
    assert all(0 <= word < 2 ** 64 for word in words)
    assert np.array_equal(unpack(words, 64), bits)


def test_halves_low_first():
    words = words64(3)
    lane = halves(words)
    assert lane[0] == words[0] & 0xFFFFFFFF
    assert lane[1] == words[0] >> 32
    assert np.array_equal(unpack(lane, 32), unpack(words, 64))
    assert halves([0x0000000100000002]) == [2, 1]


def test_garbled_input():
    with pytest.raises(ValueError):
        pack([1, 0, 1], 2)
    with pytest.raises(ValueError):
        pack([2, 0], 2)
    with pytest.raises(ValueError):
        unpack([0x1FF], 8)
    with pytest.raises(ValueError):
        halves([1 << 64])
