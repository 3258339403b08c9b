# ------------------------------------------------------------------------------
# netlist.py: device roles of the mixer core from its netlist
# ------------------------------------------------------------------------------
import re
from dataclasses import dataclass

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


def subcircuit(text, name=CORE_CELL):
    """Ports and element lines of one subcircuit, continuations joined and comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    ports, lines, inside, found = None, [], False, False
    for line in joined.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = found = True
            ports = tuple(field.lower() for field in fields[2:] if "=" not in field)
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            lines.append(line.lower())
    if not found:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    return ports, lines


def subcircuit_lines(text, name=CORE_CELL):
    """Element lines of one subcircuit, continuations joined and comments dropped."""
    return subcircuit(text, name)[1]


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


# ------------------------------------------------------------------------------
# Leaf roles by nets
# ------------------------------------------------------------------------------
# A drawn leaf extracts as single fingers named X0, X1 and so on, long
# resistors as series pieces, and with "rc" each net's other pieces as NET__k
# behind parasitic resistors. Every device is therefore found by the nets it
# sits on, and every finger of a role is kept.
SUPPLY = "vdd"
KIT = "sky130_fd_pr__"
MOS_KINDS = ("nfet", "pfet")


@dataclass(frozen=True)
class Element:
    name:   str
    kind:   str
    nets:   tuple
    fields: tuple

    @property
    def gate(self):
        return self.nets[1]

    @property
    def channel(self):
        return {self.nets[0], self.nets[2]}


def element_kind(fields):
    """Kind and terminal count of a kit device line, or None for a parasitic element."""
    element = fields[0]
    model = next((field for field in fields if field.startswith(KIT)), None)
    if model is None and element[0] in "cr" and len(fields) >= 4:
        return None
    if model is None or element[0] not in "xd":
        raise MeasurementError(f"{element}: not a kit device ('{' '.join(fields)}')")
    count = fields.index(model) - 1
    if "fet_" in model:
        return ("pfet" if "pfet" in model else "nfet"), count
    for kind in ("res", "cap", "diode"):
        if f"__{kind}" in model:
            return {"res": "resistor", "cap": "capacitor", "diode": "diode"}[kind], count
    raise MeasurementError(f"{element}: no leaf role for the model {model}")


def join_pieces(lines, ports):
    """Each net piece behind a parasitic resistor mapped to the net it belongs to."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for fields in lines:
        if fields[0].startswith("r") and element_kind(fields) is None:
            first, second = root(fields[1]), root(fields[2])
            if first != second:
                parent[max(first, second)] = min(first, second)

    groups = {}
    for net in parent:
        groups.setdefault(root(net), {root(net)}).add(net)
    names = {}
    for members in groups.values():
        named = sorted(members & set(ports))
        if len(named) > 1:
            raise MeasurementError(f"parasitic resistors join the ports {' and '.join(named)}")
        plain = sorted(net for net in members if not net.startswith("net__"))
        chosen = named[0] if named else (plain or sorted(members))[0]
        names.update({net: chosen for net in members})
    return names


def leaf_elements(text, cell):
    """Kit devices of a leaf, each with its terminal nets joined across parasitic pieces."""
    ports, lines = subcircuit(text, cell)
    split = [tuple(line.split()) for line in lines]
    names = join_pieces(split, ports)
    elements = []
    for fields in split:
        found = element_kind(fields)
        if found is None:
            continue
        kind, count = found
        nets = tuple(names.get(net, net) for net in fields[1:1 + count])
        elements.append(Element(fields[0], kind, nets, (fields[0], *nets, *fields[1 + count:])))
    return ports, elements


def is_dummy(element):
    """A transistor held off by its gate and one side of its channel on the rail."""
    rail = GROUND if element.kind == "nfet" else SUPPLY
    return element.kind in MOS_KINDS and element.gate == rail and rail in element.channel


def resistor_ports(elements, ports):
    """The ports that each resistor's series chain reaches, through nets inside the leaf only."""
    resistors = [element for element in elements if element.kind == "resistor"]
    chain = {element.name: {element.name} for element in resistors}
    touching = {}
    for element in resistors:
        for net in element.nets[:2]:
            if net not in ports:
                touching.setdefault(net, []).append(element.name)
    for names in touching.values():
        merged = set().union(*(chain[name] for name in names))
        for name in merged:
            chain[name] = merged
    ends = {element.name: element.nets[:2] for element in resistors}
    return {name: frozenset(net for member in chain[name] for net in ends[member] if net in ports)
            for name in chain}


def resistor_role(reached, table, element):
    """Role of a resistor by the ports its chain joins; a chain on one port or none is a dummy."""
    if len(reached) <= 1:
        return "dummies"
    if reached in table:
        return table[reached]
    raise MeasurementError(f"{element.name}: resistor chain between {' and '.join(sorted(reached))}, "
                           "which no role of its cell joins")


def follower_role(element, context):
    if is_dummy(element):
        return "dummies"
    if element.kind == "nfet" and element.gate == "in" and element.channel == {SUPPLY, "out"}:
        return "follower"
    if element.kind == "nfet" and element.gate == "sink_bias" and element.channel == {"out", GROUND}:
        return "sink"
    return None


def replica_nets(mos, line, ports):
    """Nets inside the leaf that a replica reaches from its line through devices gated by it."""
    reached, grown = {line}, True
    while grown:
        grown = False
        for element in mos:
            if element.gate == line and element.channel & reached:
                inner = element.channel - reached - set(ports)
                reached |= inner
                grown |= bool(inner)
    return reached - {line}


