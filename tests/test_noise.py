# ------------------------------------------------------------------------------
# test_noise.py: noise figure, front-end referral and device grouping
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from conftest import cosines, figures_of, grid, write_columns
from mixmeas import (
    MeasurementError,
    flicker_density,
    group_devices,
    noise_figure_dsb,
    read_noise_run,
    refer_sidebands,
    referral_factor,
    source_density,
)
from test_rawfile import good_vectors, mos, plain, poly, write_raw

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ROOT / "tests" / "cases" / "leaves_extracted.spice"

KT0_100 = 4 * 1.380649e-23 * 290.0 * 100.0     # V^2/Hz


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------
def test_source_density_of_100_ohm_at_290_k():
    assert source_density() == pytest.approx(1.6015528e-18, rel=1e-7, abs=0)


def test_source_noise_alone_gives_0_db():
    gain = 2.2
    figure = noise_figure_dsb({"source": 2 * gain ** 2 * KT0_100}, gain)
    assert figure.nf_dsb_db == pytest.approx(0.0, abs=1e-9)


def test_parts_adding_to_twice_the_source_give_3_db():
    gain = 2.2
    reference = 2 * gain ** 2 * KT0_100
    figure = noise_figure_dsb({"front_end": 1.5 * reference, "back_end": 0.5 * reference}, gain)

    assert figure.nf_dsb_db == pytest.approx(3.0103, abs=1e-4)
    assert figure.factor == pytest.approx(2.0, rel=1e-12, abs=0)
    assert figure.output_density == pytest.approx(2 * reference, rel=1e-12, abs=0)
    assert figure.shares == pytest.approx({"front_end": 0.75, "back_end": 0.25}, rel=1e-12, abs=0)


def test_both_sidebands_count_in_the_reference():
    # One sideband's worth of source noise is half the DSB reference, -3.01 dB
    gain = 1.7
    figure = noise_figure_dsb({"source": gain ** 2 * KT0_100}, gain)
    assert figure.nf_dsb_db == pytest.approx(-10 * math.log10(2), abs=1e-9)


def test_a_factor_of_two_in_the_noise_moves_the_figure_by_3_db():
    gain = 3.0
    single = noise_figure_dsb({"total": 5e-16}, gain).nf_dsb_db
    double = noise_figure_dsb({"total": 1e-15}, gain).nf_dsb_db
    assert double - single == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert abs(noise_figure_dsb({"total": 1e-15}, gain).nf_dsb_db - single) > 3.0


def test_missing_part_is_refused():
    with pytest.raises(MeasurementError, match="missing noise part back_end"):
        noise_figure_dsb({"front_end": 1e-15}, 2.0, expected=("front_end", "back_end"))


@pytest.mark.parametrize("density", ["1e-15", None, True, -1e-18, math.nan, math.inf])
def test_garbled_part_is_refused(density):
    with pytest.raises(MeasurementError, match="noise part back_end"):
        noise_figure_dsb({"front_end": 1e-15, "back_end": density}, 2.0)


@pytest.mark.parametrize("gain", [0.0, -2.0, math.nan, math.inf, "2"])
def test_non_positive_gain_is_refused(gain):
    with pytest.raises(MeasurementError, match="conversion gain"):
        noise_figure_dsb({"front_end": 1e-15}, gain)


def test_zero_total_is_refused():
    with pytest.raises(MeasurementError, match="total output noise is zero"):
        noise_figure_dsb({"front_end": 0.0}, 2.0)


# ------------------------------------------------------------------------------
# Referral
# ------------------------------------------------------------------------------
def port_impedance(resistance, capacitance, frequency):
    return resistance / abs(1 + 2j * math.pi * frequency * resistance * capacitance)


