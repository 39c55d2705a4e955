import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')
sys.path.insert(0, os.path.join(ROOT, 'layout'))
from netlist import convert, schematic_ports

SCHEMATIC = ".subckt comparator IN OUT VDD VSS\nXM1 OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2\n.ends\n"


def raw_case():
    with open(os.path.join(ROOT, 'tests', 'cases', 'extraction_raw.spice')) as handle:
        return handle.read()


def lines_of(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


class ExtractedNetlist(unittest.TestCase):

    def test_ports_in_schematic_order(self):
        text = convert(raw_case(), schematic_ports(SCHEMATIC, 'comparator'), 'comparator')
        self.assertIn('.subckt comparator IN OUT VDD VSS', text)
        self.assertTrue(text.rstrip().endswith('.ends'))

    def test_devices_keep_size_and_multiplier_without_areas_post_layout(self):
        text = convert(raw_case(), ['IN', 'OUT', 'VDD', 'VSS'], 'comparator')
        devices = lines_of(text, 'X')
        self.assertEqual(devices[0], 'X0 OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=2 pre_layout=0')
        self.assertEqual(devices[1], 'X1 OUT IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u pre_layout=0')

    def test_grounded_dummies_dropped(self):
        text = convert(raw_case(), ['IN', 'OUT', 'VDD', 'VSS'], 'comparator')
        self.assertEqual(len(lines_of(text, 'X')), 2)

    def test_capacitors_summed_in_either_order_and_empty_ones_dropped(self):
        text = convert(raw_case(), ['IN', 'OUT', 'VDD', 'VSS'], 'comparator')
        capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines_of(text, 'C')}
        self.assertEqual(set(capacitors), {('IN', 'OUT'), ('IN', 'VSS')})
        self.assertAlmostEqual(capacitors[('IN', 'OUT')], 2.0e-15, delta=1e-18)
        self.assertAlmostEqual(capacitors[('IN', 'VSS')], 2.5e-15, delta=1e-18)

    def test_port_on_no_device_fails(self):
        with self.assertRaises(ValueError):
            convert(raw_case(), ['IN', 'OUT', 'VDD', 'VSS', 'CLK'], 'comparator')

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(ValueError):
            schematic_ports(SCHEMATIC, 'latch')

    def test_garbled_line_fails(self):
        garbled = raw_case().replace('C3 IN VSS 2.5f', 'R3 IN VSS 2.5')
        with self.assertRaises(ValueError):
            convert(garbled, ['IN', 'OUT', 'VDD', 'VSS'], 'comparator')

    def test_empty_extraction_fails(self):
        with self.assertRaises(ValueError):
            convert('.subckt comparator\n.ends\n', ['IN'], 'comparator')


if __name__ == '__main__':
    unittest.main()
