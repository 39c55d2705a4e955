import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from frames import MeasureError as WaveError
from offset import (DECISION_READ, LEVEL_READ, NOISE_READ, WAVES, decision_times, noise_frame, read_frames,
                    search_frame, stimulus, stop_time, valid_time)
from offset_measure import MeasureError, noise_gain, noise_transconductance, search_trip, shift_response


def convert(trip, step=0.01, zero=5.12):
    """Levels, decisions and code of the controller's search on a comparator that trips at trip."""
    code, levels, bits = 0, [], []
    for index in range(10):
        trial = code | (512 >> index)
        level = step * trial - zero
        bit = 1 if level > trip else 0
        levels.append(level)
        bits.append(bit)
        if not bit:
            code = trial
    return levels, bits, code


def flip(level, trip, gain, step=0.0002, zero=0.1024):
    """The noise search at a fixed input: a decision gives 1 when level + gain * noise exceeds trip."""
    noise, bits, code = convert((trip - level) / gain, step, zero)
    return noise, bits, code


class Search(unittest.TestCase):
    def test_positive_trip(self):
        levels, bits, code = convert(0.317)
        self.assertEqual(code, 543)
        offset, inside = search_trip(levels, bits, code)
        self.assertAlmostEqual(offset, 0.315)
        self.assertTrue(inside)

    def test_negative_trip(self):
        levels, bits, code = convert(-0.873)
        offset, _ = search_trip(levels, bits, code)
        self.assertAlmostEqual(offset, -0.875)

    def test_half_code_above_the_last_kept(self):
        self.assertAlmostEqual(search_trip(*convert(-0.2699))[0], -0.265)
        self.assertAlmostEqual(search_trip(*convert(-0.2601))[0], -0.265)

    def test_other_scale(self):
        noise, bits, code = convert(-0.0431, 0.0002, 0.1024)
        trip, inside = search_trip(noise, bits, code, 0.0002, 0.1024)
        self.assertAlmostEqual(trip, -0.0431, delta=0.0001)
        self.assertTrue(inside)

    def test_shifted_top_plate(self):
        offset, _ = search_trip(*convert(-0.2))
        shifted, _ = search_trip(*convert(0.3))
        self.assertAlmostEqual(shift_response(offset, shifted), 0.5)
        self.assertAlmostEqual(shift_response(shifted, offset), -0.5)

    def test_ends_of_the_range_fail(self):
        levels, bits, code = convert(-6.0)
        self.assertEqual(code, 0)
        self.assertFalse(search_trip(levels, bits, code)[1])
        levels, bits, code = convert(5.2)
        self.assertEqual(code, 1023)
        self.assertFalse(search_trip(levels, bits, code)[1])

    def test_inverted_levels_fail(self):
        levels, bits, code = convert(0.317)
        with self.assertRaises(MeasureError):
            search_trip([-level for level in levels], bits, code)

    def test_other_scale_fails(self):
        levels, bits, code = convert(0.317)
        with self.assertRaises(MeasureError):
            search_trip(levels, bits, code, 0.02, 5.12)

    def test_other_code_fails(self):
        levels, bits, code = convert(0.317)
        with self.assertRaises(MeasureError):
            search_trip(levels, bits, code + 1)
        with self.assertRaises(MeasureError):
            search_trip(levels, bits, 1024)

    def test_garbled(self):
        levels, bits, code = convert(0.317)
        with self.assertRaises(MeasureError):
            search_trip(levels[:9], bits[:9], code)
        with self.assertRaises(MeasureError):
            search_trip(levels[:9] + [float('nan')], bits, code)


class Gain(unittest.TestCase):
    def gain(self, gain, sigma=0.085, trip=0.02):
        flips = []
        for level in (trip + sigma, trip - sigma):
            noise, bits, code = flip(level, trip, gain, 8 * sigma / 1024, 4 * sigma)
            flips.append(search_trip(noise, bits, code, 8 * sigma / 1024, 4 * sigma)[0])
        return noise_gain(trip + sigma, trip - sigma, *flips)

    def test_whole_noise(self):
        self.assertAlmostEqual(self.gain(1.0), 1.0, delta=0.01)

    def test_double_and_averaged_noise(self):
        self.assertAlmostEqual(self.gain(2.0), 2.0, delta=0.03)
        self.assertAlmostEqual(self.gain(0.6), 0.6, delta=0.01)

    def test_noise_beyond_the_range_gives_a_low_bound(self):
        self.assertLess(self.gain(0.16), 0.3)

    def test_known_answer(self):
        self.assertAlmostEqual(noise_gain(0.1, -0.1, -0.05, 0.15), 1.0)
        self.assertAlmostEqual(noise_gain(0.1, -0.1, -0.2, 0.2), 0.5)

    def test_swapped_inputs_fail(self):
        with self.assertRaises(MeasureError):
            noise_gain(-0.1, 0.1, -0.1, 0.1)
        with self.assertRaises(MeasureError):
            noise_gain(0.1, -0.1, 0.1, -0.1)

    def test_missing_flip_fails(self):
        with self.assertRaises(MeasureError):
            noise_gain(0.1, -0.1, float('nan'), 0.1)


