import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from linearity import weights_part
from model import PLATES, WEIGHTS, SimulationError, ahead_of_array, array_weights, core_draws, measure_parameters
from weights_compare import largest, read_run, run_key, weight_differences

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cases')
IDEAL = [2.0 ** bit / 1024 for bit in range(10)]


def capacitances(units, parasitic=150.0, unit=6.3):
    """plate_b10_ff to plate_b0_ff from units per plate, b10 first, and the top plate's whole."""
    values = {'plate_b%d_ff' % (10 - index): count * unit for index, count in enumerate(units)}
    values['top_ff'] = sum(values.values()) + parasitic
    return values


class CoreDraws(unittest.TestCase):
    def read(self):
        with open(os.path.join(CASES, 'core_draws.spice')) as handle:
            return handle.read()

    def test_instances_ahead_of_the_array_on_ground(self):
        self.assertEqual(core_draws(self.read()), [
            'xdraw_s1 0 0 0 0 0 sample_switch m=8',
            'xdraw_s0 0 0 0 0 0 sample_switch',
            'xdraw_d1 0 0 0 0 0 0 cdac_driver'])

    def test_core_without_array_fails(self):
        text = self.read().replace('xdac VX B1 B0 VSS cdac', '')
        with self.assertRaises(SimulationError):
            core_draws(text)

    def test_missing_core_fails(self):
        with self.assertRaises(SimulationError):
            core_draws(self.read(), cell='nokit_core')

    def test_element_ahead_of_array_fails(self):
        text = self.read().replace('xd1 B1', 'rd1 B1 D0 1k\nxd1 B1')
        with self.assertRaises(SimulationError):
            core_draws(text)

    def test_lines_inserted_ahead_of_array(self):
        deck = 'title\nvtop top 0 1\nxarray top b 0 cdac\n.end\n'
        self.assertEqual(ahead_of_array(deck, ['xdraw_s1 0 0 switch']),
                         'title\nvtop top 0 1\nxdraw_s1 0 0 switch\nxarray top b 0 cdac\n.end\n')

    def test_deck_without_array_fails(self):
        with self.assertRaises(SimulationError):
            ahead_of_array('title\nxother top b 0 cdac\n.end\n', ['x'])


class ArrayWeights(unittest.TestCase):
    def test_binary_array(self):
        units = [512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1]
        weights = array_weights(capacitances(units))
        top = 1024 * 6.3 + 150
        self.assertAlmostEqual(weights['weight_d9'], 512 * 6.3 / top, places=12)
        self.assertAlmostEqual(weights['weight_d0'], 6.3 / top, places=12)
        self.assertAlmostEqual(weights['weight_total'], 1024 * 6.3 / top, places=12)

    def test_plates_in_order(self):
        # d0 drives b1, and b0 is the dummy, so unequal units show a swap
        units = [512, 256, 128, 64, 32, 16, 8, 4, 2, 3, 5]
        weights = array_weights(capacitances(units))
        self.assertAlmostEqual(weights['weight_d0'] / weights['weight_d1'], 1.5)
        self.assertAlmostEqual(weights['weight_d8'] / weights['weight_d9'], 0.5)

    def test_negative_plate_fails(self):
        values = capacitances([512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1])
        values['plate_b4_ff'] = -values['plate_b4_ff']
        with self.assertRaises(SimulationError):
            array_weights(values)

    def test_top_below_plates_fails(self):
        values = capacitances([512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1], parasitic=-10)
        with self.assertRaises(SimulationError):
            array_weights(values)

    def test_missing_plate_fails(self):
        values = capacitances([512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1])
        del values[PLATES[3]]
        with self.assertRaises(SimulationError):
            array_weights(values)

    def test_garbled_plate_fails(self):
        values = capacitances([512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1])
        values['top_ff'] = 'nan)'
        with self.assertRaises(SimulationError):
            array_weights(values)


def printed(deck, name, folder):
    """What each part's deck prints, for a parameter run without ngspice."""
    values = {'model_weights': dict({name: weight for name, weight in zip(WEIGHTS, IDEAL)},
                                    weight_total=0.97, tau_ns=137.0, top_capacitance_pf=7.0),
              'model_array': capacitances([512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1]),
              'model_noise': {'input_uv_rms': 91.0},
              'model_trim': {'offset_mv': -0.75, 'trim_step_mv': 1.26, 'cal_shift_mv': 0.55}}
    return values[name]


