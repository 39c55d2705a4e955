import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from frames import MeasureError
from startup import BITS, NAMES, TRIM, startup_figures

VDD = 1.0
STEP = 5e-9


def synthetic(release=8.2e-6, valid_clocks=56, code=511, vin=0.4, settled=0.3e-3, trim=22,
              opening_clocks=34, stop=None, released=True, glitch=None):
    stop = stop or release + (valid_clocks + 3) * 1e-6
    time = np.arange(0.0, stop, STEP)
    columns = {name: np.zeros_like(time) for name in NAMES}
    columns['vdda'] = np.minimum(time / 10e-6, 1.0) * VDD
    columns['vddd'] = columns['vdda'].copy()
    columns['clk'] = np.where((time % 1e-6) >= 0.5e-6, VDD, 0.0)
    if released:
        columns['rst_n'] = np.where(time >= release, columns['vdda'], 0.0)
    if glitch is not None:
        # a short high on rst_n at low supply, as the simulator shows below about 0.2 V
        columns['rst_n'][(time >= glitch) & (time < glitch + 0.2e-6)] = 0.2
    first_edge = np.ceil((release - 0.5e-6) / 1e-6) * 1e-6 + 0.5e-6
    valid = first_edge + (valid_clocks - 1) * 1e-6 + 2e-9
    opening = first_edge + (opening_clocks - 1) * 1e-6 + 2e-9
    columns['dvalid'][(time >= valid) & (time < valid + 1e-6)] = VDD
    for index, name in enumerate(BITS):
        columns[name][time >= valid] = VDD * (code >> (9 - index) & 1)
    for index, name in enumerate(TRIM):
        columns[name][:] = VDD * (trim >> (5 - index) & 1)
    columns['topsw'] = np.where(time < opening, VDD, 0.0)
    columns['vcm'][:] = 0.65
    columns['vx'] = np.where(time < opening, 0.65 + settled, 0.64)
    columns['vin'][:] = vin
    return time, columns


class Startup(unittest.TestCase):
    def test_known_answer(self):
        figures = startup_figures(*synthetic())
        self.assertEqual(figures['first_code_clocks'], 56)
        self.assertEqual(figures['first_code'], 511)
        self.assertAlmostEqual(figures['first_code_error_lsb'], -1.0, places=6)
        self.assertAlmostEqual(figures['vx_minus_vcm_mv'], 0.3, places=6)
        self.assertEqual(figures['trim_code'], 22)
        self.assertAlmostEqual(figures['release_v'], 0.82, places=2)

    def test_signs(self):
        figures = startup_figures(*synthetic(code=514, settled=-0.2e-3))
        self.assertAlmostEqual(figures['first_code_error_lsb'], 2.0, places=6)
        self.assertAlmostEqual(figures['vx_minus_vcm_mv'], -0.2, places=6)

    def test_late_code_counts_its_clocks(self):
        self.assertEqual(startup_figures(*synthetic(valid_clocks=65))['first_code_clocks'], 65)

    def test_early_glitch_is_not_the_release(self):
        figures = startup_figures(*synthetic(glitch=1.3e-6))
        self.assertAlmostEqual(figures['release_v'], 0.82, places=2)
        self.assertEqual(figures['first_code_clocks'], 56)

    def test_no_release_fails(self):
        with self.assertRaises(MeasureError):
            startup_figures(*synthetic(released=False))

    def test_no_code_fails(self):
        with self.assertRaises(MeasureError):
            startup_figures(*synthetic(valid_clocks=56, stop=40e-6))


if __name__ == '__main__':
    unittest.main()
