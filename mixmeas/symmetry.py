# ------------------------------------------------------------------------------
# symmetry.py: p/n balance of an extracted differential block
# ------------------------------------------------------------------------------
import re
from itertools import combinations

from .errors import MeasurementError
from .netlist import subcircuit_lines
from .wavefile import read_lines

# The RF pair's own device capacitances couple these pairs by design, so their
# differential coupling among themselves is not an imbalance
TRANSCONDUCTOR = ("rf", "src", "drain")

# Pairs of one signal path in a leaf: a coupling capacitor's two plates, and a
# load's mid and IF nets. Their differential coupling is part of the path, so
# it is held as mirror couplings instead (path_mismatch_ff).
PATHS = {"in": "coupling", "out": "coupling", "mid": "if", "mid_i": "if_i", "mid_q": "if_q"}

# Single nets whose coupling into every pair is held as a pair's is. hg lies
# on the switch between the source nets, so its edges reach them directly.
NEIGHBOURS = ("hg",)

# The drawn leaves and their single nets: vdd holds a load's far ends and its
# filter's bottom plates, bias joins a coupling cell's two gate resistors
LEAVES = {"mixer_loads": ("vdd",), "iq_loads": ("vdd",), "rf_coupling": ("bias",),
          "lo_coupling": ("bias",), "iq_lo_coupling": ("bias",)}

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?[a-z]*$")


def value(text):
    """A SPICE number with its scale letter, as a float."""
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a number")
    number, scale = match.groups()
    return float(number) * (1e6 if scale == "meg" else SCALE.get(scale, 1.0))


def net_of(name):
    """Net of one piece: Magic names the pieces of a resistive net NET__k."""
    return name.split("__")[0]


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def capacitors(lines):
    """Wiring capacitance in fF between each two nets, keyed by the sorted pair."""
    coupling = {}
    for line in lines:
        fields = line.split()
        if not fields[0].startswith("c"):
            continue
        if len(fields) < 4:
            raise MeasurementError(f"capacitor line '{line}' has no value")
        first, second = net_of(fields[1]), net_of(fields[2])
        farads = value(fields[3])
        if farads < 0:
            raise MeasurementError(f"capacitor line '{line}' is negative")
        if first != second:
            key = tuple(sorted((first, second)))
            coupling[key] = coupling.get(key, 0.0) + farads * 1e15
    if not coupling:
        raise MeasurementError("the netlist holds no wiring capacitor")
    return coupling


def junctions(lines):
    """Source and drain junction area on each net, from every MOSFET's ad and as.

    The kit's models take sizes in um, so ad and as are um2 as written.
    """
    area = {}
    for line in lines:
        fields = line.split()
        if not (fields[0].startswith(("x", "m")) and any("fet_" in field for field in fields)):
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        if "ad" not in sizes or "as" not in sizes:
            raise MeasurementError(f"{fields[0]} has no ad or as")
        drain, source = net_of(fields[1]), net_of(fields[3])
        area[drain] = area.get(drain, 0.0) + value(sizes["ad"])
        area[source] = area.get(source, 0.0) + value(sizes["as"])
    # to the extractor's own resolution, so that equal sums compare equal
    return {net: round(total, 6) for net, total in area.items()}


def pairs(nets):
    """p/n pairs by stem, for every net whose partner is also in the netlist."""
    found = {}
    for net in sorted(nets):
        if net.endswith("_p") and net[:-2] + "_n" in nets:
            found[net[:-2]] = (net, net[:-2] + "_n")
    if not found:
        raise MeasurementError("the netlist has no p/n pair of nets")
    return found


def pair_class(stem):
    return "transconductor" if stem in TRANSCONDUCTOR else PATHS.get(stem, stem)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def total(coupling, net):
    # to the extractor's own resolution, so that a mirror image's equal sums compare equal
    return round(sum(farads for key, farads in coupling.items() if net in key), 6)


def between(coupling, first, second):
    return coupling.get(tuple(sorted((first, second))), 0.0)


def differential_coupling(coupling, aggressor, victim):
    """Net coupling in fF of one pair's differential signal into another pair.

    (C(a_p, v_p) + C(a_n, v_n)) - (C(a_p, v_n) + C(a_n, v_p)), which is zero
    when the victim's two nets see the aggressor's two nets alike.
    """
    (ap, an), (vp, vn) = aggressor, victim
    return (between(coupling, ap, vp) + between(coupling, an, vn)
            - between(coupling, ap, vn) - between(coupling, an, vp))


def single_coupling(coupling, net, victim):
    """Net coupling in fF of one single net into a pair, C(s, v_p) - C(s, v_n)."""
    p, n = victim
    return between(coupling, net, p) - between(coupling, net, n)


