import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from logic import BenchError, counts

LOG = '''ideal model: VIN 0.200008 V read 256
FAIL at 59501 ns: ideal model: VIN 0.200000 V read 255, expected 256
cases = 10, trim checks = 10, code checks = 33
failures = 3
unknown_outputs = 0
'''


class Counts(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(counts(LOG, ['failures', 'unknown_outputs'], 'bench'),
                         {'failures': 3, 'unknown_outputs': 0})

    def test_summary_line_is_no_count(self):
        with self.assertRaises(BenchError):
            counts(LOG, ['cases'], 'bench')

    def test_missing(self):
        with self.assertRaises(BenchError):
            counts(LOG.replace('failures = 3', 'failures: 3'), ['failures'], 'bench')

    def test_printed_twice(self):
        with self.assertRaises(BenchError):
            counts(LOG + 'failures = 0\n', ['failures'], 'bench')

    def test_garbled(self):
        for value in ('-1', '3.5', 'x'):
            with self.assertRaises(BenchError):
                counts(LOG.replace('failures = 3', 'failures = ' + value), ['failures'], 'bench')


if __name__ == '__main__':
    unittest.main()
