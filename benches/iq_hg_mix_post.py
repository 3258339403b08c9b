#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iq_hg_mix_post.py: channel gains of both modes and the step from iq_hg_mix.dat
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas.iq import IQ_MODE_COLUMNS, report_pairs, step_pairs  # noqa: E402
from mixmeas.wavefile import read_wave  # noqa: E402


def measure(folder):
    return step_pairs(read_wave(folder / "iq_hg_mix.dat", IQ_MODE_COLUMNS))


if __name__ == "__main__":
    sys.exit(report_pairs("iq_hg_mix_post", measure))
