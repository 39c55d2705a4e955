import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'doc'))
import cpu_table


def run_folder(path, start_name, end_name, seconds):
    os.makedirs(path)
    start = os.path.join(path, start_name)
    end = os.path.join(path, end_name)
    for name in (start, end):
        with open(name, 'w') as handle:
            handle.write('x\n')
    os.utime(start, (1000.0, 1000.0))
    os.utime(end, (1000.0 + seconds, 1000.0 + seconds))


def table(roots):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = cpu_table.main(roots)
    return status, output.getvalue()


def row(text, label):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip('|').split('|')]
        if cells[0] == label:
            return cells
    raise AssertionError('no row %s in\n%s' % (label, text))


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = os.path.join(self.folder.name, 'hublume')

    def tearDown(self):
        self.folder.cleanup()

    def test_deck_and_command_runs(self):
        run_folder(os.path.join(self.root, 'spec', 'photodiode', 'tt'), 'run.sp', 'run.log', 600)
        run_folder(os.path.join(self.root, 'spec', 'offset', 'slow_1'), 'command.log.cmd', 'command.log', 30)
        run_folder(os.path.join(self.root, 'spec', 'offset', 'slow_2'), 'command.log.cmd', 'command.log', 90)
        status, text = table([self.root])
        self.assertEqual(status, 0)
        self.assertEqual(row(text, 'hublume: photodiode'), ['hublume: photodiode', '1', '10.0', '10.0'])
        self.assertEqual(row(text, 'hublume: offset'), ['hublume: offset', '2', '2.0', '1.5'])
        self.assertEqual(row(text, 'all')[2], '12')

    def test_longest_run_in_either_order(self):
        run_folder(os.path.join(self.root, 'spec', 'trim', 'a'), 'run.sp', 'run.log', 540)
        run_folder(os.path.join(self.root, 'spec', 'trim', 'b'), 'run.sp', 'run.log', 60)
        self.assertEqual(row(table([self.root])[1], 'hublume: trim')[3], '9.0')
        other = os.path.join(self.folder.name, 'other')
        run_folder(os.path.join(other, 'spec', 'trim', 'a'), 'run.sp', 'run.log', 60)
        run_folder(os.path.join(other, 'spec', 'trim', 'b'), 'run.sp', 'run.log', 540)
        self.assertEqual(row(table([other])[1], 'other: trim')[3], '9.0')

    def test_fault_reruns_are_rows_of_their_own(self):
        run_folder(os.path.join(self.root, 'spec', 'por', 'tt'), 'run.sp', 'run.log', 60)
        run_folder(os.path.join(self.root, 'faults', 'por_tap', 'run', 'spec', 'por', 'tt'), 'run.sp', 'run.log', 120)
        status, text = table([self.root])
        self.assertEqual(status, 0)
        self.assertEqual(row(text, 'hublume: fault por_tap (por)')[2], '2.0')
        self.assertEqual(row(text, 'all')[2], '3')

    def test_run_without_its_log_fails(self):
        run_folder(os.path.join(self.root, 'spec', 'power', 'tt'), 'run.sp', 'run.log', 60)
        os.remove(os.path.join(self.root, 'spec', 'power', 'tt', 'run.log'))
        run_folder(os.path.join(self.root, 'spec', 'por', 'tt'), 'run.sp', 'run.log', 60)
        status, text = table([self.root])
        self.assertEqual(status, 1)
        self.assertIn('no start or end file', text)

    def test_folder_without_spec_fails(self):
        os.makedirs(self.root)
        status, text = table([self.root])
        self.assertEqual(status, 1)
        self.assertIn('no spec folder', text)


if __name__ == '__main__':
    unittest.main()
