import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from measure import MeasureError, linearity, read_codes, read_levels, sndr

LSB = 0.8 / 1024


def ideal_levels(count=1023, lsb=LSB):
    return [code * lsb for code in range(1, count + 1)]


def quantise(volts, bits=10, full_scale=0.8):
    top = 2 ** bits - 1
    return np.clip(np.floor(volts / full_scale * (top + 1)), 0, top).astype(int)


def sine(length, cycles, amplitude, middle=0.4):
    return middle + amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + 0.3)


class Linearity(unittest.TestCase):
    def test_ideal_quantiser(self):
        result = linearity(ideal_levels())
        self.assertLess(abs(result['dnl_max']), 1e-9)
        self.assertLess(abs(result['inl_max']), 1e-9)
        self.assertEqual(result['missing'], [])
        self.assertAlmostEqual(result['lsb'], LSB)

    def test_wide_code_found_with_its_sign(self):
        # code 300 wider by 0.4 LSB, the codes above it shifted along
        levels = np.array(ideal_levels())
        levels[300:] += 0.4 * LSB
        result = linearity(levels)
        self.assertEqual(result['dnl_code'], 300)
        self.assertGreater(result['dnl_max'], 0.39)
        self.assertLess(result['dnl_max'], 0.41)

    def test_narrow_code_found_with_its_sign(self):
        levels = np.array(ideal_levels())
        levels[700:] -= 0.45 * LSB
        result = linearity(levels)
        self.assertEqual(result['dnl_code'], 700)
        self.assertLess(result['dnl_max'], -0.44)
        self.assertGreater(result['dnl_max'], -0.46)

    def test_worst_picked_in_both_orders(self):
        low_first = np.array(ideal_levels())
        low_first[100:] += 0.2 * LSB
        low_first[800:] += 0.5 * LSB
        high_first = np.array(ideal_levels())
        high_first[100:] += 0.5 * LSB
        high_first[800:] += 0.2 * LSB
        self.assertEqual(linearity(low_first)['dnl_code'], 800)
        self.assertEqual(linearity(high_first)['dnl_code'], 100)

    def test_negative_worst_beats_smaller_positive(self):
        levels = np.array(ideal_levels())
        levels[200:] += 0.3 * LSB
        levels[600:] -= 0.5 * LSB
        result = linearity(levels)
        self.assertEqual(result['dnl_code'], 600)
        self.assertLess(result['dnl_max'], 0)

    def test_missing_code(self):
        levels = np.array(ideal_levels())
        levels[511:] -= LSB
        result = linearity(levels)
        self.assertEqual(result['missing'], [511])
        self.assertAlmostEqual(result['dnl'][510], -1.0, places=2)

    def test_inl_of_a_bow(self):
        # half an LSB of bow at mid-scale against the end-point line
        codes = np.arange(1, 1024)
        levels = codes * LSB + 0.5 * LSB * np.sin(np.pi * (codes - 1) / 1022)
        result = linearity(levels)
        self.assertAlmostEqual(result['inl_max'], 0.5, places=3)
        self.assertIn(result['inl_code'], (511, 512))

    def test_falling_levels_fail(self):
        levels = ideal_levels()
        levels[10], levels[11] = levels[11], levels[10]
        with self.assertRaises(MeasureError):
            linearity(levels)

    def test_garbled_levels_fail(self):
        for levels in ([], [0.1, 0.2], [0.1, float('nan'), 0.3, 0.4], [0.2, 0.2, 0.2, 0.2]):
            with self.assertRaises(MeasureError):
                linearity(levels)


class Spectrum(unittest.TestCase):
    def test_ideal_ten_bit_full_scale(self):
        # 6.02 * 10 + 1.76 dB for a full-scale sine
        codes = quantise(sine(8192, 2731, 0.4 * (1 - 1e-9)))
        self.assertAlmostEqual(sndr(codes, 2731), 61.96, delta=0.15)

    def test_ideal_at_the_bench_level(self):
        codes = quantise(sine(1024, 47, 0.4 * 10 ** (-0.5 / 20)))
        self.assertAlmostEqual(sndr(codes, 47), 61.46, delta=0.5)

    def test_nine_bits_read_six_db_less(self):
        codes = quantise(sine(8192, 2731, 0.4 * (1 - 1e-9)), bits=9)
        self.assertAlmostEqual(sndr(codes, 2731, full_code=511), 61.96 - 6.02, delta=0.15)

    def test_swapped_bits_lose_sndr(self):
        codes = quantise(sine(1024, 47, 0.4 * 10 ** (-0.5 / 20)))
        bit7, bit8 = (codes >> 7) & 1, (codes >> 8) & 1
        swapped = codes - (bit7 << 7) - (bit8 << 8) + (bit7 << 8) + (bit8 << 7)
        self.assertLess(sndr(swapped, 47), 30)

    def test_wrong_bin_reads_low(self):
        codes = quantise(sine(1024, 47, 0.4 * 10 ** (-0.5 / 20)))
        self.assertLess(sndr(codes, 43), 0)

    def test_garbled_records_fail(self):
        codes = quantise(sine(1024, 47, 0.3))
        cases = [(codes[:8], 3), (codes.astype(float), 47), (np.append(codes, 1024), 47), (codes, 0),
                 (codes, 512), (codes, 64), (np.full(1024, 500), 47)]
        for record, cycles in cases:
            with self.assertRaises(MeasureError):
                sndr(record, cycles)


class Files(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile('w', suffix='.txt', delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_levels_read_back(self):
        path = self.write(''.join('%d %.9e\n' % (code, level) for code, level in enumerate(ideal_levels(5), 1)))
        self.assertEqual(len(read_levels(path, count=5)), 5)

    def test_short_or_garbled_levels_fail(self):
        for text in ['1 0.1\n2 0.2\n', '1 0.1\n3 0.2\n2 0.3\n', '1 0.1\n2 x\n3 0.3\n', '']:
            with self.assertRaises(MeasureError):
                read_levels(self.write(text), count=3)

    def test_garbled_codes_fail(self):
        with self.assertRaises(MeasureError):
            read_codes(self.write('# note\n12\n13\nfourteen\n'))
        with self.assertRaises(MeasureError):
            read_codes(self.write(''))


if __name__ == '__main__':
    unittest.main()
