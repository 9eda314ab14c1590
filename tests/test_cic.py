import unittest

import numpy as np

from model import cic


def register_level(bits, ratio=64, width=22):
    """The RTL's registers one clock edge at a time, as a second opinion on decimate."""
    mask = (1 << width) - 1
    first = second = third = 0
    delays = [0, 0, 0]
    phase = 0
    words = []
    for bit in bits:
        if phase == ratio - 1:
            comb1 = (third - delays[0]) & mask
            comb2 = (comb1 - delays[1]) & mask
            comb3 = (comb2 - delays[2]) & mask
            delays = [third, comb1, comb2]
            words.append(comb3)
        first, second, third = (first + bit) & mask, (second + first) & mask, (third + second) & mask
        phase = (phase + 1) % ratio
    return words


class Decimate(unittest.TestCase):
    def test_all_ones_settle_to_full_scale(self):
        words = cic.decimate(np.ones(64 * 8, dtype=int))
        self.assertEqual(list(words[:3]), [39711, 214242, 262143])
        self.assertTrue(np.all(words[3:] == 2 ** 18))

    def test_all_ones_at_128(self):
        # Start-up words are differences of C(k, 3), the third integrator for all ones
        words = cic.decimate(np.ones(128 * 8, dtype=int), ratio=128)
        self.assertEqual(list(words[:3]), [333375, 1731010, 2097151])
        self.assertTrue(np.all(words[3:] == 2 ** 21))

    def test_alternating_bits_give_half_scale(self):
        words = cic.decimate([0, 1] * (32 * 8))
        self.assertTrue(np.all(words[3:] == 2 ** 17))

    def test_half_and_quarter_scale_at_128(self):
        self.assertTrue(np.all(cic.decimate([0, 1] * (64 * 8), ratio=128)[3:] == 2 ** 20))
        self.assertTrue(np.all(cic.decimate([1, 0, 0, 0] * 320, ratio=128)[3:] == 2 ** 19))

    def test_zeros_give_zero(self):
        self.assertTrue(np.all(cic.decimate(np.zeros(640, dtype=int)) == 0))

    def test_one_in_four(self):
        words = cic.decimate([1, 0, 0, 0] * 160)
        self.assertTrue(np.all(words[3:] == 2 ** 16))

    def test_word_count_and_phase(self):
        self.assertEqual(len(cic.decimate(np.ones(63, dtype=int))), 0)
        self.assertEqual(len(cic.decimate(np.ones(64, dtype=int))), 1)
        self.assertEqual(len(cic.decimate(np.ones(64 * 5 + 63, dtype=int))), 5)
        self.assertEqual(len(cic.decimate(np.ones(127, dtype=int), ratio=128)), 0)
        self.assertEqual(len(cic.decimate(np.ones(128, dtype=int), ratio=128)), 1)
        self.assertEqual(len(cic.decimate(np.ones(64 * 5 + 63, dtype=int), ratio=128)), 2)

    def test_long_stream_stays_exact(self):
        # The integrators wrap many times in 2^17 bits
        words = cic.decimate(np.ones(2 ** 17, dtype=int))
        self.assertTrue(np.all(words[3:] == 2 ** 18))
        words = cic.decimate(np.ones(2 ** 18, dtype=int), ratio=128)
        self.assertTrue(np.all(words[3:] == 2 ** 21))

    def test_matches_register_level(self):
        bits = np.random.default_rng(3).integers(0, 2, 64 * 40 + 17)
        self.assertEqual(list(cic.decimate(bits)), register_level(bits))
        self.assertEqual(list(cic.decimate(np.ones(700, dtype=int))), register_level([1] * 700))
        self.assertEqual(list(cic.decimate(bits, ratio=128)), register_level(bits, 128))
        self.assertEqual(list(cic.decimate(np.ones(1400, dtype=int), ratio=128)),
                         register_level([1] * 1400, 128))

    def test_ratio_64_words_as_with_19_bits(self):
        bits = np.random.default_rng(5).integers(0, 2, 64 * 30 + 9)
        self.assertEqual(list(cic.decimate(bits)), register_level(bits, 64, width=19))
        ones = [1] * (64 * 12)
        self.assertEqual(list(cic.decimate(ones)), register_level(ones, 64, width=19))

    def test_ratios_give_unequal_words(self):
        # Density rising from 1/8 to 7/8, so that no two full words agree
        bits = np.concatenate([np.tile([1] * n + [0] * (8 - n), 64) for n in range(1, 8)])
        short = cic.decimate(bits, ratio=64)
        long = cic.decimate(bits, ratio=128)
        self.assertEqual((len(short), len(long)), (56, 28))
        # Words 8k + 7 at 64 and 4k + 3 at 128 lie wholly inside block k
        for block in range(7):
            self.assertEqual(short[8 * block + 7], (block + 1) * 2 ** 15)
            self.assertEqual(long[4 * block + 3], (block + 1) * 2 ** 18)
        self.assertEqual(cic.to_unit(short[23]), cic.to_unit(long[11], ratio=128))
        self.assertEqual(cic.to_unit(long[11], ratio=128), -0.25)

    def test_span_of_a_single_bit(self):
        for position in (0, 63, 64, 130, 200):
            bits = np.zeros(64 * 10, dtype=int)
            bits[position] = 1
            words = cic.decimate(bits)
            touched = [m for m in range(len(words)) if words[m]]
            inside = [m for m in range(len(words))
                      if cic.span(m)[0] <= position <= cic.span(m)[1]]
            self.assertEqual(touched, inside)
            self.assertEqual(int(words.sum()), 64 ** 2)

    def test_span_of_a_single_bit_at_128(self):
        for position in (0, 127, 128, 257, 258, 500):
            bits = np.zeros(128 * 10, dtype=int)
            bits[position] = 1
            words = cic.decimate(bits, ratio=128)
            touched = [m for m in range(len(words)) if words[m]]
            inside = [m for m in range(len(words))
                      if cic.span(m, 128)[0] <= position <= cic.span(m, 128)[1]]
            self.assertEqual(touched, inside)
            self.assertEqual(int(words.sum()), 128 ** 2)

    def test_span_length_and_full_words(self):
        first, last = cic.span(3)
        self.assertEqual((first, last), (63, 252))
        self.assertEqual(last - first + 1, 190)
        self.assertEqual(cic.full_words(64 * 6), [3, 4, 5])
        self.assertEqual(cic.span(3, 128), (127, 508))
        self.assertEqual(cic.span(2, 128)[0], -1)
        self.assertEqual(cic.full_words(128 * 6, 128), [3, 4, 5])

    def test_unit_scale(self):
        self.assertEqual(cic.to_unit(2 ** 18), 1.0)
        self.assertEqual(cic.to_unit(0), -1.0)
        self.assertEqual(cic.to_unit(5 * 2 ** 15), 0.25)
        self.assertEqual(cic.to_unit(2 ** 21, 128), 1.0)
        self.assertEqual(cic.to_unit(2 ** 20, 128), 0.0)
        self.assertEqual(cic.to_unit(5 * 2 ** 18, 128), 0.25)
        self.assertEqual((cic.full_scale(64), cic.full_scale(128)), (2 ** 18, 2 ** 21))
        self.assertEqual(cic.FULL_SCALE, 2 ** 18)

    def test_booleans_accepted(self):
        self.assertTrue(np.all(cic.decimate(np.ones(640, dtype=bool))[3:] == 2 ** 18))


class GarbledInput(unittest.TestCase):
    def test_value_two_fails(self):
        bits = [0, 1] * 64
        bits[17] = 2
        with self.assertRaises(ValueError):
            cic.decimate(bits)

    def test_minus_one_fails(self):
        with self.assertRaises(ValueError):
            cic.decimate([1, -1] * 64)

    def test_nan_fails(self):
        bits = np.ones(128)
        bits[5] = np.nan
        with self.assertRaises(ValueError):
            cic.decimate(bits)

    def test_text_fails(self):
        with self.assertRaises(ValueError):
            cic.decimate(["1"] * 128)

    def test_other_ratio_fails(self):
        for ratio in (32, 96, 256, "128", None):
            with self.assertRaises(ValueError):
                cic.decimate(np.ones(512, dtype=int), ratio=ratio)
            with self.assertRaises(ValueError):
                cic.span(3, ratio)

    def test_two_dimensions_fail(self):
        with self.assertRaises(ValueError):
            cic.decimate(np.ones((2, 64), dtype=int))


if __name__ == "__main__":
    unittest.main()