class Parts(unittest.TestCase):
    def run_parts(self, parts=None):
        arguments = {} if parts is None else {'parts': parts}
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch('model.compose', return_value='title\nxarray top b 0 cdac\n.end\n'), \
                mock.patch('model.simulate', side_effect=printed) as simulate, \
                mock.patch.dict(os.environ, {'SIGNOFF_TEMP': '27'}):
            path, values = measure_parameters(folder, 'header.spice', 'cells.spice', **arguments)
            with open(path) as handle:
                written = handle.read()
        return [call.args[1] for call in simulate.call_args_list], values, written

    def test_default_is_the_whole_core(self):
        runs, values, written = self.run_parts()
        self.assertEqual(runs, ['model_weights', 'model_noise', 'model_trim'])
        self.assertEqual(values['weight_d9'], 0.5)
        self.assertEqual(values['offset_v'], -0.75e-3)
        self.assertIn('noise_uv_rms = 91\n', written)

    def test_array_alone(self):
        runs, values, written = self.run_parts(('array',))
        self.assertEqual(runs, ['model_array'])
        self.assertAlmostEqual(values['weight_d9'], 512 / (1024 + 150 / 6.3))
        self.assertEqual(sorted(values), sorted(WEIGHTS + ['weight_total']))


    def test_weights_from_array_and_core_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SimulationError):
                measure_parameters(folder, 'header.spice', 'cells.spice', parts=('array', 'weights'))
            self.assertEqual(os.listdir(folder), [])


class WeightsPart(unittest.TestCase):
    def test_array_unless_asked(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertEqual(weights_part(), 'array')
        with mock.patch.dict(os.environ, {'SIGNOFF_CORE_WEIGHTS': '1.0'}):
            self.assertEqual(weights_part(), 'weights')
        with mock.patch.dict(os.environ, {'SIGNOFF_CORE_WEIGHTS': '0'}):
            self.assertEqual(weights_part(), 'array')

    def test_garbled_flag_fails(self):
        for text in ('yes', '2'):
            with mock.patch.dict(os.environ, {'SIGNOFF_CORE_WEIGHTS': text}):
                with self.assertRaises(SimulationError):
                    weights_part()


class WeightsCompare(unittest.TestCase):
    def test_common_scale_gives_no_difference(self):
        differences, scale = weight_differences(IDEAL, [0.995 * weight for weight in IDEAL])
        self.assertAlmostEqual(scale, 0.995)
        self.assertLess(max(abs(value) for value in differences), 1e-12)

    def test_msb_difference_in_lsb(self):
        # the array's msb heavier by an ideal lsb
        array = list(IDEAL)
        array[9] += sum(IDEAL) / 1023
        differences, scale = weight_differences(IDEAL, array)
        self.assertAlmostEqual(scale, 1 + 1 / 1023)
        self.assertAlmostEqual(differences[9], 1023 * 513 / 1024 - 512, places=9)
        self.assertGreater(differences[9], 0.49)
        self.assertLess(differences[0], 0)

    def test_largest_in_both_orders(self):
        self.assertEqual(largest([0.0, 0.002, -0.007, 0.001]), (-0.007, 2))
        self.assertEqual(largest([0.0, -0.007, 0.002, 0.001]), (-0.007, 1))
        self.assertEqual(largest([0.007, -0.002]), (0.007, 0))

    def test_wrong_count_fails(self):
        with self.assertRaises(SimulationError):
            weight_differences(IDEAL[:9], IDEAL[:9])

    def test_run_key(self):
        self.assertEqual(run_key('* tt core_weights=1.0 sample 3\n'), ('tt', 3))
        self.assertEqual(run_key('* slow sample 12'), ('slow', 12))
        for line in ('* tt nominal', 'tt sample 1', '* tt sample x'):
            with self.assertRaises(SimulationError):
                run_key(line)

    def test_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, 'header.spice'), 'w') as handle:
                handle.write('* slow sample 2\n.option seed=2\n')
            with open(os.path.join(folder, 'model_parameters.txt'), 'w') as handle:
                handle.write(''.join('weight_d%d = %.9g\n' % (bit, weight) for bit, weight in enumerate(IDEAL)))
            with open(os.path.join(folder, 'command.log'), 'w') as handle:
                handle.write('trim_code = 32\ndnl_max_lsb = 0.2304\n')
            key, weights, dnl = read_run(folder)
            self.assertEqual(key, ('slow', 2))
            self.assertAlmostEqual(weights[9], 0.5)
            self.assertEqual(dnl, 0.2304)

            # a run that stopped before its figures
            with open(os.path.join(folder, 'command.log'), 'w') as handle:
                handle.write('linearity: model_array printed no number for top_ff\n')
            with self.assertRaises(SimulationError):
                read_run(folder)


if __name__ == '__main__':
    unittest.main()