def test_referral_factor_of_an_rc_port_and_follower():
    # Two loads of R with C on each port, a follower gain of 0.8 at the IF
    resistance, capacitance, follower = 6e3, 80e-15, 0.8
    current = 4 * 1.380649e-23 * 300.15 / resistance
    at_port = 2 * current * port_impedance(resistance, capacitance, 403e6) ** 2
    at_output = 2 * current * (follower * port_impedance(resistance, capacitance, 2e6)) ** 2

    expected = (follower * port_impedance(resistance, capacitance, 2e6)
                / port_impedance(resistance, capacitance, 403e6)) ** 2
    assert referral_factor(at_output, at_port) == pytest.approx(expected, rel=1e-12, abs=0)
    assert expected == pytest.approx(0.64 * (1 + (2 * math.pi * 403e6 * 6e3 * 80e-15) ** 2), rel=1e-3, abs=0)


@pytest.mark.parametrize("output, port", [(0.0, 1e-17), (1e-16, 0.0), (1e-16, -1e-17), (math.nan, 1e-17)])
def test_referral_factor_refuses_dead_loads(output, port):
    with pytest.raises(MeasurementError):
        referral_factor(output, port)


def test_sidebands_are_averaged_not_added():
    port = {403e6: {"rf_pair": 2e-16, "source": 4e-18}, 399e6: {"rf_pair": 3e-16, "source": 6e-18}}
    factors = {403e6: 2.5, 399e6: 2.0}
    referred = refer_sidebands(port, factors)

    assert referred["rf_pair"] == pytest.approx((2.5 * 2e-16 + 2.0 * 3e-16) / 2, rel=1e-12, abs=0)
    assert referred["source"] == pytest.approx((2.5 * 4e-18 + 2.0 * 6e-18) / 2, rel=1e-12, abs=0)
    assert referred["rf_pair"] != pytest.approx(2.5 * 2e-16 + 2.0 * 3e-16, rel=1e-3, abs=0)


def test_sideband_order_does_not_matter():
    first = {403e6: {"tails": 1e-16}, 399e6: {"tails": 4e-16}}
    second = {399e6: {"tails": 4e-16}, 403e6: {"tails": 1e-16}}
    factors = {403e6: 3.0, 399e6: 1.0}
    assert refer_sidebands(first, factors) == refer_sidebands(second, dict(reversed(factors.items())))
    assert refer_sidebands(first, factors)["tails"] == pytest.approx(3.5e-16, rel=1e-12, abs=0)


def test_sidebands_must_match():
    with pytest.raises(MeasurementError, match="do not match"):
        refer_sidebands({403e6: {"tails": 1e-16}}, {399e6: 2.0})
    with pytest.raises(MeasurementError, match="differ from the other sideband"):
        refer_sidebands({403e6: {"tails": 1e-16}, 399e6: {"rf_pair": 1e-16}}, {403e6: 2.0, 399e6: 2.0})
    with pytest.raises(MeasurementError, match="front-end part tails"):
        refer_sidebands({403e6: {"tails": math.nan}}, {403e6: 2.0})
    with pytest.raises(MeasurementError, match="referral factor"):
        refer_sidebands({403e6: {"tails": 1e-16}}, {403e6: 0.0})


# ------------------------------------------------------------------------------
# Grouping
# ------------------------------------------------------------------------------
GROUPS = {
    "rf_pair": ("xdut.xcore.xm1.*", "xdut.xcore.xm2.*"),
    "loads":   ("xdut.xload.*",),
    "source":  ("rrfp", "rrfn"),
}
DEVICES = {
    "xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": 1e-16,
    "xdut.xcore.xm2.msky130_fd_pr__nfet_01v8": 2e-16,
    "xdut.xload.xrlp.rbody":                   3e-17,
    "xdut.xload.xrlp.rhead":                   1e-18,
    "rrfp":                                    4e-18,
    "rrfn":                                    5e-18,
}


def test_devices_add_up_by_group():
    parts = group_devices(DEVICES, GROUPS)
    assert parts == pytest.approx({"rf_pair": 3e-16, "loads": 3.1e-17, "source": 9e-18}, rel=1e-12, abs=0)


def test_device_in_no_group_is_refused():
    with pytest.raises(MeasurementError, match="in no group: xdut.xcore.xq1.msky130_fd_pr__nfet_01v8"):
        group_devices({**DEVICES, "xdut.xcore.xq1.msky130_fd_pr__nfet_01v8": 1e-20}, GROUPS)