def mirror_coupling(coupling, first, second):
    """Worst difference in fF between a pair's couplings and their mirror images.

    C(a_p, b_p) against C(a_n, b_n), and C(a_p, b_n) against C(a_n, b_p): both
    are zero when the n side is the p side's mirror image.
    """
    (ap, an), (bp, bn) = first, second
    return max(abs(between(coupling, ap, bp) - between(coupling, an, bn)),
               abs(between(coupling, ap, bn) - between(coupling, an, bp)))


def mismatch(first, second):
    """Difference and its percentage of the mean of two positive quantities."""
    difference = abs(first - second)
    mean = (first + second) / 2
    return difference, 100.0 * difference / mean if mean > 0 else 0.0


def device_nets(lines):
    """Nets on the terminals of every device, so that a net without capacitors shows."""
    nets = set()
    for line in lines:
        fields = line.split()
        if fields[0].startswith("x"):
            nets.update(net_of(field) for field in fields[1:] if "=" not in field
                        and not field.startswith("sky130_"))
    return nets


def balance(lines, neighbours=NEIGHBOURS):
    """Pair totals, junctions and couplings of one subcircuit's element lines."""
    coupling = capacitors(lines)
    area = junctions(lines)
    nets = {net for key in coupling for net in key} | device_nets(lines)
    found = pairs(nets)

    totals, worst_femtofarads, worst_percent = {}, (0.0, ""), (0.0, "")
    for stem, (p, n) in found.items():
        totals[stem] = (total(coupling, p), total(coupling, n))
        if min(totals[stem]) <= 0:
            raise MeasurementError(f"pair {stem} has a net without wiring capacitance")
        difference, percent = mismatch(*totals[stem])
        if difference > worst_femtofarads[0]:
            worst_femtofarads = (difference, stem)
        if percent > worst_percent[0]:
            worst_percent = (percent, stem)

    worst_junction = (0.0, "")
    for stem, (p, n) in found.items():
        sides = (area.get(p, 0.0), area.get(n, 0.0))
        if max(sides) > 0:
            percent = mismatch(*sides)[1]
            if percent > worst_junction[0]:
                worst_junction = (percent, stem)

    couplings, mirrors = {}, {}
    for first, second in combinations(sorted(found), 2):
        if pair_class(first) != pair_class(second):
            couplings[(first, second)] = differential_coupling(coupling, found[first], found[second])
        else:
            mirrors[(first, second)] = mirror_coupling(coupling, found[first], found[second])
    for net in neighbours:
        if total(coupling, net) <= 0:
            raise MeasurementError(f"neighbour {net} has no wiring capacitance")
        for stem in sorted(found):
            couplings[(net, stem)] = single_coupling(coupling, net, found[stem])
    worst_coupling = max(couplings.items(), key=lambda item: abs(item[1]),
                         default=((None, None), 0.0))
    return {"totals": totals, "couplings": couplings, "mirrors": mirrors,
            "worst_femtofarads": worst_femtofarads, "worst_percent": worst_percent,
            "worst_junction": worst_junction, "worst_coupling": worst_coupling}


def figures(result, aggressor="lo", victim="if"):
    """Printed figures: worst pair imbalance, worst coupling, and the LO into the IF.

    aggressor and victim are stem prefixes, so that lo_i and lo_q both count as LO.
    """
    leakage = [abs(value) for (first, second), value in result["couplings"].items()
               if {first.split("_")[0], second.split("_")[0]} == {aggressor, victim}]
    if not leakage:
        raise MeasurementError(f"no {aggressor} pair and {victim} pair to couple")
    return {
        "total_mismatch_ff":    result["worst_femtofarads"][0],
        "total_mismatch_pct":   result["worst_percent"][0],
        "junction_mismatch_pct": result["worst_junction"][0],
        "coupling_ff":          abs(result["worst_coupling"][1]),
        "lo_if_coupling_ff":    max(leakage),
    }


def leaf_figures(result):
    """Printed figures of a leaf, which has no LO, no transistors and pairs of one path.

    Every leaf holds at least one pair of one path, so none of its figures is a
    vacuous zero.
    """
    mirrors = [value for (first, second), value in result["mirrors"].items()
               if pair_class(first) != "transconductor"]
    if not mirrors:
        raise MeasurementError("no two pairs of one signal path to mirror")
    if not result["couplings"]:
        raise MeasurementError("no coupling into a pair to hold")
    return {
        "total_mismatch_ff":  result["worst_femtofarads"][0],
        "total_mismatch_pct": result["worst_percent"][0],
        "coupling_ff":        abs(result["worst_coupling"][1]),
        "path_mismatch_ff":   max(mirrors),
    }


def read_balance(path, cell):
    """balance of one subcircuit of a netlist file, with the cell's own single nets."""
    lines = subcircuit_lines("\n".join(read_lines(path, MeasurementError)), cell)
    return balance(lines, LEAVES.get(cell, NEIGHBOURS))
