"""Draws doc/startup_tt.png from the startup deck's waveform file (startup.txt of one run).

Usage: python3 doc/plot_startup.py build/signoff/hublume/spec/startup/tt_ramp_us_10/startup.txt
The PNG in doc/ was made by this script from the sign-off run that the README names.
"""
import os
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from frames import read_columns
from startup import NAMES


def main(path, out):
    time, c = read_columns(path, NAMES)
    us = time * 1e6
    fig, axes = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True)
    axes[0].plot(us, c['vdda'], label='VDDA')
    axes[0].plot(us, c['rst_n'], label='RST_N')
    axes[0].plot(us, c['cal_done'], label='CAL_DONE')
    axes[0].plot(us, c['dvalid'], label='DVALID')
    axes[0].set_ylabel('V')
    axes[0].legend(loc='center right', fontsize=8)
    axes[1].plot(us, c['topsw'], label='TOPSW', color='tab:gray')
    axes[1].set_ylabel('V')
    axes[1].legend(loc='center right', fontsize=8)
    axes[2].plot(us, 1e3 * (c['vx'] - c['vcm']), lw=0.8)
    axes[2].set_ylim(-8, 8)
    axes[2].set_ylabel('VX - VCM (mV)')
    axes[2].set_xlabel('time (us)')
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.suptitle('power-up at typical: 10 us supply ramp, trim search, first conversion of 0.4 V')
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else os.path.join(os.path.dirname(os.path.abspath(__file__)), 'startup_tt.png'))