def test_group_without_device_is_refused():
    devices = {name: value for name, value in DEVICES.items() if not name.startswith("xdut.xload")}
    with pytest.raises(MeasurementError, match="no noise device in group loads"):
        group_devices(devices, GROUPS)


def test_device_in_two_groups_is_refused():
    with pytest.raises(MeasurementError, match="falls in groups rf_pair, all"):
        group_devices(DEVICES, {**GROUPS, "all": ("xdut.xcore.*",)})


def test_garbled_device_density_is_refused():
    with pytest.raises(MeasurementError, match="rrfn"):
        group_devices({**DEVICES, "rrfn": -1e-18}, GROUPS)


# ------------------------------------------------------------------------------
# Flicker
# ------------------------------------------------------------------------------
def test_flicker_of_chosen_devices(tmp_path):
    vectors = {**good_vectors(), **mos("xdut.xcore.xmt1", 3e-17, 2e-16)}
    run = read_noise_run(write_raw(tmp_path / "if.raw", 2e6, vectors), 2e6)
    flicker = flicker_density(run, ("xdut.xcore.xm1.*", "xdut.xcore.xmt1.*"))
    assert flicker == pytest.approx(7.2e-15, rel=1e-12, abs=0)
    with pytest.raises(MeasurementError, match="no device matches"):
        flicker_density(run, ("xdut.xcore.xm9.*",))
    diode = {"onoise_d.xdut.xfolp.xdw.dsky130_fd_pr__diode_pw2nd_05v5": 1e-25}
    run = read_noise_run(write_raw(tmp_path / "diode.raw", 2e6, {**vectors, **diode}), 2e6)
    with pytest.raises(MeasurementError, match="no flicker generator for xdut.xfolp.xdw"):
        flicker_density(run, ("xdut.xfolp.*",))


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------
GAIN = 2.0
IF_LOADS = 1e-16
PORT_LOADS = {403: 4e-17, 399: 5e-17}
FRONT = {403: {"rf_pair": 1e-16, "source": 8e-18, "tails": 4e-17},
         399: {"rf_pair": 1.2e-16, "source": 9e-18, "tails": 5e-17}}
BACK = {"followers": 1.2e-16, "sinks": 7e-17, "quad": 5e-17}


def held_vectors(front, loads, back, flicker=0.0):
    """One device for every group of the post, with the chosen densities."""
    return {
        **plain("rrfp", front["source"]),
        **poly("xdut.xrfin.xrp", 1e-21),
        **mos("xdut.xcore.xm1", front["rf_pair"] - flicker, flicker),
        **poly("xdut.xcore.xrs", 1e-21),
        **mos("xdut.xcore.xmt1", front["tails"], 0.0),
        **poly("xdut.xbias.x22", 1e-40),
        **poly("xdut.xload.x1", loads),
        **mos("xdut.xfolp.x0", back["followers"], 0.0),
        **mos("xdut.xfolp.x9", back["sinks"], 0.0),
        **poly("xdut.xbias.x24", 1e-40),
        **mos("xdut.xcore.xq1", back["quad"], 0.0),
        **mos("xdut.xbias.x0", 1e-40, 0.0),
        **mos("xdut.xbias.x17", 1e-40, 0.0),
        **plain("xnext.rdiff", 5e-18),
        **plain("xmode.ren", 1e-40),
        **mos("xmix.xpath.xcore.xm1", 0.0, 0.0),
        **poly("xrln", 0.0),
        **poly("xrl", 0.0),
        **plain("rideal", 0.0),
    }


def isolated_vectors(kit):
    vectors = {name: 0.0 for name in held_vectors({"rf_pair": 0.0, "source": 0.0, "tails": 0.0}, 0.0,
                                                  {"followers": 0.0, "sinks": 0.0, "quad": 0.0})}
    vectors.update({**poly("xrln", kit), **plain("rideal", 1e-16)})
    return vectors


