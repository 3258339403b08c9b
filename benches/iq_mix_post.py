#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iq_mix_post.py: channel gains and image rejection from iq_mix.dat
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas.iq import IQ_COLUMNS, mix_pairs, report_pairs  # noqa: E402
from mixmeas.wavefile import read_wave  # noqa: E402


def measure(folder):
    return mix_pairs(read_wave(folder / "iq_mix.dat", IQ_COLUMNS + ("sink",)))


if __name__ == "__main__":
    sys.exit(report_pairs("iq_mix_post", measure))
