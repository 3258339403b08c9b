# ------------------------------------------------------------------------------
# common.py: tree copies and PNG output of the plots
# ------------------------------------------------------------------------------
import re
import shutil
import tomllib
from pathlib import Path

from sweeps.runs import ROOT, config_cells

COPIED   = ("cells", "benches", "mixmeas", "signoff")
CONFIG   = "signoff/mixer.toml"
DPI      = 90
PNG_SIZE = 100_000          # bytes


# ------------------------------------------------------------------------------
# Copies of the tree
# ------------------------------------------------------------------------------
def drawn_files(config=CONFIG, root=ROOT):
    """The layout and netlist files of every drawn block of a configuration, as its library names them."""
    settings = tomllib.loads((root / config).read_text())
    library = settings.get("library", {})
    _, drawn = config_cells(config, root)
    if not library.get("layout") or not library.get("extracted") or not drawn:
        raise SystemExit(f"{config} names no layout or no extracted netlist in its library")
    netlist = library["extracted"]
    for name, value in settings.get("vars", {}).items():
        netlist = netlist.replace(f"${name}", value)
    return [Path(pattern.format(cell=cell)) for pattern in (library["layout"], netlist) for cell in drawn]


def copy_tree(folder):
    """A fresh copy of what signoff sim reads, every drawn block's layout and netlist included."""
    drawn = drawn_files()
    missing = [str(path) for path in drawn if not (ROOT / path).is_file()]
    if missing:
        raise SystemExit(f"{', '.join(missing)} missing: run make netlists first")
    if folder.exists():
        shutil.rmtree(folder)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    for path in drawn:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, folder / path)
    return folder


def replace_once(path, pattern, value):
    """Put value in the one group that pattern matches in a file."""
    text = path.read_text()
    hits = list(re.finditer(pattern, text, re.M))
    if len(hits) != 1:
        raise SystemExit(f"{path}: {len(hits)} matches of {pattern!r}, expected exactly one")
    hit = hits[0]
    path.write_text(text[:hit.start(1)] + value + text[hit.end(1):])


def netlist_words(said, config=CONFIG):
    """signoff's word for mixer_core's netlist, widened when every block is drawn."""
    if said != "extracted core":
        return said
    cells, drawn = config_cells(config)
    return "every block extracted" if set(cells) == set(drawn) else "extracted core"


def netlist_label(outcomes, config=CONFIG):
    """What signoff said it simulated for mixer_core, alike in every run."""
    said = {outcome.netlist for outcome in outcomes} - {None}
    if said == {"extracted core"}:
        return netlist_words("extracted core", config)
    if said == {"schematic"}:
        return "schematic"
    return "netlists that signoff did not name, or named unlike"


# ------------------------------------------------------------------------------
# PNG files
# ------------------------------------------------------------------------------
def save_png(figure, path, description):
    """Write a small PNG that names its generator, and refuse an oversized one."""
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Description": description}, pil_kwargs={"optimize": True})
    size = path.stat().st_size
    if size > PNG_SIZE:
        raise SystemExit(f"{path} is {size} bytes, over {PNG_SIZE}")
    return path
