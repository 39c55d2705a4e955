import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))
from converge import ConvergeError, compare, find_log, read_run

ADOPTED = os.path.join(HERE, 'cases', 'converge_adopted.log')
TIGHTENED = os.path.join(HERE, 'cases', 'converge_tightened.log')


def edited(path, old, new):
    with open(path) as handle:
        text = handle.read()
    assert old in text
    handle = tempfile.NamedTemporaryFile('w', suffix='.log', delete=False)
    handle.write(text.replace(old, new))
    handle.close()
    return handle.name


class Read(unittest.TestCase):
    def test_known_run(self):
        figures, decisions, seconds = read_run(ADOPTED)
        self.assertEqual(figures['trim_code'], 32)
        self.assertEqual(len(decisions), 4)
        self.assertEqual(decisions[(1, 10)], (2.2666, 1))
        self.assertEqual(decisions[(2, 10)], (-1.5529, 0))
        self.assertAlmostEqual(seconds, 178.19)

    def test_missing_file_fails(self):
        with self.assertRaises(ConvergeError):
            read_run('/nonexistent/run.log')

    def test_garbled_margin_fails(self):
        path = edited(ADOPTED, 'plate 2.2666 mV', 'plate 2.26x66 mV')
        try:
            with self.assertRaises(ConvergeError):
                read_run(path)
        finally:
            os.unlink(path)

    def test_run_without_trim_code_fails(self):
        path = edited(ADOPTED, 'trim_code = 32\n', '')
        try:
            with self.assertRaises(ConvergeError):
                read_run(path)
        finally:
            os.unlink(path)

    def test_folder_without_one_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ConvergeError):
                find_log(folder)


class Compare(unittest.TestCase):
    def test_same_decisions_and_codes(self):
        lines, differences = compare(read_run(ADOPTED), read_run(TIGHTENED))
        self.assertEqual(differences, 0)
        self.assertIn('cpu seconds      178.2 against 380.1', lines)

    def test_flipped_decision_counts_in_both_orders(self):
        path = edited(TIGHTENED, '2.2672 mV from vcm, out 1', '2.2672 mV from vcm, out 0')
        try:
            for pair in [(ADOPTED, path), (path, ADOPTED)]:
                _, differences = compare(*[read_run(name) for name in pair])
                self.assertEqual(differences, 1)
        finally:
            os.unlink(path)

    def test_moved_trim_code_counts(self):
        path = edited(TIGHTENED, 'trim_code = 32', 'trim_code = 34')
        try:
            _, differences = compare(read_run(ADOPTED), read_run(path))
            self.assertEqual(differences, 1)
        finally:
            os.unlink(path)

    def test_missing_decision_counts(self):
        path = edited(TIGHTENED, 'frame 0 decision 2: top plate -98.9941 mV from vcm, out 0\n', '')
        try:
            _, differences = compare(read_run(ADOPTED), read_run(path))
            self.assertEqual(differences, 1)
        finally:
            os.unlink(path)


if __name__ == '__main__':
    unittest.main()