def bias_context(elements, ports):
    mos = [element for element in elements if element.kind in MOS_KINDS]
    feeds = {element.gate for element in mos
             if element.kind == "pfet" and element.gate in element.channel and element.gate not in ports}
    replicas = {line: replica_nets(mos, line, ports) for line in ("rf_bias", "lo_bias")}
    enabled = [element for element in mos if element.gate == "en"]
    inverted = {net for element in enabled if element.kind == "nfet" for net in element.channel - set(ports)} & \
               {net for element in enabled if element.kind == "pfet" for net in element.channel - set(ports)}
    return {"feeds": feeds, "replicas": replicas, "inverted": inverted}


BIAS_RESISTORS = {
    frozenset({"iref", "tail_bias"}): "tail_line",
    frozenset({"iref", "sink_bias"}): "sink_line",
}


def bias_role(element, context):
    if is_dummy(element):
        return "dummies"
    if element.kind == "capacitor":
        return "decoupling"
    if element.kind == "pfet":
        if element.gate == "en":
            return "power_down"
        if element.gate in context["feeds"]:
            if element.gate in element.channel:
                return "feed_diode"
            if element.channel == {SUPPLY, "rf_bias"}:
                return "rf_feed"
            if element.channel == {SUPPLY, "lo_bias"}:
                return "lo_feed"
        return None
    if element.kind != "nfet":
        return None
    for line, role in (("rf_bias", "rf_replica"), ("lo_bias", "lo_replica")):
        if element.gate == line or (element.gate == "en" and element.channel & context["replicas"][line]):
            return role
    if element.gate == "iref":
        return "reference"
    if element.gate == "tail_bias" and element.channel & context["feeds"]:
        return "feed_sink"
    if element.gate == "en" or element.gate in context["inverted"]:
        return "power_down"
    return None


def load_role(element, context):
    if element.kind == "capacitor" and set(element.nets[:2]) <= {SUPPLY, *context["outputs"]}:
        (output,) = set(element.nets[:2]) - {SUPPLY}
        return f"filter_{output[3:]}"
    return None


def quad_bias_context(elements, ports):
    diodes = [element for element in elements
              if element.kind == "pfet" and element.gate in element.channel and element.gate not in ports]
    return {"mirror": {element.gate for element in diodes if SUPPLY in element.channel},
            "shift": {element.gate for element in diodes if SUPPLY not in element.channel}}


def quad_bias_role(element, context):
    if is_dummy(element):
        return "dummies"
    if element.kind == "capacitor":
        return "decoupling"
    if element.kind == "pfet" and element.gate == "en":
        return "power_down"
    if (element.kind == "pfet" and element.gate in context["mirror"]) or \
            (element.kind == "nfet" and element.gate == "tail_bias"):
        return "mirror"
    if element.kind == "pfet" and element.gate in context["shift"]:
        return "follower"
    return None


@dataclass(frozen=True)
class Leaf:
    role:      object
    resistors: dict
    required:  tuple
    context:   object = None


def load_leaf(outputs):
    return Leaf(
        role=load_role,
        resistors={frozenset({SUPPLY, output}): f"load_{output[3:]}" for output in outputs},
        required=tuple(f"{kind}_{output[3:]}" for kind in ("load", "filter") for output in outputs),
        context=lambda elements, ports: {"outputs": outputs},
    )


LEAVES = {
    "if_follower":  Leaf(follower_role, {}, ("follower", "sink")),
    "bias_gen":     Leaf(bias_role, BIAS_RESISTORS,
                         ("reference", "tail_line", "sink_line", "feed_sink", "feed_diode", "rf_feed", "lo_feed",
                          "rf_replica", "lo_replica", "power_down", "decoupling"), bias_context),
    "mixer_loads":  load_leaf(("if_p", "if_n")),
    "iq_loads":     load_leaf(("if_i_p", "if_i_n", "if_q_p", "if_q_n")),
    "iq_gate_bias": Leaf(quad_bias_role, {frozenset({"lo_bias", "rf_bias"}): "divider"},
                         ("divider", "mirror", "follower", "power_down", "decoupling"), quad_bias_context),
}


def leaf_roles(text, cell):
    """Kit devices of a leaf by role, every finger and piece kept: schematic or extracted alike."""
    if cell not in LEAVES:
        raise MeasurementError(f"no device roles for the cell {cell}")
    leaf = LEAVES[cell]
    ports, elements = leaf_elements(text, cell)
    context = leaf.context(elements, ports) if leaf.context else None
    chains = resistor_ports(elements, ports)
    found = {role: [] for role in (*leaf.required, "dummies")}
    for element in elements:
        if element.kind == "resistor":
            role = resistor_role(chains[element.name], leaf.resistors, element)
        else:
            role = leaf.role(element, context)
        if role is None:
            raise MeasurementError(f"{element.name}: {element.kind} on {' '.join(element.nets)}, "
                                   f"which no role of {cell} uses")
        found.setdefault(role, []).append(element)
    missing = [role for role in leaf.required if not found[role]]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} device in {cell}")
    return found


def leaf_devices(text, cell):
    """Element names of a leaf's devices by role."""
    return {role: [element.name for element in elements] for role, elements in leaf_roles(text, cell).items()}


def read_leaf_devices(path, cell):
    """leaf_devices of a netlist file."""
    return leaf_devices("\n".join(read_lines(path, MeasurementError)), cell)
