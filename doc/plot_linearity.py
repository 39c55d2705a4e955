"""Draws doc/linearity.png, DNL and INL against code of the worst seed at the worst corner, from
the transition levels that the linearity bench leaves in each run folder of a sign-off run.

Usage: python3 doc/plot_linearity.py build/signoff/hublume/spec/linearity [out.png]
"""
import os
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from measure import linearity, read_levels

DNL_LIMIT = 0.6


def runs(folder):
    """Every run folder that holds transition levels, with its linearity."""
    found = []
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name, 'transition_levels.txt')
        if os.path.exists(path):
            found.append((name, linearity(read_levels(path))))
    if not found:
        raise ValueError('no run in %s holds transition_levels.txt' % folder)
    return found


def main(folder, out):
    found = runs(folder)
    name, worst = max(found, key=lambda item: abs(item[1]['dnl_max']))
    codes = range(1, len(worst['dnl']) + 1)

    fig, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    axes[0].plot(codes, worst['dnl'], linewidth=0.6)
    for edge in (-DNL_LIMIT, DNL_LIMIT):
        axes[0].axhline(edge, color='tab:red', linestyle='--', linewidth=1)
    axes[0].set_ylabel('DNL, LSB')
    axes[1].plot(range(1, len(worst['inl']) + 1), worst['inl'], linewidth=0.6)
    axes[1].set_ylabel('INL, LSB')
    axes[1].set_xlabel('code')
    fig.suptitle('real-number model, %s: worst of %d runs, DNL %.3f LSB at code %d'
                 % (name, len(found), worst['dnl_max'], worst['dnl_code']), fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print('wrote %s from %s' % (out, name))
    return 0


if __name__ == '__main__':
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    here = os.path.dirname(os.path.abspath(__file__))
    sys.exit(main(sys.argv[1], (sys.argv + [os.path.join(here, 'linearity.png')])[2]))
