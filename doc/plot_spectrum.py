"""Draws doc/spectrum.png, the model's output spectrum at each corner, from the code records that
the spectrum bench leaves in each run folder of a sign-off run.

Usage: python3 doc/plot_spectrum.py build/signoff/hublume/spec/spectrum [out.png]
"""
import os
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from measure import read_codes, sndr

CYCLES = 47
FULL_CODE = 1023
RATE_HZ = 62.5e3


def main(folder, out):
    names = [name for name in sorted(os.listdir(folder))
             if os.path.exists(os.path.join(folder, name, 'spectrum_codes.txt'))]
    if not names:
        raise ValueError('no run in %s holds spectrum_codes.txt' % folder)

    fig, axes = plt.subplots(len(names), 1, figsize=(8, 2.2 * len(names)), sharex=True, squeeze=False)
    for axis, name in zip(axes[:, 0], names):
        codes = np.array(read_codes(os.path.join(folder, name, 'spectrum_codes.txt')))
        length = len(codes)
        power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        full_scale = (length * (FULL_CODE + 1) / 4) ** 2
        frequency = np.arange(len(power)) * RATE_HZ / length
        axis.plot(frequency[1:] / 1e3, 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
        axis.set_ylim(-130, 5)
        axis.set_ylabel('dBFS')
        axis.set_title('%s: SNDR %.2f dB' % (name, sndr(codes, CYCLES)), fontsize=9)
    axes[-1, 0].set_xlabel('frequency, kHz')
    fig.suptitle('real-number model, %d samples, comparator noise from a .noise estimate' % length, fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print('wrote %s' % out)
    return 0


if __name__ == '__main__':
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    here = os.path.dirname(os.path.abspath(__file__))
    sys.exit(main(sys.argv[1], (sys.argv + [os.path.join(here, 'spectrum.png')])[2]))
