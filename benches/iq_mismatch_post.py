#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iq_mismatch_post.py: image rejection of one sample from iq_mismatch.dat
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas.iq import CHANNELS, IQ_COLUMNS, channel, rejection_figures, report_pairs  # noqa: E402
from mixmeas.mix import check_gate  # noqa: E402
from mixmeas.wavefile import read_wave  # noqa: E402

WINDOW = 0.5e-6     # s


def measure(folder):
    wave = read_wave(folder / "iq_mismatch.dat", IQ_COLUMNS, period=WINDOW)
    means = [("gate_mean_mv", check_gate(channel(wave, name)) * 1e3) for name in CHANNELS]
    return rejection_figures(wave) + means


if __name__ == "__main__":
    sys.exit(report_pairs("iq_mismatch_post", measure))
