# ------------------------------------------------------------------------------
# blocks.py: block simulations that feed the model
# ------------------------------------------------------------------------------
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mixmeas.errors import MeasurementError
from mixmeas.spectrum import tone
from mixmeas.wavefile import read_wave
from mixmeas.netlist import device_role, leaf_roles, subcircuit_lines

from .equations import BOLTZMANN
from .parameters import ModelError, parse_printed

ROOT    = Path(__file__).resolve().parents[1]
DECKS   = Path(__file__).resolve().parent / "decks"
TIMEOUT = 600                    # s, the longest block run is the transistor transient
MOS     = "msky130_fd_pr__nfet_01v8"
ERROR   = re.compile(r"^\s*(error|fatal)\b", re.I | re.M)
MARK    = re.compile(r"@[A-Z_]+@")


# ------------------------------------------------------------------------------
# Core devices by role, schematic or extracted
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    name:   str
    fields: tuple
    role:   str

    @property
    def channel(self):
        return {self.fields[1], self.fields[3]}

    @property
    def gate(self):
        return self.fields[2]


def core_devices(netlist_text):
    """Every kit device of mixer_core with its role."""
    try:
        lines = subcircuit_lines(netlist_text)
        devices = []
        for line in lines:
            fields = tuple(line.split())
            role = device_role(fields)
            if role:
                devices.append(Device(fields[0], fields, role))
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    return devices


def side(devices, role, net):
    """Devices of one role whose gate or channel is on net."""
    found = [device for device in devices if device.role == role and (device.gate == net or net in device.channel)]
    if not found:
        raise ModelError(f"no {role} device on {net} in mixer_core")
    return found


def probe(device, quantity, path="xdut.xcore"):
    return f"@m.{path}.{device.name}.{MOS}[{quantity}]"


def probe_sum(devices, quantity):
    return " + ".join(f"abs({probe(device, quantity)})" for device in devices)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def fill(name, values):
    """A deck of model/decks with its @MARKS@ replaced; every mark must be given."""
    text = (DECKS / name).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(MARK.findall(text)))
    if left:
        raise ModelError(f"{name}: no value for {', '.join(left)}")
    return text


