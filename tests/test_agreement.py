import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from frames import MeasureError
from agreement import BITS, NAMES, input_levels, transistor_codes, worst_difference

VDD = 1.2
STEP = 10e-9


def synthetic(frames, first=60e-6):
    """frames: (level, code) in the order converted; level 8 stands for a frame sampled after the last level."""
    stop = first + 16e-6 * len(frames) + 13e-6
    time = np.arange(0.0, stop, STEP)
    columns = {name: np.zeros_like(time) for name in NAMES}
    columns['vddd'][:] = VDD
    columns['topsw'][:] = VDD
    for index, (level, code) in enumerate(frames):
        opening = first + 16e-6 * index
        frame_start = opening - 4e-6
        columns['topsw'][(time >= opening) & (time < frame_start + 16e-6)] = 0.0
        window = (time >= frame_start) & (time < frame_start + 16e-6)
        for bit, name in enumerate(['select0', 'select1', 'select2', 'select3']):
            if level >> bit & 1:
                columns[name][window] = VDD
        valid = opening + 11e-6
        columns['dvalid'][(time >= valid) & (time < valid + 1e-6)] = VDD
        for position, name in enumerate(BITS):
            columns[name][time >= valid - 1e-9] = VDD if code >> (9 - position) & 1 else 0.0
    return time, columns


class Levels(unittest.TestCase):
    def test_levels_lie_on_code_transitions(self):
        levels = input_levels(0.8)
        self.assertEqual(len(levels), 8)
        self.assertAlmostEqual(levels[0], 0.05)
        self.assertAlmostEqual(levels[7], 0.75)
        for index, level in enumerate(levels):
            self.assertAlmostEqual(level / (0.8 / 1024), 64 + 128 * index)


class TransistorCodes(unittest.TestCase):
    def test_codes_follow_their_sampled_level(self):
        frames = [(level, 64 + 128 * level + level) for level in range(8)]
        time, columns = synthetic(frames)
        self.assertEqual(transistor_codes(time, columns), [code for _, code in frames])

    def test_frame_after_the_last_level_is_ignored(self):
        frames = [(level, 128 * level + 64) for level in range(8)] + [(8, 1023)]
        time, columns = synthetic(frames)
        self.assertEqual(transistor_codes(time, columns)[7], 7 * 128 + 64)

    def test_first_frame_of_a_level_counts(self):
        frames = [(0, 63), (0, 70)] + [(level, 128 * level + 64) for level in range(1, 8)]
        time, columns = synthetic(frames)
        self.assertEqual(transistor_codes(time, columns)[0], 63)

    def test_missing_level_fails(self):
        frames = [(level, 128 * level + 64) for level in range(7)]
        time, columns = synthetic(frames)
        with self.assertRaises(MeasureError):
            transistor_codes(time, columns)


class WorstDifference(unittest.TestCase):
    def test_largest_magnitude_with_sign(self):
        self.assertEqual(worst_difference([64, 192, 320], [65, 189, 321]), (-3, 1))

    def test_either_order(self):
        self.assertEqual(worst_difference([10, 20], [12, 19]), (2, 0))
        self.assertEqual(worst_difference([20, 10], [19, 12]), (2, 1))

    def test_unequal_lengths_fail(self):
        with self.assertRaises(MeasureError):
            worst_difference([1, 2, 3], [1, 2])

    def test_empty_fails(self):
        with self.assertRaises(MeasureError):
            worst_difference([], [])


if __name__ == '__main__':
    unittest.main()
