import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from spicerun import link_cosim


class LinkCosim(unittest.TestCase):
    def test_program_under_capitals_is_linked_lowercase(self):
        with tempfile.TemporaryDirectory() as folder:
            program = os.path.join(folder, 'Clone', 'build', 'Hublume_Cosim.vvp')
            os.makedirs(os.path.dirname(program))
            open(program, 'w').close()
            deck = '.model controller d_cosim simulation="ivlng" sim_args=["%s"]\n' % program
            linked = link_cosim(deck, folder)
            self.assertEqual(linked, '.model controller d_cosim simulation="ivlng" sim_args=["./cosim_hublume_cosim.vvp"]\n')
            self.assertEqual(os.readlink(os.path.join(folder, 'cosim_hublume_cosim.vvp')), program)

    def test_relinked_on_a_second_run(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = 'a sim_args=["/Old/x.vvp"]\n'
            link_cosim(deck, folder)
            link_cosim('a sim_args=["/New/x.vvp"]\n', folder)
            self.assertEqual(os.readlink(os.path.join(folder, 'cosim_x.vvp')), '/New/x.vvp')

    def test_deck_without_cosim_is_unchanged(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = 'title\nr1 a 0 1k\n.end\n'
            self.assertEqual(link_cosim(deck, folder), deck)
            self.assertEqual(os.listdir(folder), [])


if __name__ == '__main__':
    unittest.main()