def run(name, text, folder, expected):
    """Run one deck in its own folder and return the figures that it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name} ran over {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if done.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with status {done.returncode}")
    errors = ERROR.findall(log)
    if errors:
        first = next(line for line in log.splitlines() if ERROR.match(line))
        raise ModelError(f"{name}: {first.strip()}")
    figures = parse_printed(done.stdout)
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        raise ModelError(f"{name} printed no {', '.join(missing)}")
    return figures


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
class Blocks:
    """The short decks of one corner, each in a folder of its own."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        if not self.header.is_file() or not self.netlist.is_file():
            raise ModelError(f"header {header} or netlist {netlist} is missing")
        self.devices = core_devices(self.netlist.read_text())

    def values(self, **extra):
        return {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT, **extra}

    def core(self):
        """Held core: RF pair gm, gmb, gds and current on each side, IF level, lo_bias, RF transfer."""
        sides = {net[-1]: side(self.devices, "rf_pair", net) for net in ("rf_p", "rf_n")}
        tails = {net[-1]: side(self.devices, "tails", net) for net in ("src_p", "src_n")}
        saves = [probe(device, quantity) for group in (*sides.values(), *tails.values())
                 for device in group for quantity in ("gm", "gmbs", "gds", "id")]
        lines = []
        for key in ("p", "n"):
            lines.append(f"let rf_gm_{key}_ms = 1000 * ({probe_sum(sides[key], 'gm')})")
            lines.append(f"let rf_gmb_{key}_ms = 1000 * ({probe_sum(sides[key], 'gmbs')})")
            lines.append(f"let rf_gds_{key}_ms = 1000 * ({probe_sum(sides[key], 'gds')})")
            lines.append(f"echo \"rf_gmb_{key}_ms = $&rf_gmb_{key}_ms\"")
            lines.append(f"echo \"rf_gds_{key}_ms = $&rf_gds_{key}_ms\"")
            lines.append(f"let rf_id_{key}_ua = 1e6 * ({probe_sum(sides[key], 'id')})")
            lines.append(f"let tail_gm_{key}_ms = 1000 * ({probe_sum(tails[key], 'gm')})")
            lines.append(f"echo \"tail_gm_{key}_ms = $&tail_gm_{key}_ms\"")
        text = fill("core_op.sp", self.values(SAVES="\n".join(f"save {item}" for item in saves),
                                              SIDES="\n".join(lines)))
        return run("core_op.sp", text, self.folder / "core_op",
                   ["rf_gm_p_ms", "rf_gm_n_ms", "rf_gmb_p_ms", "rf_gmb_n_ms", "rf_gds_p_ms", "rf_gds_n_ms",
                    "rf_id_p_ua", "rf_id_n_ua", "tail_gm_p_ms",
                    "tail_gm_n_ms", "if_mv", "lo_bias_mv", "src_mv", "rfg_mv", "tail_bias_mv", "drain_mv", "rf_transfer"])

    def passives(self, if_volts):
        """RS as drawn, and one load resistor at the held IF level."""
        resistors = [device for device in self.devices if device.role == "degeneration"]
        lines = []
        for device in resistors:
            fields = list(device.fields)
            fields[1:4] = ["rs_top" if net == "src_p" else "0" for net in fields[1:3]] + ["0"]
            lines.append(" ".join(fields))
        text = fill("passives.sp", self.values(RS="\n".join(lines), IF_V=f"{if_volts:.6f}"))
        return run("passives.sp", text, self.folder / "passives", ["rs_ohm", "rl_ohm"])

    def follower(self, if_volts):
        """Differential follower gain at 2 MHz into the next stage, and the gm of each role's fingers."""
        roles = cell_roles(self.netlist.read_text(), "if_follower")
        gms = {role: [f"@m.xfolp.{element.name}.{MOS}[gm]" for element in roles[role]]
               for role in ("follower", "sink")}
        text = fill("follower.sp", self.values(
            IF_V=f"{if_volts:.6f}", SAVES=" ".join(gms["follower"] + gms["sink"]),
            FOLLOWER_GM=" + ".join(gms["follower"]), SINK_GM=" + ".join(gms["sink"])))
        return run("follower.sp", text, self.folder / "follower",
                   ["follower_transfer", "follower_gm_ms", "sink_gm_ms", "out_mv", "sink_bias_mv"])

    def switch(self, source_volts):
        """Small-signal channel resistance of the high-gain switch, on, at the RF pair's source level."""
        text = fill("switch.sp", self.values(SWITCH="\n".join(switch_lines(self.devices)),
                                             SRC_V=f"{source_volts:.6f}"))
        figures = run("switch.sp", text, self.folder / "switch", ["switch_ohm"])
        if not figures["switch_ohm"] > 0:
            raise ModelError(f"switch: a channel resistance of {figures['switch_ohm']} ohm")
        return figures["switch_ohm"]

    def commutation(self, core, transconductance, lo_harmonics, lo_frequency, name="commutation",
                    high_gain=False):
        """Switching efficiency of the quad, driven at the drains by a bench current.

        The drive is Gm of the model's equation, so gm and RS reach the gain
        only through that equation. The transconductor stays in place with
        its gates at bias, so the drain nodes keep their wiring and junctions.
        The drain_p pair and its mirror image on drain_n stand in for the quad.
        With high_gain the switch's gate is at the supply.
        """
        swap = {"drain_p": "drain_n", "if_p": "if_n", "if_n": "if_p"}
        pair = side(self.devices, "quad", "drain_p")
        quad = {device.name for device in self.devices if device.role == "quad"}
        body = [line for line in subcircuit_lines(self.netlist.read_text()) if line.split()[0] not in quad]
        for device in pair:
            body.append(" ".join(device.fields))
            mirror = [device.name + "_mirror"] + [swap.get(net, net) for net in device.fields[1:5]]
            body.append(" ".join(mirror + list(device.fields[5:])))
        subckt = "\n".join([".subckt model_core rf_p rf_n lo_p lo_n if_p if_n tail_bias hg vss drain_p drain_n",
                            *body, ".ends model_core"])

        sources = []
        for net, sign in (("lo_p", 0), ("lo_n", 180)):
            node = "lo_mid"
            for index, (harmonic, amplitude, phase) in enumerate(lo_harmonics):
                top = net if index == len(lo_harmonics) - 1 else f"{net}_{harmonic}"
                sources.append(f"V{net}_{harmonic} {top} {node} SIN(0 {amplitude / 2:.6e} "
                               f"{harmonic * lo_frequency:.6e} 0 0 {phase + sign:.4f})")
                node = top
        if not transconductance > 0:
            raise ModelError(f"commutation: a drive of Gm = {transconductance} S")
        folder = self.folder / name
        text = fill("commutation.sp", self.values(
            CORE=subckt, IF_V=f"{core['if_mv'] / 1000:.6f}", TAIL_V=f"{core['tail_bias_mv'] / 1000:.6f}",
            RFG_V=f"{core['rfg_mv'] / 1000:.6f}", LO_BIAS_V=f"{core['lo_bias_mv'] / 1000:.6f}",
            HALF_GM=f"{transconductance / 2:.6e}", LO_SOURCES="\n".join(sources),
            HG_V="{vdd}" if high_gain else "0"))
        run("commutation.sp", text, folder, ["commutation_done"])
        try:
            wave = read_wave(folder / "commutation.dat", ("out", "drive"))
            out = abs(tone(wave["out"], wave.step, 2e6))
            drive = abs(tone(wave["drive"], wave.step, 403e6))
        except MeasurementError as error:
            raise ModelError(f"commutation: {error}") from None
        if not drive > 0:
            raise ModelError("commutation: no drive current at the drains")
        return switching_efficiency(out, drive)

    def offset(self, if_volts, sink_volts, copies=40):
        """Mismatch draws of the load pair and of the follower pair with its sinks.

        Every copy is its own instance, so each takes its own draw.
        """
        lines, measures = [], []
        for copy in range(copies):
            lines += [f"Vlp{copy} ifp{copy} if_dc 0", f"Vln{copy} ifn{copy} if_dc 0",
                      f"Xload{copy} vdd ifp{copy} ifn{copy} 0 mixer_loads",
                      f"Xfp{copy} vdd if_dc outp{copy} sink_bias 0 if_follower",
                      f"Xfn{copy} vdd if_dc outn{copy} sink_bias 0 if_follower",
                      f"Xnext{copy} outp{copy} outn{copy} next_stage"]
            measures += [f"let load_{copy} = 2 * (i(vlp{copy}) - i(vln{copy})) / (i(vlp{copy}) + i(vln{copy}))",
                         f"let buffer_{copy}_mv = 1000 * (v(outp{copy}) - v(outn{copy}))",
                         f"echo \"load_{copy} = $&load_{copy}\"",
                         f"echo \"buffer_{copy}_mv = $&buffer_{copy}_mv\""]
        text = fill("offset.sp", self.values(IF_V=f"{if_volts:.6f}", SINK_V=f"{sink_volts:.6f}",
                                             COPIES="\n".join(lines), MEASURES="\n".join(measures)))
        names = [f"load_{copy}" for copy in range(copies)] + [f"buffer_{copy}_mv" for copy in range(copies)]
        figures = run("offset.sp", text, self.folder / "offset", names)
        loads = [figures[f"load_{copy}"] for copy in range(copies)]
        buffers = [figures[f"buffer_{copy}_mv"] / 1000 for copy in range(copies)]
        return loads, buffers

    def noise_factors(self, core, follower, vdd, temperature):
        """Input-referred density times gm over 4kT of each device kind at its bias."""
        if_volts = core["if_mv"] / 1000
        out_volts = follower["out_mv"] / 1000
        leaf = cell_roles(self.netlist.read_text(), "if_follower")
        kinds = {
            # kind: (device lines, {net: (role of the copy's terminal, volts)}, frequency)
            "rf": ([side(self.devices, "rf_pair", "rf_p")[0].fields],
                   {"drain_p": ("d", core["drain_mv"] / 1000), "rf_p": ("g", core["rfg_mv"] / 1000),
                    "src_p": ("s", core["src_mv"] / 1000), "vss": ("b", 0.0)}, 403e6),
            "tail": ([side(self.devices, "tails", "src_p")[0].fields],
                     {"src_p": ("d", core["src_mv"] / 1000), "tail_bias": ("g", core["tail_bias_mv"] / 1000),
                      "vss": ("s", 0.0)}, 403e6),
            "follower": ([element.fields for element in leaf["follower"]],
                         {"vdd": ("d", vdd), "in": ("g", if_volts), "out": ("s", out_volts)}, 2e6),
            "sink": ([element.fields for element in leaf["sink"]],
                     {"out": ("d", out_volts), "sink_bias": ("g", follower["sink_bias_mv"] / 1000),
                      "vss": ("s", 0.0)}, 2e6),
        }
        devices, saves, gms, noises = [], [], [], []
        for index, (kind, (lines, nets, frequency)) in enumerate(kinds.items()):
            node = {net: f"{role}_{kind}" if role != "b" else "0" for net, (role, _) in nets.items()}
            copies = []
            for finger, fields in enumerate(lines):
                if set(fields[1:5]) - set(nets):
                    raise ModelError(f"{kind} device {fields[0]} is on nets the noise deck does not bias")
                copies.append(f"xn{kind}" if len(lines) == 1 else f"xn{kind}_{finger}")
                devices.append(" ".join([copies[-1], *(node[net] for net in fields[1:5]), *fields[5:]]))
            for net, (role, volts) in nets.items():
                if role == "g":
                    devices.append(f"Vg_{kind} g_{kind} 0 dc {volts:.6f} ac 1")
                elif role == "d":
                    devices += [f"Vd_{kind} feed_{kind} 0 {volts:.6f}", f"Ld_{kind} feed_{kind} d_{kind} 1"]
                elif role == "s" and volts != 0.0:
                    devices.append(f"Vs_{kind} s_{kind} 0 {volts:.6f}")
                elif role == "s":
                    devices.append(f"Vs_{kind} s_{kind} 0 0")
            probes = [f"@m.{copy}.{MOS}[gm]" for copy in copies]
            saves += probes
            gms += [f"let gm_{kind} = {' + '.join(probes)}", f"echo \"gm_{kind} = $&gm_{kind}\""]
            noises += [f"noise v(d_{kind}) vg_{kind} lin 1 {frequency:.6e} {frequency:.6e}",
                       f"let input_{kind} = noise{index + 1}.inoise_spectrum",
                       f"echo \"input_{kind} = $&input_{kind}\""]
        text = fill("noise_factors.sp", self.values(DEVICES="\n".join(devices), SAVES=" ".join(saves),
                                                    GMS="\n".join(gms), NOISES="\n".join(noises)))
        names = [f"{prefix}_{kind}" for kind in kinds for prefix in ("gm", "input")]
        figures = run("noise_factors.sp", text, self.folder / "noise_factors", names)
        return {kind: figures[f"input_{kind}"] * figures[f"gm_{kind}"] / (4 * BOLTZMANN * temperature)
                for kind in kinds}

    def rf_band(self, frequencies):
        """RF coupling transfer at each frequency of the band, held core as load."""
        if len(frequencies) != 7:
            raise ModelError("the band deck runs 7 points")
        echoes = []
        for index in range(len(frequencies)):
            echoes += [f"let rf_band_{index} = transfer[{index}]", f"echo \"rf_band_{index} = $&rf_band_{index}\""]
        figures = run("rf_band.sp", fill("rf_band.sp", self.values(ECHOES="\n".join(echoes))),
                      self.folder / "rf_band", [f"rf_band_{index}" for index in range(len(frequencies))])
        return [figures[f"rf_band_{index}"] for index in range(len(frequencies))]

    def transconductor_dc(self, core, scale, name):
        """Differential drain current against gate voltage with RS at scale times its length."""
        def scaled(fields):
            return [re.sub(r"^l=([0-9.eE+-]+)$", lambda match: f"l={float(match[1]) * scale:.6g}", field)
                    for field in fields]

        body, copies = [], []
        for device in self.devices:
            if device.role in ("rf_pair", "tails"):
                body.append(" ".join(device.fields))
            elif device.role == "degeneration":
                body.append(" ".join(scaled(device.fields)))
                fields = scaled(device.fields)
                fields[1:4] = ["rs_top" if net == "src_p" else "0" for net in fields[1:3]] + ["0"]
                copies.append(" ".join(fields))
        subckt = "\n".join([".subckt transconductor rf_p rf_n drain_p drain_n tail_bias vss", *body,
                            ".ends transconductor"])
        folder = self.folder / name
        text = fill("pair_dc.sp", self.values(
            PAIR=subckt, RS="\n".join(copies), DRAIN_V=f"{core['drain_mv'] / 1000:.6f}",
            TAIL_V=f"{core['tail_bias_mv'] / 1000:.6f}", RFG_V=f"{core['rfg_mv'] / 1000:.6f}"))
        figures = run("pair_dc.sp", text, folder, ["rs_ohm"])
        table = read_columns(folder / "pair_dc.dat", ("gate", "current"))
        return figures["rs_ohm"], table["gate"], table["current"]

    def lo_path(self):
        """Gain and phase from the LO EMF to the quad gates at the first five odd harmonics."""
        names = [f"lo_{kind}_{harmonic}" for kind in ("transfer", "phase") for harmonic in (1, 3, 5, 7, 9)]
        return run("lo_path.sp", fill("lo_path.sp", self.values()), self.folder / "lo_path", names)


