import unittest

import numpy as np

from model import cic


def register_level(bits):
    """The RTL's registers one clock edge at a time, as a second opinion on decimate."""
    mask = (1 << 19) - 1
    first = second = third = 0
    delays = [0, 0, 0]
    phase = 0
    words = []
    for bit in bits:
        if phase == 63:
            comb1 = (third - delays[0]) & mask
            comb2 = (comb1 - delays[1]) & mask
            comb3 = (comb2 - delays[2]) & mask
            delays = [third, comb1, comb2]
            words.append(comb3)
        first, second, third = (first + bit) & mask, (second + first) & mask, (third + second) & mask
        phase = (phase + 1) % 64
    return words


class Decimate(unittest.TestCase):
    def test_all_ones_settle_to_full_scale(self):
        words = cic.decimate(np.ones(64 * 8, dtype=int))
        self.assertEqual(list(words[:3]), [39711, 214242, 262143])
        self.assertTrue(np.all(words[3:] == 2 ** 18))

    def test_alternating_bits_give_half_scale(self):
        words = cic.decimate([0, 1] * (32 * 8))
        self.assertTrue(np.all(words[3:] == 2 ** 17))

    def test_zeros_give_zero(self):
        self.assertTrue(np.all(cic.decimate(np.zeros(640, dtype=int)) == 0))

    def test_one_in_four(self):
        words = cic.decimate([1, 0, 0, 0] * 160)
        self.assertTrue(np.all(words[3:] == 2 ** 16))

    def test_word_count_and_phase(self):
        self.assertEqual(len(cic.decimate(np.ones(63, dtype=int))), 0)
        self.assertEqual(len(cic.decimate(np.ones(64, dtype=int))), 1)
        self.assertEqual(len(cic.decimate(np.ones(64 * 5 + 63, dtype=int))), 5)

    def test_long_stream_stays_exact(self):
        # The integrators wrap many times in 2^17 bits
        words = cic.decimate(np.ones(2 ** 17, dtype=int))
        self.assertTrue(np.all(words[3:] == 2 ** 18))

    def test_matches_register_level(self):
        bits = np.random.default_rng(3).integers(0, 2, 64 * 40 + 17)
        self.assertEqual(list(cic.decimate(bits)), register_level(bits))
        self.assertEqual(list(cic.decimate(np.ones(700, dtype=int))), register_level([1] * 700))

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

    def test_span_length_and_full_words(self):
        first, last = cic.span(3)
        self.assertEqual((first, last), (63, 252))
        self.assertEqual(last - first + 1, 190)
        self.assertEqual(cic.full_words(64 * 6), [3, 4, 5])

    def test_unit_scale(self):
        self.assertEqual(cic.to_unit(2 ** 18), 1.0)
        self.assertEqual(cic.to_unit(0), -1.0)
        self.assertEqual(cic.to_unit(5 * 2 ** 15), 0.25)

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

    def test_two_dimensions_fail(self):
        with self.assertRaises(ValueError):
            cic.decimate(np.ones((2, 64), dtype=int))


if __name__ == "__main__":
    unittest.main()
