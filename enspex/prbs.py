"""PRBS7 (x^7 + x^6 + 1) bit stream and its packing into lane words."""
import numpy as np

ORDER = 7
PERIOD = 2 ** ORDER - 1


def prbs7(count, seed=0x7F):
    """First count bits of the sequence b[n] = b[n-6] xor b[n-7].

    Bit i of the seed (0..6) is b[i], so the seed is also the first seven bits sent.
    """
    if count < 0:
        raise ValueError("negative bit count")
    seed = int(seed)
    if not 0 < seed < 2 ** ORDER:
        raise ValueError(f"seed must be a non-zero 7-bit value, got {seed}")
    bits = [(seed >> i) & 1 for i in range(ORDER)]
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[:count], dtype=np.uint8)


def pack(bits, width):
    """Group bits into words of width bits, the first bit in the LSB."""
    bits = np.asarray(bits, dtype=np.uint8)
    if width < 1 or width > 64:
        raise ValueError(f"word width {width} out of range")
    if bits.ndim != 1 or len(bits) % width:
        raise ValueError(f"{len(bits)} bits do not fill {width}-bit words")
    if np.any(bits > 1):
        raise ValueError("bits must be 0 or 1")
    words = []
    for start in range(0, len(bits), width):
        value = 0
        for index, bit in enumerate(bits[start:start + width]):
            value |= int(bit) << index
        words.append(value)
    return words


def unpack(words, width):
    """Bits of each word, LSB first, words in order."""
    bits = []
    for word in words:
        word = int(word)
        if word < 0 or word >> width:
            raise ValueError(f"word {word:#x} wider than {width} bits")
        bits.extend((word >> index) & 1 for index in range(width))
    return np.array(bits, dtype=np.uint8)


def words64(count, seed=0x7F):
    """count 64-bit words of the stream, as the logic hands them to the 64:32 mux."""
    return pack(prbs7(64 * count, seed), 64)


def halves(words):
    """64-bit words split into 32-bit lane words, low half first."""
    result = []
    for word in words:
        word = int(word)
        if word < 0 or word >> 64:
            raise ValueError(f"word {word:#x} wider than 64 bits")
        result.append(word & 0xFFFFFFFF)
        result.append(word >> 32)
    return result
