#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py: parallel fingers of an extraction as one instance
# ------------------------------------------------------------------------------
import argparse
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
NETLISTS  = ROOT / "build" / "netlists"
OWN_COPY  = "extracted by the project"
SIZES     = ("ad", "pd", "as", "ps")


class MergeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def joined(lines):
    """Lines with their '+' continuations folded in."""
    result = []
    for line in lines:
        if line.startswith("+") and result:
            result[-1] = result[-1].rstrip("\n") + " " + line[1:].strip() + "\n"
        else:
            result.append(line)
    return result


def is_transistor(words):
    return len(words) >= 6 and words[0][0] in "Xx" and "fet" in words[5]


def transistor(line):
    """Name, nets, model and sizes of a kit MOSFET line, or None for any other line."""
    words = line.split()
    if not is_transistor(words):
        return None
    sizes = dict(word.split("=", 1) for word in words[6:])
    if "m" in sizes or "mult" in sizes:
        raise MergeError(f"already multiplied: {line.strip()}")
    return words[0], words[1:5], words[5], sizes


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------
def key(nets, model, sizes):
    """Fingers in parallel share gate, body, width, length and the pair of diffusion nets."""
    drain, gate, source, body = nets
    return model, sizes["w"], sizes["l"], gate, body, *sorted((drain, source))


def sides(nets, sizes):
    """Net, area and perimeter of a finger's drain and of its source."""
    drain, _, source, _ = nets
    return ((drain, float(sizes["ad"]), float(sizes["pd"])),
            (source, float(sizes["as"]), float(sizes["ps"])))


def diffusion(fingers, first, second):
    """Area and perimeter on each diffusion net, shared out evenly over the fingers."""
    area, perimeter = Counter(), Counter()
    for nets, sizes in fingers:
        for net, finger_area, finger_perimeter in sides(nets, sizes):
            area[net] += finger_area
            perimeter[net] += finger_perimeter

    # fingers with drain and source on one net give half of it to each side
    shares = len(fingers) * (2 if first == second else 1)
    return {"ad": area[first] / shares, "pd": perimeter[first] / shares,
            "as": area[second] / shares, "ps": perimeter[second] / shares}


def merged_line(name, group, fingers):
    model, width, length, gate, body, first, second = group
    sizes = diffusion(fingers, first, second)
    count = len(fingers)
    area = " ".join(f"{size}={sizes[size]:.6g}" for size in SIZES)
    return f"{name} {first} {gate} {second} {body} {model} {area} w={width} l={length} mult={count} m={count}\n"


def merge(lines):
    """A subcircuit's fingers grouped in parallel, each group one instance with m and mult.

    The kit scales a device's mismatch by 1/sqrt(l*w*mult), so one draw for a
    group with mult = N has the spread of N fingers' draws averaged. A device
    whose four terminals are one net carries no current and no charge and is
    left out, as LVS leaves it out.
    """
    result, groups = [], {}

    def close():
        for group, (name, fingers) in groups.items():
            result.append(merged_line(name, group, fingers))
        groups.clear()

    for line in joined(lines):
        device = transistor(line)
        if device:
            name, nets, model, sizes = device
            if len(set(nets)) > 1:
                groups.setdefault(key(nets, model, sizes), (name, []))[1].append((nets, sizes))
            continue
        if line.lower().startswith(".ends"):
            close()
        result.append(line)
    close()
    return result


# ------------------------------------------------------------------------------
# Self-check
# ------------------------------------------------------------------------------
def totals(lines):
    """Fingers, area and perimeter of every parallel group, and every other line."""
    fingers, others = Counter(), Counter()
    for line in joined(lines):
        device = line.split()
        if not is_transistor(device):
            others[line.strip()] += 1
            continue
        sizes = dict(word.split("=", 1) for word in device[6:])
        count = int(sizes.pop("m", 1))
        sizes.pop("mult", None)
        if len(set(device[1:5])) == 1:
            continue
        group = key(device[1:5], device[5], sizes)
        fingers[group] += count
        for net, area, perimeter in sides(device[1:5], sizes):
            fingers[(*group, net, "area")] += count * area
            fingers[(*group, net, "perimeter")] += count * perimeter
    return fingers, others


def same_circuit(original, merged):
    """Refuse a merge that lost a finger, any diffusion or any other line."""
    before, after = totals(original), totals(merged)
    for what, first, second in (("fingers", before[0], after[0]), ("lines", before[1], after[1])):
        differing = {item for item in first.keys() | second.keys()
                     if abs(first[item] - second[item]) > 1e-3 * max(1, abs(first[item]))}
        if differing:
            raise MergeError(f"{what} differ after merging: {sorted(map(str, differing))[:3]}")


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
def extract(cell):
    """Magic's netlist of a drawn block, from its own analog configuration."""
    command = ["signoff", "extract", f"signoff/{cell}.toml", cell]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MergeError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")


def merge_cell(cell):
    source = EXTRACTED / f"{cell}.spice"
    lines = source.read_text().splitlines(keepends=True)
    if OWN_COPY in "".join(lines[:2]):
        raise MergeError(f"{source} is a copy of the project's own netlist, not Magic's")
    merged = merge(lines)
    same_circuit(lines, merged)

    for variant, text in (("magic", lines), ("merged", merged)):
        target = NETLISTS / variant / f"{cell}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("".join(text))
    return [sum(is_transistor(line.split()) for line in text) for text in (joined(lines), merged)]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of extracted blocks")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extract", action="store_true", help="run signoff extract on each block first")
    options = parser.parse_args(arguments)
    try:
        for cell in options.cells:
            if options.extract:
                extract(cell)
            count, kept = merge_cell(cell)
            print(f"{cell}: {count} transistors as {kept} instances")
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
