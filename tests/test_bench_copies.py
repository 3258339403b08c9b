# ------------------------------------------------------------------------------
# test_bench_copies.py: bench-side resistor copies match the cells
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def instance_sizes(path, name):
    """Model, w and l of one instance, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
            sizes = dict(re.findall(r"\b(w|l)=([0-9.]+)", line))
            return model, float(sizes["w"]), float(sizes["l"])
    raise AssertionError(f"{name} not found in {path.name}")


@pytest.mark.parametrize("deck, bench_name, cell, cell_name", [
    ("tails.sp", "XRL1", "mixer_loads", "XRLp1"),
    ("tails.sp", "XRL2", "mixer_loads", "XRLp2"),
    ("tails.sp", "XRL1", "mixer_loads", "XRLn1"),
    ("tails.sp", "XRL2", "mixer_loads", "XRLn2"),
    ("tails.sp", "XRS",  "mixer_core",  "XRS"),
    ("noise_body.spice", "XRL",  "mixer_loads", "XRLp1"),
    ("noise_body.spice", "XRLN", "mixer_loads", "XRLp1"),
    ("headroom.sp", "XMC", "mixer_core", "XM1"),
    ("core.sp", "XRLp1", "mixer_loads", "XRLp1"),
    ("core.sp", "XRLp2", "mixer_loads", "XRLp2"),
    ("core.sp", "XRLn1", "mixer_loads", "XRLn1"),
    ("core.sp", "XRLn2", "mixer_loads", "XRLn2"),
    ("core.sp", "XMR", "bias_gen", "XMR"),
])
def test_copy_matches_cell(deck, bench_name, cell, cell_name):
    bench = instance_sizes(ROOT / "benches" / deck, bench_name)
    original = instance_sizes(ROOT / "cells" / f"{cell}.spice", cell_name)
    assert bench == original


def test_missing_instance_is_an_error(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nXRA a b 0 sky130_fd_pr__res_high_po w=1 l=2\n")
    with pytest.raises(AssertionError):
        instance_sizes(deck, "XRB")
