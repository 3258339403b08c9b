#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gmid.py: gm/ID tables of the mixer devices by ngspice
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    vsb: tuple = (0.0,)
    extra_vds: tuple = ()
    use: str = ""

    @property
    def polarity(self):
        return self.model[0]

    @property
    def tag(self):
        return f"{self.model}_w{self.w:g}_l{self.l:g}"


# ------------------------------------------------------------------------------
# Devices and corners
# ------------------------------------------------------------------------------
# Geometry is per finger (um). Vsb and extra Vds values are in volts.
DEVICES = (
    Device("nfet_01v8", w=0.75, l=0.15, vsb=(0.0, 0.25, 0.45), extra_vds=(),           use="RF pair, quad and gate replicas"),
    Device("nfet_01v8", w=1.5,  l=0.5,  vsb=(0.0, 0.25, 0.45), extra_vds=(),           use="I/Q quad"),
    Device("nfet_01v8", w=6.0,  l=1.0,  vsb=(0.0,),            extra_vds=(0.15, 0.25), use="tail, sink and reference"),
    Device("nfet_01v8", w=5.0,  l=0.5,  vsb=(0.0,),            extra_vds=(),           use="deep-n-well follower"),
    Device("pfet_01v8", w=8.0,  l=1.0,  vsb=(0.0,),            extra_vds=(),           use="replica feed mirror"),
    Device("nfet_01v8", w=3.0,  l=4.0,  vsb=(0.0,),            extra_vds=(),           use="quad bias feed and level shift sink"),
    Device("pfet_01v8", w=4.0,  l=4.0,  vsb=(0.0,),            extra_vds=(),           use="quad bias feed mirror"),
    Device("pfet_01v8_lvt", w=3.0, l=3.0, vsb=(0.0,),            extra_vds=(),           use="quad bias follower and level shift"),
)

# Replica drops and switches, left out of the tables. The replica drops run in
# triode with a gate-bias line on the gate, so their drop at 5 uA sets their
# length and gm/ID says nothing about it. lo_bias, on the 1/10 device's gate,
# also lies above the 1.2 V end of the Vgs sweep at tt. A switch is sized by
# its on-resistance, and the enable inverter by its off leakage.
TRIODE = (
    ("nfet_01v8", 1.0, 4.0),
    ("nfet_01v8", 1.0, 10.0),
    ("nfet_01v8", 4.0, 0.15),
    ("nfet_01v8", 1.0, 0.5),
    ("pfet_01v8", 1.0, 0.5),
    ("nfet_01v8", 4.0, 0.5),
)

# section: temperature (C)
CORNERS = {
    "tt":  27.0,
    "ss": -20.0,
    "ff":  85.0,
}

VGS_START   = 0.2
VGS_STOP    = 1.2
VGS_STEP    = 0.01
VDD         = 1.8
DIFF_EXTENT = 0.29      # um, source and drain length of a single finger

PARAMETERS = ("id", "gm", "gds", "vth", "vdsat", "cgg")
COLUMNS    = ("vgs", "vds", "vsb") + PARAMETERS + ("gm_id", "id_w", "ft")

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class GmidError(Exception):
    pass


def sweep_points():
    count = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    return VGS_START + VGS_STEP * np.arange(count)


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set, so the sky130A library cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise GmidError(f"no combined sky130A library at {path}")
    return path


