import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'flow'))
from run import FlowError, drc_violations, routing_violations, slacks, split_density

DRC_REPORT = '''<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <items>
  <item>
   <category>'M1.j/k'</category>
   <cell>hublume_ctrl</cell>
  </item>
  <item>
   <category>'M1.b'</category>
   <cell>hublume_ctrl</cell>
  </item>
  <item>
   <category>'M1.b'</category>
   <cell>hublume_ctrl</cell>
  </item>
 </items>
</report-database>
'''

SLACK_LOG = '''check_setup -verbose
setup_slack_slow_ns = 298.4683
hold_slack_slow_ns = -0.0125
'''


class Routing(unittest.TestCase):
    def test_final_count(self):
        text = '{"detailedroute__route__drc_errors__iter:0": 86, "detailedroute__route__drc_errors": 3}'
        self.assertEqual(routing_violations(text), 3)

    def test_missing_count(self):
        with self.assertRaises(FlowError):
            routing_violations('{"detailedroute__route__drc_errors__iter:0": 86}')

    def test_garbled(self):
        with self.assertRaises(FlowError):
            routing_violations('{"detailedroute__route__drc')


class Drc(unittest.TestCase):
    def test_counts_by_rule(self):
        self.assertEqual(drc_violations(DRC_REPORT), {'M1.j/k': 1, 'M1.b': 2})

    def test_clean(self):
        self.assertEqual(drc_violations('<report-database>\n <items/>\n</report-database>\n'), {})

    def test_density_apart(self):
        counts = {'M1.j/k': 1, 'M1.b': 2, 'AFil.g/g1': 1, 'M3Fil.h/k': 1, 'TM1.c/d': 1, 'TM1.c': 4}
        self.assertEqual(split_density(counts), ({'M1.b': 2, 'TM1.c': 4},
                                                 {'M1.j/k': 1, 'AFil.g/g1': 1, 'M3Fil.h/k': 1, 'TM1.c/d': 1}))

    def test_truncated(self):
        with self.assertRaises(FlowError):
            drc_violations(DRC_REPORT[:200])


class Slack(unittest.TestCase):
    def test_signs_kept(self):
        self.assertEqual(slacks(SLACK_LOG, 'slow'), {'setup_slack_slow_ns': 298.4683, 'hold_slack_slow_ns': -0.0125})

    def test_other_corner_missing(self):
        with self.assertRaises(FlowError):
            slacks(SLACK_LOG, 'fast')

    def test_hold_missing(self):
        with self.assertRaises(FlowError):
            slacks(SLACK_LOG.replace('hold', 'held'), 'slow')

    def test_unconstrained(self):
        with self.assertRaises(FlowError):
            slacks(SLACK_LOG.replace('298.4683', '1000000000000000019884624838656.0000'), 'slow')

    def test_printed_twice(self):
        with self.assertRaises(FlowError):
            slacks(SLACK_LOG + 'hold_slack_slow_ns = 0.2\n', 'slow')


if __name__ == '__main__':
    unittest.main()
