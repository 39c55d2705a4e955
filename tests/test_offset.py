import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from frames import MeasureError as WaveError
from offset import (DECISION_READ, LEVEL_READ, NOISE_READ, WAVES, decision_times, fixed_frames, read_frames,
                    search_frame, stimulus, stop_time, valid_time)
from offset_measure import (MeasureError, decision_spread, search_offset, shift_response, stratified_draws,
                            threshold)


def decide(levels, trip, gain=1.0, draws=None):
    draws = draws or [0.0] * len(levels)
    return [1 if level + gain * draw > trip else 0 for level, draw in zip(levels, draws)]


def spaced_draws(count, sigma=0.1, seed=7):
    return list(np.random.default_rng(seed).normal(0.0, sigma, count))


def convert(trip_mv):
    """Levels, decisions and code of the controller's search on a comparator that trips at trip_mv."""
    code, levels, bits = 0, [], []
    for index in range(10):
        trial = code | (512 >> index)
        level = 0.01 * trial - 5.12
        bit = 1 if level > trip_mv else 0
        levels.append(level)
        bits.append(bit)
        if not bit:
            code = trial
    return levels, bits, code


class Search(unittest.TestCase):
    def test_positive_trip(self):
        levels, bits, code = convert(0.317)
        self.assertEqual(code, 543)
        offset, inside = search_offset(levels, bits, code)
        self.assertAlmostEqual(offset, 0.315)
        self.assertTrue(inside)

    def test_negative_trip(self):
        levels, bits, code = convert(-0.873)
        offset, _ = search_offset(levels, bits, code)
        self.assertAlmostEqual(offset, -0.875)

    def test_half_code_above_the_last_kept(self):
        self.assertAlmostEqual(search_offset(*convert(-0.2699))[0], -0.265)
        self.assertAlmostEqual(search_offset(*convert(-0.2601))[0], -0.265)

    def test_shifted_top_plate(self):
        offset, _ = search_offset(*convert(-0.2))
        shifted, _ = search_offset(*convert(0.3))
        self.assertAlmostEqual(shift_response(offset, shifted), 0.5)
        self.assertAlmostEqual(shift_response(shifted, offset), -0.5)

    def test_ends_of_the_range_fail(self):
        levels, bits, code = convert(-6.0)
        self.assertEqual(code, 0)
        self.assertFalse(search_offset(levels, bits, code)[1])
        levels, bits, code = convert(5.2)
        self.assertEqual(code, 1023)
        self.assertFalse(search_offset(levels, bits, code)[1])

    def test_inverted_levels_fail(self):
        levels, bits, code = convert(0.317)
        with self.assertRaises(MeasureError):
            search_offset([-level for level in levels], bits, code)

    def test_other_code_fails(self):
        levels, bits, code = convert(0.317)
        with self.assertRaises(MeasureError):
            search_offset(levels, bits, code + 1)
        with self.assertRaises(MeasureError):
            search_offset(levels, bits, 1024)

    def test_garbled(self):
        levels, bits, code = convert(0.317)
        with self.assertRaises(MeasureError):
            search_offset(levels[:9], bits[:9], code)
        with self.assertRaises(MeasureError):
            search_offset(levels[:9] + [float('nan')], bits, code)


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
    def test_missing_offset_fails(self):
        with self.assertRaises(MeasureError):
            shift_response(float('nan'), 0.6)
        with self.assertRaises(MeasureError):
            shift_response(0.1, float('nan'))


def write_waves(path, frames, decisions, codes, trim, vdd=1.0, cal_end=41.5e-6, held=None):
    """Waveforms as wrdata writes them: for each frame its decisions (level in mV, bit, draw in mV)
    and its code on dout from the end of the frame."""
    time = np.arange(0.0, stop_time(frames) + 1e-9, 50e-9)
    columns = {name: np.zeros_like(time) for name in WAVES}
    columns['vddd'][:] = vdd
    columns['cm_ref'][:] = 0.65
    columns['inn_src'][:] = 0.65
    columns['cal'][time < cal_end] = vdd
    columns['held'][:] = codes[0] if held is None else held
    for when, (level, bit, draw) in zip(decision_times(frames), decisions):
        columns['inn_src'][(time >= when) & (time < when + 1e-6)] = 0.65 - level * 1e-3
        columns['out'][(time >= when + 0.5e-6) & (time < when + 1.5e-6)] = vdd * bit
        columns['noise'][(time >= when + 0.25e-6) & (time < when + 1.25e-6)] = draw * 1e-3
    for index, code in enumerate(codes):
        valid = valid_time(index) - 0.2e-6
        columns['dout'][time >= valid] = code
        columns['dvalid'][(time >= valid) & (time < valid + 1e-6)] = vdd
    for index, name in enumerate(['trim5', 'trim4', 'trim3', 'trim2', 'trim1', 'trim0']):
        columns[name][:] = vdd * (trim >> (5 - index) & 1)
    data = np.column_stack([column for name in WAVES for column in (time, columns[name])])
    np.savetxt(path, data)


