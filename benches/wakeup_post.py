#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wakeup_post.py: wake-up time of either top from wakeup.dat
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas import read_wakeup, report, wakeup_figures  # noqa: E402


def measure(folder):
    return wakeup_figures(read_wakeup(folder / "wakeup.dat"))


if __name__ == "__main__":
    sys.exit(report("wakeup_post", measure))