def write_run(folder, extra=None, drop=None, kit=1e-16):
    at_if = held_vectors({"rf_pair": 1e-14, "source": 1e-18, "tails": 1e-16}, IF_LOADS, BACK, flicker=9e-15)
    ports = {side: held_vectors(FRONT[side], PORT_LOADS[side], {"followers": 1e-18, "sinks": 1e-18, "quad": 1e-18})
             for side in (403, 399)}
    for vectors in (at_if, *ports.values()):
        vectors.update(extra or {})
        for name in [name for name in vectors if drop and drop in name]:
            del vectors[name]
    write_raw(folder / "noise_if.raw", 2e6, at_if)
    for side, vectors in ports.items():
        write_raw(folder / f"noise_port_{side}.raw", side * 1e6, vectors)
    write_raw(folder / "noise_resistor.raw", 2e6, isolated_vectors(kit))
    (folder / "cells.spice").write_text((ROOT / "cells" / "mixer_core.spice").read_text() + LEAVES.read_text())

    time = grid()
    write_columns(folder / "noise_gain.dat", time, {
        "out":  cosines(time, [(GAIN * 8.94e-3, 2e6)]),
        "emf":  cosines(time, [(8.94e-3, 403e6)]),
        "gate": cosines(time, [(0.8, 401e6)]),
    })
    return folder


def expected_nf():
    referred = 0.0
    for side in (403, 399):
        factor = IF_LOADS / PORT_LOADS[side]
        referred += factor * (sum(FRONT[side].values()) + 1e-21 + 1e-21 + 1e-40) / 2
    total = referred + sum(BACK.values()) + IF_LOADS + 1e-40 + 1e-40
    return 10 * math.log10(total / (2 * GAIN ** 2 * KT0_100))


