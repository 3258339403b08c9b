# ------------------------------------------------------------------------------
# test_gmid_lookup.py: gm/ID table reader and sweep parser
# ------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import gmid      # noqa: E402
import lookup    # noqa: E402

FINGER = 2.0     # um


# ------------------------------------------------------------------------------
# Synthetic table
# ------------------------------------------------------------------------------
# gm/ID rises from 24 to 28 up to 0.3 V and then falls by 20 per volt, so a
# target between 24 and 28 crosses twice. Current density is a decade per
# 0.5 V, which log interpolation reproduces exactly between grid points.
def sweep_rows(vds, vsb, scale, shift):
    rows = []
    for vgs in np.round(np.arange(0.2, 1.2001, 0.05), 4):
        gm_id = 24 + 40 * (vgs - 0.2) if vgs <= 0.3 else 28 - 20 * (vgs - 0.3)
        id_w = scale * 1e-8 * 10 ** (2 * (vgs - 0.2 - shift))
        current = id_w * FINGER
        gm = gm_id * current
        gds = current / 5.0
        vdsat = 0.05 + 0.2 * (vgs - 0.2)
        cgg = FINGER * 1e-15 * (1 + vgs)
        ft = gm / (2 * math.pi * cgg)
        rows.append((vgs, vds, vsb, current, gm, gds, 0.5 + vsb, vdsat, cgg, gm_id, id_w, ft))
    return rows


