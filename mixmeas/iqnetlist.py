# ------------------------------------------------------------------------------
# iqnetlist.py: device roles of the I/Q core from its netlist
# ------------------------------------------------------------------------------
from pathlib import Path

from .errors import MeasurementError
from .netlist import DEGENERATION_ENDS, GROUND, subcircuit_lines
from .wavefile import read_lines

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
}
IQ_ROLES = ("rf_pair", "degeneration", "tails", "quad_i", "quad_q", "dummies")


def iq_device_role(fields):
    """Role of one kit device instance of the I/Q core, or None for a parasitic capacitor."""
    element = fields[0]
    if element.startswith("c"):
        return None
    model = next((field for field in fields if field.startswith("sky130_fd_pr__")), "")
    if element.startswith("x") and "fet_" in model:
        drain, gate, source, body = fields[1:5]
        if {drain, gate, source, body} == {GROUND}:
            return "dummies"
        if gate in IQ_GATE_ROLES:
            return IQ_GATE_ROLES[gate]
        raise MeasurementError(f"{element}: gate on {gate}, which no I/Q core device role uses")
    if element.startswith("x") and "__res_" in model:
        if set(fields[1:3]) == DEGENERATION_ENDS:
            return "degeneration"
        raise MeasurementError(f"{element}: resistor between {fields[1]} and {fields[2]}, not the source nets")
    raise MeasurementError(f"{element}: no I/Q core device role for '{' '.join(fields)}'")


def iq_core_devices(text, name=IQ_CORE_CELL):
    """Element names of the I/Q core's devices by role: schematic or extracted netlist alike."""
    roles = {role: [] for role in IQ_ROLES}
    for line in subcircuit_lines(text, name):
        fields = line.split()
        role = iq_device_role(fields)
        if role:
            roles[role].append(fields[0])
    missing = [role for role in IQ_ROLES if role != "dummies" and not roles[role]]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} device in {name}")
    return roles


def read_iq_core_devices(path, name=IQ_CORE_CELL):
    """iq_core_devices of a netlist file."""
    return iq_core_devices("\n".join(read_lines(Path(path), MeasurementError)), name)
