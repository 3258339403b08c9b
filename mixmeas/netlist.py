# ------------------------------------------------------------------------------
# netlist.py: device roles of the mixer core from its netlist
# ------------------------------------------------------------------------------
import re

from .errors import MeasurementError
from .wavefile import read_lines

CORE_CELL = "mixer_core"

# MOS roles by gate net
GATE_ROLES = {
    "rf_p":      "rf_pair",
    "rf_n":      "rf_pair",
    "tail_bias": "tails",
    "lo_p":      "quad",
    "lo_n":      "quad",
    "hg":        "hg_switch",
}
DEGENERATION_ENDS = {"src_p", "src_n"}
GROUND = "vss"
ROLES = ("rf_pair", "degeneration", "hg_switch", "tails", "quad", "dummies")


def subcircuit_lines(text, name=CORE_CELL):
    """Element lines of one subcircuit, continuations joined and comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    lines, inside, found = [], False, False
    for line in joined.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            lines.append(line.lower())
    if not found:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    return lines


def device_role(fields, gate_roles=GATE_ROLES):
    """Role of one kit device instance, or None for a parasitic capacitor."""
    element = fields[0]
    if element.startswith("c"):
        return None
    model = next((field for field in fields if field.startswith("sky130_fd_pr__")), "")
    if element.startswith("x") and "fet_" in model:
        drain, gate, source, body = fields[1:5]
        if {drain, gate, source, body} == {GROUND}:
            return "dummies"
        if gate in gate_roles:
            return gate_roles[gate]
        raise MeasurementError(f"{element}: gate on {gate}, which no core device role uses")
    if element.startswith("x") and "__res_" in model:
        if set(fields[1:3]) == DEGENERATION_ENDS:
            return "degeneration"
        raise MeasurementError(f"{element}: resistor between {fields[1]} and {fields[2]}, not the source nets")
    raise MeasurementError(f"{element}: no core device role for '{' '.join(fields)}'")


def core_devices(text, name=CORE_CELL, gate_roles=GATE_ROLES, roles=ROLES):
    """Element names of a core's devices by role: schematic or extracted netlist alike."""
    found = {role: [] for role in roles}
    for line in subcircuit_lines(text, name):
        fields = line.split()
        role = device_role(fields, gate_roles)
        if role:
            found[role].append(fields[0])
    missing = [role for role in roles if role != "dummies" and not found[role]]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} device in {name}")
    return found


def read_core_devices(path, name=CORE_CELL, gate_roles=GATE_ROLES, roles=ROLES):
    """core_devices of a netlist file."""
    return core_devices("\n".join(read_lines(path, MeasurementError)), name, gate_roles, roles)
