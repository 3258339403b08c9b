# ------------------------------------------------------------------------------
# test_iq_noise.py: I/Q core roles and the I/Q noise post script
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from conftest import cosines, figure_lines, grid, write_columns
from mixmeas.errors import MeasurementError
from mixmeas.iqnetlist import iq_core_devices
from test_rawfile import mos, plain, poly, write_raw

ROOT    = Path(__file__).resolve().parents[1]
LEAVES  = ROOT / "tests" / "cases" / "leaves_extracted.spice"
LOAD_P  = {"i": "x1", "q": "x5"}                # one unit of each channel's p load in LEAVES
KT0_100 = 4 * 1.380649e-23 * 290.0 * 100.0     # V^2/Hz
TINY    = 1e-40                                 # V^2/Hz
GAINS   = {"i": 2.0, "q": 1.5}
EMF     = 8.94e-3                               # V


# ------------------------------------------------------------------------------
# Core roles
# ------------------------------------------------------------------------------
def test_roles_of_the_schematic_core():
    roles = iq_core_devices((ROOT / "cells" / "mixer_iq_core.spice").read_text())
    assert roles["rf_pair"] == ["xm1", "xm2"]
    assert roles["degeneration"] == ["xrs"]
    assert roles["tails"] == ["xmt1", "xmt2"]
    assert roles["quad_i"] == ["xqi1", "xqi2", "xqi3", "xqi4"]
    assert roles["quad_q"] == ["xqq1", "xqq2", "xqq3", "xqq4"]


def test_roles_refuse_a_core_without_q_quad():
    text = (ROOT / "cells" / "mixer_iq_core.spice").read_text().replace("lo_q_", "lo_i_")
    with pytest.raises(MeasurementError, match="no quad_q device"):
        iq_core_devices(text)


def test_roles_refuse_an_unknown_gate():
    text = (ROOT / "cells" / "mixer_iq_core.spice").read_text().replace("XQQ4 if_q_p lo_q_n", "XQQ4 if_q_p stray")
    with pytest.raises(MeasurementError, match="xqq4: gate on stray"):
        iq_core_devices(text)


def test_roles_refuse_a_missing_cell():
    with pytest.raises(MeasurementError, match="no subcircuit mixer_iq_core"):
        iq_core_devices((ROOT / "cells" / "mixer_core.spice").read_text())


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------
# Densities by channel: output at 2 MHz and the core ports at each sideband
OUTPUT = {
    "i": {"loads": 1e-16, "followers": 1.2e-16, "sinks": 7e-17, "own_flicker": 4e-15, "other_flicker": 3e-15,
          "quad_thermal": 2e-16, "other_channel": 1e-18},
    "q": {"loads": 8e-17, "followers": 1e-16, "sinks": 6e-17, "own_flicker": 2e-15, "other_flicker": 5e-15,
          "quad_thermal": 1e-16, "other_channel": 2e-18},
}
PORT_LOADS = {"i": {403: 4e-17, 399: 5e-17}, "q": {403: 2e-17, 399: 4e-17}}
FRONT = {403: {"rf_pair": 1e-16, "source": 8e-18, "tails": 4e-17},
         399: {"rf_pair": 1.2e-16, "source": 9e-18, "tails": 5e-17}}


def vectors_for(name, loads, front, back):
    """One device or more for every group of the post, densities as read at one channel."""
    other = "q" if name == "i" else "i"
    own_quad, other_quad = (f"xdut.xcore.xq{name}1", f"xdut.xcore.xq{other}1")
    return {
        **plain("rrfp", front["source"]),
        **poly("xdut.xrfin.xrp", TINY),
        **mos("xdut.xcore.xm1", front["rf_pair"], 0.0),
        **poly("xdut.xcore.xrs", TINY),
        **mos("xdut.xcore.xmt1", front["tails"], 0.0),
        **poly("xdut.xbias.x22", TINY),
        **poly(f"xdut.xload.{LOAD_P[name]}", loads),
        **poly(f"xdut.xload.{LOAD_P[other]}", back.get("other_channel", 0.0)),
        **mos(f"xdut.xfol{name}p.x0", back.get("followers", 0.0), 0.0),
        **mos(f"xdut.xfol{name}p.x9", back.get("sinks", 0.0), 0.0),
        **mos(f"xdut.xfol{other}p.x0", 0.0, 0.0),
        **mos(f"xdut.xfol{other}p.x9", 0.0, 0.0),
        **poly("xdut.xbias.x24", TINY),
        **mos(own_quad, back.get("quad_thermal", 0.0) / 2, back.get("own_flicker", 0.0)),
        **mos(other_quad, back.get("quad_thermal", 0.0) / 2, back.get("other_flicker", 0.0)),
        **mos("xdut.xbias.x0", TINY, 0.0),
        **mos("xdut.xbias.x17", TINY, 0.0),
        **plain("xnxi.rdiff", 5e-18),
        **plain("xmode.ren", TINY),
        **mos("xmix.xdut.xpath.xcore.xm1", 0.0, 0.0),
        **poly("xrln", 0.0),
        **poly("xrl", 0.0),
        **plain("rideal", 0.0),
    }