def write_csv(path, rows, header=",".join(lookup.COLUMNS)):
    lines = [header] + [",".join(f"{value:.10g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def table_path(tmp_path):
    rows = sweep_rows(0.3, 0.0, 1.0, 0.0) + sweep_rows(0.3, 0.25, 0.5, 0.1)
    return write_csv(tmp_path / "nfet_01v8_w2_l1.csv", rows)


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------
def test_width_at_gm_id(table_path):
    table = lookup.read_table(table_path)
    assert table["width"] == pytest.approx(FINGER)

    # gm/ID 14.5 lies at Vgs 0.975 V, between grid points
    op = lookup.at_gm_id(table, 14.5, 10e-6, vds=0.3, vsb=0.0)
    id_w = 1e-8 * 10 ** (2 * 0.775)
    assert op.vgs == pytest.approx(0.975, abs=1e-9)
    assert op.id_w == pytest.approx(id_w, rel=1e-6)
    assert op.width == pytest.approx(10e-6 / id_w, rel=1e-6)
    assert op.fingers == pytest.approx(10e-6 / id_w / FINGER, rel=1e-6)
    assert op.vdsat == pytest.approx(0.05 + 0.2 * 0.775, rel=1e-6)
    assert op.gm == pytest.approx(14.5 * 10e-6, rel=1e-6)
    assert op.gds == pytest.approx(10e-6 / 5.0, rel=1e-6)
    assert op.cgg == pytest.approx(op.width * 1e-15 * 1.975, rel=1e-6)


def test_gm_id_on_falling_side(table_path):
    table = lookup.read_table(table_path)

    # 25 is also reached at 0.225 V on the rising side
    op = lookup.at_gm_id(table, 25.0, 1e-6)
    assert op.vgs == pytest.approx(0.45, abs=1e-9)


def test_bias_selects_its_own_sweep(table_path):
    table = lookup.read_table(table_path)
    at_zero = lookup.at_gm_id(table, 14.5, 10e-6, vsb=0.0)
    at_body = lookup.at_gm_id(table, 14.5, 10e-6, vsb=0.25)
    assert at_body.id_w == pytest.approx(at_zero.id_w * 0.5 * 10 ** -0.2, rel=1e-6)
    assert at_body.width == pytest.approx(at_zero.width / (0.5 * 10 ** -0.2), rel=1e-6)
    assert at_body.vth == pytest.approx(0.75)
    assert at_zero.vth == pytest.approx(0.5)


def test_vgs_at_density(table_path):
    table = lookup.read_table(table_path)
    op = lookup.at_density(table, 1e-7, 4e-6)
    assert op.vgs == pytest.approx(0.7, abs=1e-9)
    assert op.width == pytest.approx(40.0, rel=1e-9)
    assert op.fingers == pytest.approx(20.0, rel=1e-9)

    op = lookup.at_density(table, 3e-7, 4e-6)
    assert op.vgs == pytest.approx(0.7 + 0.5 * math.log10(3), abs=1e-9)


@pytest.mark.parametrize("target", [30.0, 5.0])
def test_gm_id_out_of_range(table_path, target):
    table = lookup.read_table(table_path)
    with pytest.raises(lookup.TableError, match="outside"):
        lookup.at_gm_id(table, target, 1e-6)


def test_missing_bias(table_path):
    table = lookup.read_table(table_path)
    with pytest.raises(lookup.TableError, match="no sweep"):
        lookup.at_gm_id(table, 14.5, 1e-6, vds=0.15)


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------
def test_missing_table(tmp_path):
    with pytest.raises(lookup.TableError, match="no such table"):
        lookup.read_table(tmp_path / "absent.csv")


def test_wrong_header(tmp_path):
    path = write_csv(tmp_path / "t.csv", sweep_rows(0.3, 0.0, 1.0, 0.0),
                     header="vgs,vds,vsb,id,gm,gds,vth,vdsat,cgg,gm_id,ft,id_w")
    with pytest.raises(lookup.TableError, match="header"):
        lookup.read_table(path)


def test_header_only(tmp_path):
    path = write_csv(tmp_path / "t.csv", [])
    with pytest.raises(lookup.TableError, match="no data"):
        lookup.read_table(path)


def test_short_row(tmp_path):
    path = write_csv(tmp_path / "t.csv", sweep_rows(0.3, 0.0, 1.0, 0.0))
    text = path.read_text().splitlines()
    text[5] = text[5].rsplit(",", 1)[0]
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(lookup.TableError, match="fields"):
        lookup.read_table(path)


@pytest.mark.parametrize("value", ["abc", "nan"])
def test_bad_value(tmp_path, value):
    path = write_csv(tmp_path / "t.csv", sweep_rows(0.3, 0.0, 1.0, 0.0))
    text = path.read_text().splitlines()
    fields = text[7].split(",")
    fields[4] = value
    text[7] = ",".join(fields)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(lookup.TableError):
        lookup.read_table(path)


def test_mixed_widths(tmp_path):
    rows = sweep_rows(0.3, 0.0, 1.0, 0.0)
    rows[3] = rows[3][:3] + (rows[3][3] * 2,) + rows[3][4:]
    path = write_csv(tmp_path / "t.csv", rows)
    with pytest.raises(lookup.TableError, match="finger width"):
        lookup.read_table(path)


# ------------------------------------------------------------------------------
# ngspice sweep parser
# ------------------------------------------------------------------------------
def write_sweep(path, vgs, id_scale=1.0, header=None):
    names = " ".join(f"@m.x1.msky130_fd_pr__nfet_01v8[{name}]" for name in gmid.PARAMETERS)
    lines = [header or f" v-sweep {names}"]
    for v in vgs:
        current = id_scale * 1e-6 * math.exp((v - 0.5) / 0.05)
        gm = current / 0.05
        lines.append(" ".join(f"{x:.8e}" for x in (v, current, gm, current / 10, 0.45, 0.1, 2e-15)))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sweep_columns(tmp_path):
    path = write_sweep(tmp_path / "sweep00.txt", gmid.sweep_points())
    table = gmid.derive(gmid.read_sweep(path), 0.3, 0.25, 0.75)
    middle = 30
    assert table["vgs"][middle] == pytest.approx(0.5)
    assert table["gm_id"] == pytest.approx(np.full(101, 20.0))
    assert table["id_w"][middle] == pytest.approx(1e-6 / 0.75)
    assert table["ft"][middle] == pytest.approx(20e-6 / (2 * math.pi * 2e-15))
    assert np.all(table["vsb"] == 0.25) and np.all(table["vds"] == 0.3)


def test_sweep_truncated(tmp_path):
    path = write_sweep(tmp_path / "sweep00.txt", gmid.sweep_points()[:-1])
    with pytest.raises(gmid.GmidError, match="sweep points"):
        gmid.read_sweep(path)


def test_sweep_missing(tmp_path):
    with pytest.raises(gmid.GmidError, match="no sweep"):
        gmid.read_sweep(tmp_path / "sweep00.txt")


def test_sweep_wrong_vectors(tmp_path):
    path = write_sweep(tmp_path / "sweep00.txt", gmid.sweep_points(),
                       header=" v-sweep a[id] a[gds] a[gm] a[vth] a[vdsat] a[cgg]")
    with pytest.raises(gmid.GmidError, match="header"):
        gmid.read_sweep(path)


def test_sweep_negative_current(tmp_path):
    path = write_sweep(tmp_path / "sweep00.txt", gmid.sweep_points(), id_scale=-1.0)
    with pytest.raises(gmid.GmidError, match="not positive"):
        gmid.derive(gmid.read_sweep(path), 0.3, 0.0, 0.75)


def test_log_error(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Circuit: x\nError: no such vector @m.x1[gm]\n")
    with pytest.raises(gmid.GmidError, match="no such vector"):
        gmid.check_log(log)


def test_library_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gmid.GmidError, match="PDK_ROOT"):
        gmid.library_path()


# ------------------------------------------------------------------------------
# Devices against the cells
# ------------------------------------------------------------------------------
def cell_fingers(folder=ROOT / "cells"):
    """Model, finger width and length of every MOSFET in the cells, with continuation lines joined."""
    fingers = set()
    for path in sorted(folder.glob("*.spice")):
        for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
            model = re.search(r"\bsky130_fd_pr__([np]fet_\w+)", line)
            if line.startswith("*") or model is None:
                continue
            sizes = {key: float(value) for key, value in re.findall(r"\b(w|l|nf)=([0-9.]+)", line)}
            fingers.add((model.group(1), sizes["w"] / sizes.get("nf", 1.0), sizes["l"]))
    return fingers


def test_tables_hold_every_finger_of_the_cells():
    tabulated = {(device.model, device.w, device.l) for device in gmid.DEVICES}
    assert len(tabulated) == len(gmid.DEVICES)
    assert not tabulated & set(gmid.TRIODE)
    assert cell_fingers() == tabulated | set(gmid.TRIODE)


def test_finger_reader_splits_fingers(tmp_path):
    (tmp_path / "pair.spice").write_text(
        "* pair of 0.75/0.15 fingers\n"
        "XM1 d g s b sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=16\n"
        "+ ad=1 as=1 pd=1 ps=1\n"
        "XMP d g s b sky130_fd_pr__pfet_01v8\n+ w=8 l=1\n"
        "XR a b 0 sky130_fd_pr__res_high_po w=1.41 l=24.7\n"
    )
    assert cell_fingers(tmp_path) == {("nfet_01v8", 0.75, 0.15), ("pfet_01v8", 8.0, 1.0)}
