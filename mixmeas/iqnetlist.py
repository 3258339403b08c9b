# ------------------------------------------------------------------------------
# iqnetlist.py: device roles of the I/Q core from its netlist
# ------------------------------------------------------------------------------
from pathlib import Path

from .netlist import core_devices, read_core_devices

IQ_CORE_CELL = "mixer_iq_core"

# MOS roles by gate net
IQ_GATE_ROLES = {
    "rf_p":      "rf_pair",
    "rf_n":      "rf_pair",
    "tail_bias": "tails",
    "lo_i_p":    "quad_i",
    "lo_i_n":    "quad_i",
    "lo_q_p":    "quad_q",
    "lo_q_n":    "quad_q",
    "hg":        "hg_switch",
}
IQ_ROLES = ("rf_pair", "degeneration", "hg_switch", "tails", "quad_i", "quad_q", "dummies")


def iq_core_devices(text, name=IQ_CORE_CELL):
    """Element names of the I/Q core's devices by role: schematic or extracted netlist alike."""
    return core_devices(text, name, IQ_GATE_ROLES, IQ_ROLES)


def read_iq_core_devices(path, name=IQ_CORE_CELL):
    """iq_core_devices of a netlist file."""
    return read_core_devices(Path(path), name, IQ_GATE_ROLES, IQ_ROLES)