class Waves(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, 'offset_waves')

    def test_search_read_back(self):
        levels, bits, code = convert(-0.43)
        frames = [search_frame()]
        write_waves(self.path, frames, list(zip(levels, bits, [0.0] * 10)), [code], 0b011110)
        results, trim = read_frames(self.folder, frames)
        self.assertEqual(trim, 30)
        self.assertEqual(results[0]['code'], code)
        read_levels, read_bits, _ = zip(*results[0]['decisions'])
        self.assertEqual(list(read_bits), bits)
        self.assertAlmostEqual(search_offset(read_levels, read_bits, results[0]['code'])[0], -0.435)

    def test_fixed_frames_read_back(self):
        levels, bits, code = convert(0.2)
        draws = spaced_draws(10)
        frames = [search_frame()] + fixed_frames([0.06, -0.06] * 5, draws)
        fixed = [(0.205 + planned, bit, draw) for planned, bit, draw in
                 zip([0.06, -0.06] * 5, [1, 0] * 5, draws)]
        write_waves(self.path, frames, list(zip(levels, bits, [0.0] * 10)) + fixed, [code, 3], 1)
        results, _ = read_frames(self.folder, frames)
        self.assertIsNone(results[1]['code'])
        self.assertAlmostEqual(results[1]['decisions'][3][0], 0.145)
        self.assertAlmostEqual(results[1]['decisions'][4][2], draws[4])

    def test_other_held_code_fails(self):
        levels, bits, code = convert(0.2)
        frames = [search_frame()] + fixed_frames([0.06, -0.06] * 5, [0.0] * 10)
        write_waves(self.path, frames, list(zip(levels, bits, [0.0] * 10)) * 2, [code, 3], 1, held=code + 1)
        with self.assertRaises(MeasureError):
            read_frames(self.folder, frames)

    def test_search_still_running_fails(self):
        frames = [search_frame()]
        write_waves(self.path, frames, list(zip(*convert(0.1)[:2], [0.0] * 10)), [0], 1, cal_end=50e-6)
        with self.assertRaises(MeasureError):
            read_frames(self.folder, frames)

    def test_missing_and_short_files_fail(self):
        frames = [search_frame()]
        with self.assertRaises(WaveError):
            read_frames(self.folder, frames)
        with open(self.path, 'w') as handle:
            handle.write('0 1 0 0\n1e-6 1 1e-6 0\n')
        with self.assertRaises(WaveError):
            read_frames(self.folder, frames)

    def test_timing(self):
        frames = [search_frame(), search_frame(-0.5)] + fixed_frames([0.1] * 10, [0.0] * 10)
        times = decision_times(frames)
        self.assertEqual(len(times), 30)
        self.assertAlmostEqual(times[0], 47.5e-6)
        self.assertAlmostEqual(times[10], 63.5e-6)
        self.assertAlmostEqual(valid_time(0), 57.7e-6)
        self.assertLess(valid_time(0), stop_time(frames[:1]))
        self.assertLess(times[-1] + DECISION_READ, stop_time(frames))
        self.assertTrue(0.5e-6 < NOISE_READ < DECISION_READ < 1e-6)
        self.assertTrue(0.5e-6 < LEVEL_READ < 1e-6)

    def test_fixed_frames_need_a_search_first(self):
        with self.assertRaises(MeasureError):
            stimulus(fixed_frames([0.1] * 10, [0.0] * 10), [0.0] * 6)
        with self.assertRaises(MeasureError):
            fixed_frames([0.1] * 9, [0.0] * 9)
        with self.assertRaises(MeasureError):
            fixed_frames([0.1] * 10, [0.0] * 9)
        with self.assertRaises(MeasureError):
            stimulus([search_frame()], [0.0] * 5)

    def test_stimulus(self):
        draws = [0.01 * (k + 1) for k in range(10)]
        lines = stimulus([search_frame(), search_frame(-0.5)] + fixed_frames([0.06, -0.06] * 5, draws),
                         [0.1, -0.1, 0.2, 0.0, 0.05, 0.07])
        source = {line.split()[0]: line for line in lines}
        self.assertIn('{vcm-5.000000e-04}', source['vcm'])
        self.assertIn('7.4601e-05 1.000000e+00', source['vfixed'])
        self.assertIn('7.9601e-05 6.000000e-05', source['vdither'])
        self.assertIn('8.0601e-05 -6.000000e-05', source['vdither'])
        self.assertIn('5.7701e-05 1.000000e+00', source['vhold'])

        # trim draws in the precharge before each decision, fixed draws likewise, zero after each run
        noise = source['vnoise']
        self.assertIn('3.5751e-05 1.000000e-04', noise)
        self.assertIn('3.6751e-05 -1.000000e-04', noise)
        self.assertIn('4.1751e-05 0.000000e+00', noise)
        self.assertIn('7.9751e-05 1.000000e-05', noise)
        self.assertIn('8.8751e-05 1.000000e-04', noise)
        self.assertIn('8.9751e-05 0.000000e+00', noise)

        alone = {line.split()[0]: line for line in stimulus([search_frame()], [0.0] * 6)}
        self.assertIn(' dc ', alone['vhold'])
        self.assertIn(' dc ', alone['vfixed'])
        self.assertIn(' dc ', alone['vnoise'])


class Draws(unittest.TestCase):
    def test_one_draw_a_band(self):
        draws = stratified_draws(20, 2.0, np.random.default_rng(4))
        self.assertEqual(len(draws), 20)
        ordered = sorted(draws)
        self.assertTrue(-2.0 * 1.96 - 0.5 < ordered[0] < -2.0 * 1.64)
        self.assertTrue(2.0 * 1.64 < ordered[-1] < 2.0 * 1.96 + 0.5)
        self.assertTrue(-2.0 * 0.13 < ordered[9] < 0 < ordered[10] < 2.0 * 0.13)
        self.assertAlmostEqual(float(np.std(draws)), 2.0, delta=0.25)
        self.assertNotEqual(draws, ordered)

    def test_bad_request_fails(self):
        with self.assertRaises(MeasureError):
            stratified_draws(1, 1.0, np.random.default_rng(4))
        with self.assertRaises(MeasureError):
            stratified_draws(20, 0.0, np.random.default_rng(4))


if __name__ == '__main__':
    unittest.main()
