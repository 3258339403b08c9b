#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py: model records too long for CI, at one corner
# ------------------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.bench import LO_FREQUENCY, corner, environment, lo_harmonics, measure, transistor_gain  # noqa: E402
from model.blocks import Blocks, scale_degeneration  # noqa: E402
from model.equations import (  # noqa: E402
    available_dbm, degeneration, gain_of, intercept_amplitude, pair_conductances, parallel, transconductance,
)
from model.parameters import ModelError, Parameter, Parameters  # noqa: E402

RS_SCALES = (0.128, 0.436, 1.0, 1.59, 2.154, 2.718)   # XRS length over the drawn 3.9 um
LO_SWINGS = (0.2, 0.3, 0.4, 0.5, 0.6)                   # V a side, EMF amplitude
BAND      = [402e6 + index * 0.5e6 for index in range(7)]
RS_SLIP   = 3.0                                         # RS length of the slipped copy over the drawn


def replaced(parameters, **values):
    """A copy of the parameters with some values changed, each keeping its unit."""
    items = []
    for item in parameters:
        if item.name in values:
            items.append(Parameter(item.name, values[item.name], item.unit, item.source + ", swept"))
        else:
            items.append(item)
    return Parameters(items)


def against_degeneration(blocks, core, parameters):
    """Model gain and transconductor IIP3 for each length of RS."""
    gm = parameters.value("rf_gm", "S")
    rf_transfer = parameters.value("rf_transfer", "1")
    points = []
    for scale in RS_SCALES:
        rs, gate, current = blocks.transconductor_dc(core, scale, f"pair_dc_{scale:g}")
        gain = gain_of(replaced(parameters, rs=rs))["model_gain_db"]
        points.append({"scale": scale, "rs_ohm": rs, "degeneration": degeneration(gm, rs),
                       "gain_db": gain,
                       "iip3_dbm": available_dbm(intercept_amplitude(gate, current), rf_transfer)})
    return points


def against_lo(blocks, core, lo, parameters):
    """Model gain for each LO amplitude, the switching efficiency from its own run."""
    gm, gmb, gds = pair_conductances(parameters)
    drive = transconductance(gm, parameters.value("rs", "ohm"), gmb, gds)
    points = []
    for swing in LO_SWINGS:
        switching = blocks.commutation(core, drive, lo_harmonics(lo, 2 * swing), LO_FREQUENCY,
                                       name=f"commutation_{swing:g}")
        gain = gain_of(replaced(parameters, switching=min(switching, 1.0)))["model_gain_db"]
        points.append({"swing_v": swing, "switching_db": 20 * math.log10(switching), "gain_db": gain})
    return points


def across_band(blocks, parameters):
    """Model gain with the LO tuned 2 MHz below each RF frequency."""
    transfers = blocks.rf_band(BAND)
    design = parameters.value("rf_transfer", "1")
    gain = gain_of(parameters)["model_gain_db"]
    return [{"rf_mhz": frequency / 1e6, "gain_db": gain + 20 * math.log10(transfer / design)}
            for frequency, transfer in zip(BAND, transfers)]


def switching_by_mode(blocks, core, lo, parameters):
    """Switching efficiency with the switch off and on, each at the drive of either mode.

    The model's own pairs (Gm with the switch off, Gm_hg with it on) are
    taken from its parameters, and only the crossed pairs are run here.
    """
    gm, gmb, gds = pair_conductances(parameters)
    rs = parameters.value("rs", "ohm")
    drives = {"Gm": transconductance(gm, rs, gmb, gds),
              "Gm_hg": transconductance(gm, parallel(rs, parameters.value("switch", "ohm")), gmb, gds)}
    points = []
    for switch, drive, high_gain in (("off", "Gm", False), ("off", "Gm_hg", False),
                                     ("on", "Gm", True), ("on", "Gm_hg", True)):
        if (switch, drive) == ("off", "Gm"):
            switching = parameters.value("switching", "1")
        elif (switch, drive) == ("on", "Gm_hg"):
            switching = parameters.value("switching_hg", "1")
        else:
            switching = blocks.commutation(core, drives[drive], lo_harmonics(lo), LO_FREQUENCY,
                                           name=f"commutation_{switch}_{drive.lower()}", high_gain=high_gain)
        points.append({"switch": switch, "drive": drive, "drive_ms": drives[drive] * 1e3,
                       "switching_db": 20 * math.log10(switching)})
    return points


def gain_record(parameters, transistor):
    gain = gain_of(parameters)
    return {"rs_ohm":             parameters.value("rs", "ohm"),
            "degeneration":       gain["degeneration"],
            "transconductor_ms":  gain["transconductor_ms"],
            "switching_db":       gain["switching_db"],
            "model_gain_db":      gain["model_gain_db"],
            "transistor_gain_db": transistor,
            "gain_error_db":      gain["model_gain_db"] - transistor}


def with_rs_slip(blocks, vdd, temperature, parameters):
    """Model and transistors on the drawn design and on a copy with RS RS_SLIP times longer.

    Only the length of the degeneration resistor changes in the copy of the
    corner's netlist, so its wiring stays as extracted.
    """
    folder = blocks.folder / "rs_slip"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.spice"
    netlist.write_text(scale_degeneration(blocks.netlist.read_text(), RS_SLIP))
    slipped = Blocks(folder, blocks.header, netlist)
    _, _, slipped_parameters = measure(slipped, vdd, temperature)
    return {"scale":   RS_SLIP,
            "design":  gain_record(parameters, transistor_gain(blocks)),
            "slipped": gain_record(slipped_parameters, transistor_gain(slipped))}


def main():
    try:
        blocks, vdd, temperature = corner()
        core, lo, parameters = measure(blocks, vdd, temperature)
        records = {
            "corner":       environment("SIGNOFF_CORNER"),
            "parameters":   {item.name: {"value": item.value, "unit": item.unit, "source": item.source}
                             for item in parameters},
            "degeneration": against_degeneration(blocks, core, parameters),
            "lo_amplitude": against_lo(blocks, core, lo, parameters),
            "band":         across_band(blocks, parameters),
            "rs_slip":      with_rs_slip(blocks, vdd, temperature, parameters),
            "switching":    switching_by_mode(blocks, core, lo, parameters),
        }
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    (blocks.folder / "records.json").write_text(json.dumps(records, indent=1))
    design = next(point for point in records["degeneration"] if point["scale"] == 1.0)
    print(f"model_iip3_dbm = {design['iip3_dbm']:.6g}")
    print(f"model_gain_db = {design['gain_db']:.6g}")
    print(f"band_spread_db = {max(p['gain_db'] for p in records['band']) - min(p['gain_db'] for p in records['band']):.6g}")
    for point in records["switching"]:
        print(f"switching_{point['switch']}_{point['drive'].lower()}_db = {point['switching_db']:.6g}")
    for name, point in (("design", records["rs_slip"]["design"]), ("slip", records["rs_slip"]["slipped"])):
        print(f"{name}_model_gain_db = {point['model_gain_db']:.6g}")
        print(f"{name}_transistor_gain_db = {point['transistor_gain_db']:.6g}")
        print(f"{name}_gain_error_db = {point['gain_error_db']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
