import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from frames import MeasureError as WaveError
from offset import (DECISION_READ, NOISE_READ, STAIRCASE, WAVES, decision_times, frame_plan, read_decisions,
                    stimulus, stop_time)
from offset_measure import MeasureError, decision_spread, shift_response, staircase_offset, threshold


def decide(levels, trip, gain=1.0, draws=None):
    draws = draws or [0.0] * len(levels)
    return [1 if level + gain * draw > trip else 0 for level, draw in zip(levels, draws)]


def spaced_draws(count, sigma=0.1, seed=7):
    return list(np.random.default_rng(seed).normal(0.0, sigma, count))


class Staircase(unittest.TestCase):
    def test_positive_trip(self):
        offset, ones, flips = staircase_offset(STAIRCASE, decide(STAIRCASE, 0.32))
        self.assertAlmostEqual(offset, 0.3)
        self.assertEqual((ones, flips), (12, 1))

    def test_negative_trip(self):
        offset, _, _ = staircase_offset(STAIRCASE, decide(STAIRCASE, -0.87))
        self.assertAlmostEqual(offset, -0.9)

    def test_no_flip_gets_the_end(self):
        self.assertAlmostEqual(staircase_offset(STAIRCASE, [1] * 30)[0], -1.5)
        self.assertAlmostEqual(staircase_offset(STAIRCASE, [0] * 30)[0], 1.5)

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            staircase_offset(STAIRCASE, [1] * 29)
        with self.assertRaises(MeasureError):
            staircase_offset([1.0, 0.9, 0.7], [1, 0, 0])
        with self.assertRaises(MeasureError):
            staircase_offset(list(reversed(STAIRCASE)), [0] * 30)


class Spread(unittest.TestCase):
    def spread(self, gain, trip=0.02, swing=0.075, count=40):
        high_draws, low_draws = spaced_draws(count, seed=1), spaced_draws(count, seed=2)
        high = decide([trip + swing] * count, trip, gain, high_draws)
        low = decide([trip - swing] * count, trip, gain, low_draws)
        return decision_spread(trip + swing, trip - swing, high_draws, high, low_draws, low)

    def test_whole_noise(self):
        gain, wrong = self.spread(1.0)
        self.assertAlmostEqual(gain, 1.0, delta=0.1)
        self.assertEqual(wrong, 0)

    def test_double_and_averaged_noise(self):
        self.assertAlmostEqual(self.spread(2.0, swing=0.15)[0], 2.0, delta=0.2)
        self.assertAlmostEqual(self.spread(0.16, swing=0.012)[0], 0.16, delta=0.016)

    def test_threshold_known(self):
        self.assertAlmostEqual(threshold([0.1, -0.2, 0.3, -0.1], [1, 0, 1, 0])[0], 0.0)
        self.assertAlmostEqual(threshold([-0.1, 0.3, -0.2, 0.1], [0, 1, 0, 1])[0], 0.0)

    def test_disagreeing_decision_counted(self):
        theta, wrong = threshold([-0.3, -0.2, -0.1, 0.1, 0.2, 0.3], [0, 1, 0, 1, 1, 1])
        self.assertEqual(wrong, 1)
        self.assertLess(theta, 0.1)

    def test_swapped_inputs_fail(self):
        draws = spaced_draws(20)
        with self.assertRaises(MeasureError):
            decision_spread(-0.05, 0.05, draws, decide([0.05] * 20, 0, 1, draws), draws,
                            decide([-0.05] * 20, 0, 1, draws))

    def test_unmoved_decisions_fail(self):
        draws = spaced_draws(20)
        with self.assertRaises(MeasureError):
            threshold(draws, [1] * 20)
        with self.assertRaises(MeasureError):
            threshold(draws, [0] * 19)


class Shift(unittest.TestCase):
    def test_known_shift(self):
        self.assertAlmostEqual(shift_response(0.1, 0.6, 31, 31), 0.5)
        self.assertAlmostEqual(shift_response(0.6, 0.1, 31, 31), -0.5)

    def test_other_calibration_fails(self):
        with self.assertRaises(MeasureError):
            shift_response(0.1, 0.6, 31, 30)

    def test_missing_offset_fails(self):
        with self.assertRaises(MeasureError):
            shift_response(float('nan'), 0.6, 31, 31)


def write_waves(path, frames, bits, draws, code, vdd=1.0, cal_end=41.5e-6):
    """Waveforms as wrdata writes them, with OUT and the noise set for each decision."""
    time = np.arange(0.0, stop_time(frames) + 1e-9, 50e-9)
    columns = {name: np.zeros_like(time) for name in WAVES}
    columns['vddd'][:] = vdd
    columns['cal'][time < cal_end] = vdd
    for when, bit, draw in zip(decision_times(frames), bits, draws):
        window = (time >= when + 0.5e-6) & (time < when + 1.5e-6)
        columns['out'][window] = vdd * bit
        columns['noise'][(time >= when + 0.25e-6) & (time < when + 1.25e-6)] = draw * 1e-3
    for index, name in enumerate(['trim5', 'trim4', 'trim3', 'trim2', 'trim1', 'trim0']):
        columns[name][:] = vdd * (code >> (5 - index) & 1)
    data = np.column_stack([column for name in WAVES for column in (time, columns[name])])
    np.savetxt(path, data)


class Waves(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.frames = frame_plan(STAIRCASE)

    def test_decisions_read_back(self):
        bits = decide(STAIRCASE, -0.43)
        draws = [0.01 * k for k in range(30)]
        write_waves(os.path.join(self.folder, 'offset_waves'), self.frames, bits, draws, 0b011110)
        read_bits, read_draws, code = read_decisions(self.folder, self.frames)
        self.assertEqual(read_bits, bits)
        self.assertEqual(code, 30)
        self.assertAlmostEqual(read_draws[7], 0.07)
        self.assertAlmostEqual(staircase_offset(STAIRCASE, read_bits)[0], -0.4)

    def test_search_still_running_fails(self):
        write_waves(os.path.join(self.folder, 'offset_waves'), self.frames, [0] * 30, [0] * 30, 1, cal_end=50e-6)
        with self.assertRaises(MeasureError):
            read_decisions(self.folder, self.frames)

    def test_missing_and_short_files_fail(self):
        with self.assertRaises(WaveError):
            read_decisions(self.folder, self.frames)
        with open(os.path.join(self.folder, 'offset_waves'), 'w') as handle:
            handle.write('0 1 0 0\n1e-6 1 1e-6 0\n')
        with self.assertRaises(WaveError):
            read_decisions(self.folder, self.frames)

    def test_decision_times(self):
        times = decision_times(self.frames)
        self.assertEqual(len(times), 30)
        self.assertAlmostEqual(times[0], 47.5e-6)
        self.assertAlmostEqual(times[10], 63.5e-6)
        self.assertAlmostEqual(times[-1], 88.5e-6)
        self.assertLess(times[-1] + DECISION_READ, stop_time(self.frames))
        self.assertTrue(0.5e-6 < NOISE_READ < DECISION_READ < 1e-6)

    def test_stimulus_levels(self):
        lines = stimulus(frame_plan(STAIRCASE[:10]) + frame_plan([0.2] * 10, noise=True, top_shift_mv=-0.5))
        inn = next(line for line in lines if line.startswith('vinn'))
        self.assertIn('{vcm-1.450000e-03}', inn)
        self.assertIn('{vcm-2.000000e-04}', inn)
        top = next(line for line in lines if line.startswith('vcm'))
        self.assertIn('{vcm-5.000000e-04}', top)


if __name__ == '__main__':
    unittest.main()