def biases(device, vds):
    return [(v, b) for v in (vds,) + tuple(device.extra_vds) for b in device.vsb]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck_text(device, corner, library, vds):
    instance = f"m.x1.msky130_fd_pr__{device.model}"
    vectors = " ".join(f"@{instance}[{name}]" for name in PARAMETERS)
    area = device.w * DIFF_EXTENT
    perimeter = 2 * (device.w + DIFF_EXTENT)

    # Every source is written so that its value is the magnitude of the
    # terminal voltage, so one sweep serves both polarities.
    if device.polarity == "n":
        sources = ["vs src 0 0", "vd d src 0", "vg g src 0", "vb src b 0"]
    else:
        sources = [f"vs src 0 {VDD:g}", "vd src d 0", "vg src g 0", "vb b src 0"]

    lines = [
        f"* gm/ID sweep of {device.tag} at {corner}",
        f".lib {library} {corner}",
        f".temp {CORNERS[corner]:g}",
        "",
        *sources,
        f"X1 d g src b sky130_fd_pr__{device.model} w={device.w:g} l={device.l:g} nf=1"
        f" ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
    ]
    for index, (drain, body) in enumerate(biases(device, vds)):
        lines += [
            f"alter vd dc = {drain:g}",
            f"alter vb dc = {body:g}",
            f"dc vg {VGS_START:g} {VGS_STOP:g} {VGS_STEP:g}",
            f"wrdata sweep{index:02d}.txt {vectors}",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def read_sweep(path):
    if not path.is_file():
        raise GmidError(f"{path}: ngspice wrote no sweep")
    text = path.read_text().split("\n")
    header = text[0].split()
    expected = ["v-sweep"] + [f"[{name}]" for name in PARAMETERS]
    if len(header) != len(expected) or any(not h.endswith(e) for h, e in zip(header, expected)):
        raise GmidError(f"{path}: unexpected header {' '.join(header)}")

    rows = []
    for number, line in enumerate(text[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(item) for item in line.split()]
        except ValueError:
            raise GmidError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if len(values) != len(expected):
            raise GmidError(f"{path}:{number}: {len(values)} fields, expected {len(expected)}")
        rows.append(values)

    data = np.array(rows, dtype=float).reshape(-1, len(expected))
    grid = sweep_points()
    if data.shape[0] != grid.size or not np.allclose(data[:, 0], grid, atol=1e-9):
        raise GmidError(f"{path}: {data.shape[0]} sweep points, expected {grid.size} from "
                        f"{VGS_START:g} to {VGS_STOP:g} V")
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: non-finite values in the sweep")
    return data


def derive(data, vds, vsb, width):
    vgs = data[:, 0]
    values = dict(zip(PARAMETERS, data[:, 1:].T))
    for name in ("id", "gm", "cgg"):
        if np.any(values[name] <= 0):
            raise GmidError(f"{name} is not positive across the sweep at Vds {vds:g} V, Vsb {vsb:g} V")

    table = {"vgs": vgs, "vds": np.full_like(vgs, vds), "vsb": np.full_like(vgs, vsb)}
    table.update(values)
    table["gm_id"] = values["gm"] / values["id"]
    table["id_w"] = values["id"] / width
    table["ft"] = values["gm"] / (2 * math.pi * values["cgg"])
    return table


def write_table(path, tables):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for table in tables:
            for row in zip(*(table[name] for name in COLUMNS)):
                writer.writerow([f"{row[0]:.4f}", f"{row[1]:.4f}", f"{row[2]:.4f}"]
                                + [f"{value:.6e}" for value in row[3:]])


def check_log(path):
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        lowered = line.lower()
        if "error" in lowered or "abort" in lowered or "singular" in lowered:
            raise GmidError(f"{path}:{number}: {line.strip()}")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run_one(device, corner, library, vds, out):
    folder = out / corner / device.tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / f"{device.tag}.spice"
    deck.write_text(deck_text(device, corner, library, vds))
    (folder / ".spiceinit").write_text(SPICEINIT)

    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise GmidError(f"ngspice exited with {result.returncode} on {deck} (see {log})")
    check_log(log)

    tables = []
    for index, (drain, body) in enumerate(biases(device, vds)):
        data = read_sweep(folder / f"sweep{index:02d}.txt")
        try:
            tables.append(derive(data, drain, body, device.w))
        except GmidError as error:
            raise GmidError(f"{deck}: {error}") from None

    csv_path = out / corner / f"{device.tag}.csv"
    write_table(csv_path, tables)
    return csv_path


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the mixer devices")
    parser.add_argument("--out", type=Path, default=Path("build/gmid"))
    parser.add_argument("--vds", type=float, default=0.3, help="drain-source voltage magnitude (V)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                        help="ngspice runs at once")
    args = parser.parse_args(argv)

    try:
        library = library_path()
        if shutil.which("ngspice") is None:
            raise GmidError("ngspice is not on PATH")
        out = args.out.resolve()
        for corner in args.corners:
            (out / corner).mkdir(parents=True, exist_ok=True)

        start = time.monotonic()
        jobs = [(device, corner) for corner in args.corners for device in DEVICES]
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_one, device, corner, library, args.vds, out)
                       for device, corner in jobs]
            failures = []
            for (device, corner), future in zip(jobs, futures):
                try:
                    print(f"{corner}  {device.tag:28s} {future.result()}")
                except GmidError as error:
                    failures.append(str(error))
        if failures:
            raise GmidError("\n".join(failures))
        print(f"{len(jobs)} tables in {time.monotonic() - start:.1f} s")
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