class Transconductance(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(noise_transconductance(97.968, 2.0127), 20.545e-6, delta=0.001e-6)
        self.assertAlmostEqual(noise_transconductance(50.0, 2.0), 40e-6)

    def test_swapped_figures_differ(self):
        self.assertGreater(noise_transconductance(2.0, 100.0) / noise_transconductance(100.0, 2.0), 1000)

    def test_missing_or_garbled_fails(self):
        for input_uv, output_na in ((float('nan'), 2.0), (97.0, float('nan')), (0.0, 2.0), (97.0, -2.0),
                                    ('97', 2.0), (97.0, None)):
            with self.assertRaises(MeasureError):
                noise_transconductance(input_uv, output_na)


class Shift(unittest.TestCase):
    def test_missing_offset_fails(self):
        with self.assertRaises(MeasureError):
            shift_response(float('nan'), 0.6)
        with self.assertRaises(MeasureError):
            shift_response(0.1, float('nan'))


def write_waves(path, frames, decisions, codes, trim, vdd=1.0, cal_end=41.5e-6, held=None):
    """Waveforms as wrdata writes them: for each frame its decisions (level in mV, bit, noise in mV)
    and its code on dout from the end of the frame."""
    time = np.arange(0.0, stop_time(frames) + 1e-9, 50e-9)
    columns = {name: np.zeros_like(time) for name in WAVES}
    columns['vddd'][:] = vdd
    columns['cm_ref'][:] = 0.65
    columns['inn_src'][:] = 0.65
    columns['cal'][time < cal_end] = vdd
    columns['held'][:] = codes[0] if held is None else held
    for when, (level, bit, noise) in zip(decision_times(frames), decisions):
        columns['inn_src'][(time >= when) & (time < when + 1e-6)] = 0.65 - level * 1e-3
        columns['out'][(time >= when + 0.5e-6) & (time < when + 1.5e-6)] = vdd * bit
        columns['noise'][(time >= when) & (time < when + 1e-6)] = noise * 1e-3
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
        self.assertAlmostEqual(search_trip(read_levels, read_bits, results[0]['code'])[0], -0.435)

    def test_noise_frame_read_back(self):
        levels, bits, code = convert(0.2)
        noise, noise_bits, noise_code = flip(0.285, 0.2, 1.0)
        frames = [search_frame(), noise_frame(0.08)]
        decisions = list(zip(levels, bits, [0.0] * 10)) + list(zip([0.285] * 10, noise_bits, noise))
        write_waves(self.path, frames, decisions, [code, noise_code], 1)
        results, _ = read_frames(self.folder, frames)
        self.assertEqual(results[1]['code'], noise_code)
        self.assertAlmostEqual(results[1]['decisions'][3][0], 0.285)
        self.assertAlmostEqual(results[1]['decisions'][4][2], noise[4])

    def test_other_held_code_fails(self):
        levels, bits, code = convert(0.2)
        frames = [search_frame(), noise_frame(0.08)]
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
        frames = [search_frame(), search_frame(-0.5), noise_frame(0.1)]
        times = decision_times(frames)
        self.assertEqual(len(times), 30)
        self.assertAlmostEqual(times[0], 47.5e-6)
        self.assertAlmostEqual(times[10], 63.5e-6)
        self.assertAlmostEqual(valid_time(0), 57.7e-6)
        self.assertLess(valid_time(0), stop_time(frames[:1]))
        self.assertLess(valid_time(2), stop_time(frames))
        self.assertLess(times[-1] + DECISION_READ, stop_time(frames))
        self.assertTrue(0.5e-6 < NOISE_READ < DECISION_READ < 1e-6)
        self.assertTrue(0.5e-6 < LEVEL_READ < 1e-6)

    def test_noise_frames_need_a_search_first(self):
        with self.assertRaises(MeasureError):
            stimulus([noise_frame(0.1)], [0.0] * 6)
        with self.assertRaises(MeasureError):
            stimulus([search_frame()], [0.0] * 5)

    def test_stimulus(self):
        lines = stimulus([search_frame(), search_frame(-0.5), noise_frame(0.085), noise_frame(-0.085)],
                         [0.1, -0.1, 0.2, 0.0, 0.05, 0.07])
        source = {line.split()[0]: line for line in lines}
        self.assertIn('{vcm-5.000000e-04}', source['vcm'])
        self.assertIn('5.8601e-05 {vcm-5.000000e-04}', source['vcm'])
        self.assertIn('7.4601e-05 {vcm+0.000000e+00}', source['vcm'])

        # inn on vcm until the first decision of each frame, and back on it after the code
        self.assertIn('4.7601e-05 1.000000e+00', source['vsearch'])
        self.assertIn('5.7601e-05 0.000000e+00', source['vsearch'])
        self.assertIn('6.3601e-05 1.000000e+00', source['vsearch'])
        self.assertIn('7.9601e-05 1.000000e+00', source['vfixed'])
        self.assertIn('8.9601e-05 0.000000e+00', source['vfixed'])
        self.assertIn('7.9601e-05 8.500000e-05', source['vdither'])
        self.assertIn('9.5601e-05 -8.500000e-05', source['vdither'])
        self.assertIn('5.7701e-05 1.000000e+00', source['vhold'])

        # trim draws in the precharge before each decision, zero after the last
        self.assertIn('3.5751e-05 1.000000e-04', source['vdraws'])
        self.assertIn('3.6751e-05 -1.000000e-04', source['vdraws'])
        self.assertIn('4.1751e-05 0.000000e+00', source['vdraws'])

        # the noise code from the first decision of each noise frame to its code
        self.assertIn('7.9601e-05 1.000000e+00', source['vnoise_gate'])
        self.assertIn('8.9601e-05 0.000000e+00', source['vnoise_gate'])
        self.assertIn('9.5601e-05 1.000000e+00', source['vnoise_gate'])

        alone = {line.split()[0]: line for line in stimulus([search_frame()], [0.0] * 6)}
        for name in ('vhold', 'vfixed', 'vnoise_gate', 'vdither', 'vcm'):
            self.assertIn(' dc ', alone[name])


if __name__ == '__main__':
    unittest.main()
