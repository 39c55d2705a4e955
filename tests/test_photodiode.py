import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from frames import MeasureError, codes, crossings, read_columns, sampling_edge
from photodiode import BITS, NAMES, photodiode_figures

VDD = 1.0
STEP = 10e-9


def synthetic(frames, integration_end=100e-6, stop=None, valid_delay=11e-6):
    """frames: list of (topsw opening time, select, code); returns time and columns."""
    stop = stop or frames[-1][0] + 13e-6
    time = np.arange(0.0, stop, STEP)
    columns = {name: np.zeros_like(time) for name in NAMES}
    columns['vddd'][:] = VDD
    columns['integrate'][time < integration_end] = 1.0
    columns['pixel_1na'] = np.minimum(time, integration_end) / 200e-6 * 0.2
    columns['pixel_2na'] = 2 * columns['pixel_1na']
    columns['topsw'][:] = VDD
    for opening, select, code in frames:
        frame_start = opening - 4e-6
        columns['topsw'][(time >= opening) & (time < frame_start + 16e-6)] = 0.0
        window = (time >= frame_start) & (time < frame_start + 16e-6)
        for bit in range(3):
            if select >> bit & 1:
                columns['select%d' % bit][window] = VDD
        valid = opening + valid_delay
        columns['dvalid'][(time >= valid) & (time < valid + 1e-6)] = VDD
        for index, name in enumerate(BITS):
            if code >> (9 - index) & 1:
                columns[name][time >= valid - 1e-9] = VDD
            else:
                columns[name][time >= valid - 1e-9] = 0.0
    return time, columns


def sequence(codes_by_select, first=104e-6):
    return [(first + 16e-6 * index, select, code)
            for index, (select, code) in enumerate(codes_by_select)]


class Crossings(unittest.TestCase):
    def test_ramp_crossing_time(self):
        time = np.linspace(0, 1e-6, 101)
        values = time / 1e-6
        self.assertAlmostEqual(crossings(time, values, 0.25)[0], 0.25e-6, delta=1e-12)
        self.assertEqual(len(crossings(time, values, 0.25, rising=False)), 0)

    def test_falling_edge_is_not_rising(self):
        time = np.linspace(0, 2e-6, 201)
        values = np.where(time < 0.5e-6, 0.0, 1.0) * np.where(time < 1.5e-6, 1.0, 0.0)
        rising = crossings(time, values, 0.5, rising=True)
        falling = crossings(time, values, 0.5, rising=False)
        self.assertAlmostEqual(rising[0], 0.495e-6, delta=1e-12)
        self.assertAlmostEqual(falling[0], 1.495e-6, delta=1e-12)


class Codes(unittest.TestCase):
    def test_msb_first(self):
        time, columns = synthetic(sequence([(0, 512), (1, 256), (2, 1)]))
        found = [code for _, code in codes(time, columns, BITS, columns['vddd'])]
        self.assertEqual(found, [512, 256, 1])

    def test_sampling_edge_is_eleven_clocks_back(self):
        self.assertAlmostEqual(sampling_edge(20e-6, [5e-6, 9e-6, 13e-6]), 9e-6)
        with self.assertRaises(MeasureError):
            sampling_edge(20e-6, [5e-6, 10e-6, 13e-6])


class Photodiode(unittest.TestCase):
    def test_known_errors_and_signs(self):
        time, columns = synthetic(sequence([(0, 1), (1, 1022), (2, 258), (3, 509)]))
        figures = photodiode_figures(time, columns)
        self.assertEqual(figures['error_dark_lsb'], 1)
        self.assertEqual(figures['error_bright_lsb'], -1)
        self.assertEqual(figures['error_1na_lsb'], 2)
        self.assertEqual(figures['error_2na_lsb'], -3)
        self.assertAlmostEqual(figures['pixel_1na_v'], 0.1, places=6)
        self.assertAlmostEqual(figures['pixel_2na_v'], 0.2, places=6)

    def test_bright_frame_after_the_step_is_the_one_read(self):
        time, columns = synthetic(sequence([(0, 2), (1, 1020), (1, 1023), (2, 256), (3, 512)]))
        self.assertEqual(photodiode_figures(time, columns)['code_bright'], 1020)
        time, columns = synthetic(sequence([(0, 2), (1, 1023), (1, 1020), (2, 256), (3, 512)]))
        self.assertEqual(photodiode_figures(time, columns)['code_bright'], 1023)

    def test_frame_sampled_before_integration_end_fails(self):
        frames = sequence([(0, 0), (1, 1023), (2, 256), (3, 512)])
        time, columns = synthetic(frames, integration_end=frames[2][0] + 0.5e-6)
        with self.assertRaises(MeasureError):
            photodiode_figures(time, columns)

    def test_missing_pixel_fails(self):
        time, columns = synthetic(sequence([(0, 0), (1, 1023), (2, 256)]))
        with self.assertRaises(MeasureError):
            photodiode_figures(time, columns)

    def test_code_matched_to_the_wrong_frame_fails(self):
        time, columns = synthetic(sequence([(0, 0), (1, 1023), (2, 256), (3, 512)]), valid_delay=10e-6)
        with self.assertRaises(MeasureError):
            photodiode_figures(time, columns)


class Files(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            read_columns('/nonexistent/photodiode.txt', NAMES)

    def test_garbled_file(self):
        with tempfile.NamedTemporaryFile('w', suffix='.txt', delete=False) as handle:
            handle.write('0 1 0 x\n1e-9 1 1e-9 0\n')
        try:
            with self.assertRaises(MeasureError):
                read_columns(handle.name, ['a', 'b'])
        finally:
            os.unlink(handle.name)

    def test_wrong_column_count(self):
        with tempfile.NamedTemporaryFile('w', suffix='.txt', delete=False) as handle:
            handle.write('0 1 0 0\n1e-9 1 1e-9 0\n')
        try:
            with self.assertRaises(MeasureError):
                read_columns(handle.name, ['a', 'b', 'c'])
        finally:
            os.unlink(handle.name)


if __name__ == '__main__':
    unittest.main()