def write_iq_run(folder, gate_offsets=(0.0, 0.0), skip=()):
    quiet_front = {"rf_pair": 0.0, "source": 0.0, "tails": 0.0}
    for name in ("i", "q"):
        output = OUTPUT[name]
        at_if = vectors_for(name, output["loads"], {"rf_pair": 1e-14, "source": 1e-18, "tails": 1e-16}, output)
        write_raw(folder / f"noise_{name}_if.raw", 2e6, at_if)
        for side in (403, 399):
            if f"noise_{name}_port_{side}.raw" in skip:
                continue
            vectors = vectors_for(name, PORT_LOADS[name][side], FRONT[side], {"quad_thermal": 1e-18})
            write_raw(folder / f"noise_{name}_port_{side}.raw", side * 1e6, vectors)

    resistor = {key: 0.0 for key in vectors_for("i", 0.0, quiet_front, {})}
    resistor.update({**poly("xrln", 1e-16), **plain("rideal", 1e-16)})
    write_raw(folder / "noise_resistor.raw", 2e6, resistor)
    (folder / "cells.spice").write_text((ROOT / "cells" / "mixer_iq_core.spice").read_text() + LEAVES.read_text())

    time = grid()
    write_columns(folder / "noise_gain.dat", time, {
        "out_i":  cosines(time, [(GAINS["i"] * EMF, 2e6)]),
        "out_q":  cosines(time, [(GAINS["q"] * EMF, 2e6, math.pi / 2)]),
        "emf":    cosines(time, [(EMF, 403e6)]),
        "gate_i": cosines(time, [(0.8, 401e6)]) + gate_offsets[0],
        "gate_q": cosines(time, [(0.8, 401e6, -math.pi / 2)]) + gate_offsets[1],
    })
    return folder


def expected_nf(name, own_share):
    output = OUTPUT[name]
    referred = 0.0
    for side in (403, 399):
        factor = output["loads"] / PORT_LOADS[name][side]
        referred += factor * (sum(FRONT[side].values()) + TINY + TINY + TINY) / 2
    quads = output["quad_thermal"] + own_share * output["own_flicker"]
    if own_share == 1.0:
        quads += output["other_flicker"]
    back = output["loads"] + output["followers"] + output["sinks"] + quads + output["other_channel"]
    total = referred + back + TINY + TINY
    return 10 * math.log10(total / (2 * GAINS[name] ** 2 * KT0_100))


def pairs_of(text):
    return [(key, float(value)) for key, value in (line.split(" = ") for line in figure_lines(text))]


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------
def test_post_prints_each_channel_in_order(tmp_path, run_post):
    result = run_post("iq_noise_post.py", write_iq_run(tmp_path))
    assert result.returncode == 0, result.stderr
    pairs = pairs_of(result.stdout)
    values = dict(pairs)

    assert [value for key, value in pairs if key == "nf_dsb_db"] == pytest.approx(
        [expected_nf("i", 0.5), expected_nf("q", 0.5)], abs=1e-4)
    for name in ("i", "q"):
        assert values[f"{name}_nf_dsb_db"] == pytest.approx(expected_nf(name, 0.5), abs=1e-4)
        assert values[f"{name}_held_nf_dsb_db"] == pytest.approx(expected_nf(name, 1.0), abs=1e-4)
        assert values[f"{name}_gain_db"] == pytest.approx(20 * math.log10(GAINS[name]), abs=1e-4)
        assert values[f"{name}_own_quad_flicker_held_nv_rthz"] == pytest.approx(
            math.sqrt(OUTPUT[name]["own_flicker"]) * 1e9, rel=1e-6)
        assert values[f"{name}_other_quad_flicker_held_nv_rthz"] == pytest.approx(
            math.sqrt(OUTPUT[name]["other_flicker"]) * 1e9, rel=1e-6)
    assert values["i_referral_403"] == pytest.approx(2.5, rel=1e-5)
    assert values["q_referral_399"] == pytest.approx(2.0, rel=1e-5)
    assert values["resistor_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("offsets", [(11e-3, 0.0), (0.0, -11e-3)])
def test_post_refuses_either_unsettled_lo(tmp_path, run_post, offsets):
    result = run_post("iq_noise_post.py", write_iq_run(tmp_path, gate_offsets=offsets))
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "gate mean" in result.stderr


def test_post_refuses_a_missing_sideband(tmp_path, run_post):
    result = run_post("iq_noise_post.py", write_iq_run(tmp_path, skip=("noise_q_port_399.raw",)))
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "noise_q_port_399.raw" in result.stderr


def test_post_refuses_a_missing_netlist(tmp_path, run_post):
    folder = write_iq_run(tmp_path)
    (folder / "cells.spice").unlink()
    result = run_post("iq_noise_post.py", folder)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "cells.spice" in result.stderr