def switch_lines(devices):
    """Every hg_switch device, its channel between end_p and end_n, gate on gate and body on ground.

    The model puts the switch in parallel with the whole of RS, so a switch
    device whose channel reaches any net but the two sources is refused.
    """
    ends = {"src_p": "end_p", "src_n": "end_n", "hg": "gate", "vss": "0"}
    lines = []
    for device in devices:
        if device.role != "hg_switch":
            continue
        nets = device.fields[1:5]
        if not device.channel <= {"src_p", "src_n"} or nets[1] != "hg" or nets[3] != "vss":
            raise ModelError(f"hg_switch {device.name} is on {' '.join(nets)}, not across src_p and src_n")
        lines.append(" ".join([device.name, *(ends[net] for net in nets), *device.fields[5:]]))
    if not lines:
        raise ModelError("no hg_switch device in mixer_core")
    return lines


def switching_efficiency(if_current, drive_current):
    """IF current over (2/pi) times the drain current drive, 1 for instant switching."""
    if not drive_current > 0:
        raise ModelError("no drive current")
    return if_current / ((2 / math.pi) * drive_current)


def scale_degeneration(netlist_text, scale, cell="mixer_core"):
    """The netlist with the length of the core's degeneration resistor scaled, all else as it was."""
    names = {device.name for device in core_devices(netlist_text) if device.role == "degeneration"}
    lines, inside, scaled = [], False, 0
    for line in netlist_text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword in names:
            line, count = re.subn(r"(?i)(\sl=)([0-9.eE+-]+)", lambda match: f"{match[1]}{float(match[2]) * scale:.6g}",
                                  line)
            if count != 1:
                raise ModelError(f"{fields[0]}: no single l= on its line to scale")
            scaled += 1
        lines.append(line)
    if scaled != len(names) or not names:
        raise ModelError(f"scaled {scaled} of {len(names)} degeneration resistors")
    return "\n".join(lines) + "\n"


def cell_roles(netlist_text, cell):
    """Kit devices of a leaf by role, found by their nets, every finger kept."""
    try:
        return leaf_roles(netlist_text, cell)
    except MeasurementError as error:
        raise ModelError(str(error)) from None


def read_columns(path, names):
    """Named columns of a wrdata file written with vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise ModelError(f"{path}: too few lines")
    header = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ModelError(f"{path}: rows do not match the header")
    missing = [name for name in names if name not in header]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    return {name: data[:, header.index(name)] for name in names}