def test_post_prints_the_figure_and_its_parts(tmp_path, run_post):
    result = run_post("noise_post.py", write_run(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)

    assert values["nf_dsb_db"] == pytest.approx(expected_nf(), abs=1e-4)
    assert values["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-4)
    assert values["referral_403"] == pytest.approx(2.5, rel=1e-5, abs=0)
    assert values["referral_399"] == pytest.approx(2.0, rel=1e-5, abs=0)
    assert values["rf_pair_nv_rthz"] == pytest.approx(
        math.sqrt((2.5 * 1e-16 + 2.0 * 1.2e-16) / 2) * 1e9, rel=1e-5, abs=0)
    assert values["quad_nv_rthz"] == pytest.approx(math.sqrt(5e-17) * 1e9, rel=1e-5, abs=0)
    assert values["transconductor_flicker_2mhz_nv_rthz"] == pytest.approx(math.sqrt(9e-15) * 1e9, rel=1e-5, abs=0)
    assert values["next_stage_nv_rthz"] == pytest.approx(math.sqrt(5e-18) * 1e9, rel=1e-5, abs=0)
    assert values["resistor_noise_ratio"] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert "note:" not in result.stdout


def test_post_notes_quiet_poly_resistors(tmp_path, run_post):
    result = run_post("noise_post.py", write_run(tmp_path, kit=0.0))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["resistor_noise_ratio"] == 0.0
    assert "note: res_high_po makes 0.000 of its thermal noise" in result.stdout
    assert "optimistic" in result.stdout


def test_post_notes_a_gain_the_held_path_cannot_give(tmp_path, run_post):
    # A source share below the DSB reference: the source alone would beat 0 dB
    quiet_source = {side: dict(FRONT[side], source=1e-19) for side in FRONT}
    folder = write_run(tmp_path)
    for side in (403, 399):
        write_raw(folder / f"noise_port_{side}.raw", side * 1e6,
                  held_vectors(quiet_source[side], PORT_LOADS[side],
                               {"followers": 1e-18, "sinks": 1e-18, "quad": 1e-18}))
    result = run_post("noise_post.py", folder)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["source_alone_nf_db"] < 0
    assert "note: the source alone gives" in result.stdout


def test_post_fails_on_a_device_in_no_group(tmp_path, run_post):
    result = run_post("noise_post.py", write_run(tmp_path, extra=mos("xdut.xcore.xm9", 1e-18, 0.0)))
    assert result.returncode == 1
    assert "in no group: xdut.xcore.xm9" in result.stderr
    assert " = " not in result.stdout


def test_post_fails_on_a_missing_group(tmp_path, run_post):
    result = run_post("noise_post.py", write_run(tmp_path, drop="xdut.xfolp.x9"))
    assert result.returncode == 1
    assert "no noise device in group sinks" in result.stderr


def test_post_fails_when_the_mixing_path_leaks_into_the_held_output(tmp_path, run_post):
    result = run_post("noise_post.py", write_run(tmp_path, extra=mos("xmix.xpath.xcore.xm2", 1e-18, 0.0)))
    assert result.returncode == 1
    assert "mixing_path adds" in result.stderr


def test_post_fails_without_the_core_netlist(tmp_path, run_post):
    folder = write_run(tmp_path)
    (folder / "cells.spice").unlink()
    result = run_post("noise_post.py", folder)
    assert result.returncode != 0
    assert "cells.spice" in result.stderr


def test_post_groups_an_extracted_core_by_role(tmp_path, run_post):
    folder = write_run(tmp_path, extra=mos("xdut.xcore.x7", 1e-18, 0.0))
    netlist = (folder / "cells.spice").read_text()
    (folder / "cells.spice").write_text(netlist.replace(".ends mixer_core", "X7 drain_p rf_p src_p vss "
                                                        "sky130_fd_pr__nfet_01v8 w=0.75 l=0.15\n.ends mixer_core"))
    result = run_post("noise_post.py", folder)
    assert result.returncode == 0, result.stderr

    (tmp_path / "clean").mkdir()
    clean = run_post("noise_post.py", write_run(tmp_path / "clean"))
    assert figures_of(result.stdout)["rf_pair_nv_rthz"] > figures_of(clean.stdout)["rf_pair_nv_rthz"]


def test_post_sums_every_finger_of_a_drawn_follower(tmp_path, run_post):
    fingers = {**mos("xdut.xfolp.x3", 2e-17, 0.0), **mos("xdut.xfoln.x7", 3e-17, 0.0),
               **mos("xdut.xfoln.x13", 4e-17, 0.0)}
    result = run_post("noise_post.py", write_run(tmp_path, extra=fingers))
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["followers_nv_rthz"] == pytest.approx(math.sqrt(BACK["followers"] + 5e-17) * 1e9, rel=1e-5)
    assert values["sinks_nv_rthz"] == pytest.approx(math.sqrt(BACK["sinks"] + 4e-17) * 1e9, rel=1e-5)


def test_post_fails_on_a_leaf_device_of_no_role(tmp_path, run_post):
    folder = write_run(tmp_path)
    netlist = (folder / "cells.spice").read_text()
    (folder / "cells.spice").write_text(netlist.replace(".ends if_follower", "X40 out in stray vss "
                                                        "sky130_fd_pr__nfet_01v8 w=5 l=0.5\n.ends if_follower"))
    result = run_post("noise_post.py", folder)
    assert result.returncode == 1
    assert "x40: nfet on out in stray vss, which no role of if_follower uses" in result.stderr


def test_post_fails_without_a_sideband(tmp_path, run_post):
    folder = write_run(tmp_path)
    (folder / "noise_port_399.raw").unlink()
    result = run_post("noise_post.py", folder)
    assert result.returncode == 1
    assert "noise_port_399.raw: file not found" in result.stderr


def test_post_fails_on_an_unsettled_lo(tmp_path, run_post):
    folder = write_run(tmp_path)
    time = grid()
    write_columns(folder / "noise_gain.dat", time, {
        "out":  cosines(time, [(0.02, 2e6)]),
        "emf":  cosines(time, [(8.94e-3, 403e6)]),
        "gate": 0.05 + cosines(time, [(0.8, 401e6)]),
    })
    result = run_post("noise_post.py", folder)
    assert result.returncode == 1
    assert "has not settled" in result.stderr


def test_post_fails_without_a_run_folder(run_post):
    result = run_post("noise_post.py", None)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
