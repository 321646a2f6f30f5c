from dataclasses import dataclass
from pathlib import Path

from . import cells, files, lef, template
from .errors import PairedrailError
from .kit import KIT


@dataclass(frozen=True)
class Row:
    """The row of template.yaml in nm: site, rails, tracks and pin band."""

    site: str
    site_width: int
    height: int
    rails: dict  # name: (y0, y1)
    tracks: dict  # name: (y0, y1), bottom to top
    pin_band: tuple

    def rail_centre(self, name):
        return sum(self.rails[name]) // 2


def _nm(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PairedrailError(f"{where} is not a number: {value!r}")
    return round(value * 1000)


def _interval(tree, where):
    if not isinstance(tree, list) or len(tree) != 2:
        raise PairedrailError(f"{where} is not a [low, high] pair")
    low, high = (_nm(v, where) for v in tree)
    if low >= high:
        raise PairedrailError(f"{where} is empty: {tree}")
    return low, high


def _get(tree, path, *keys):
    node = tree
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise PairedrailError(f"{path} has no {'.'.join(keys)}")
        node = node[key]
    return node


def read_row(path):
    path = Path(path)
    _, tree = template.load(path)
    kit = _get(tree, path, "kit")
    if kit != KIT:
        raise PairedrailError(f"{path} is for kit '{kit}'; the cells are drawn for {KIT}")
    rails = {}
    for name in ("VDD", "VSS"):
        rails[name] = _interval(_get(tree, path, "rails", name, "y"), f"{path}: rails.{name}.y")
    tracks = {}
    for name in ("VLL", "PHIB", "PHI", "VLH"):
        if _get(tree, path, "tracks", name, "layer") != "Metal2":
            raise PairedrailError(f"{path}: track {name} is not on Metal2")
        tracks[name] = _interval(_get(tree, path, "tracks", name, "y"), f"{path}: tracks.{name}.y")
    row = Row(
        site=str(_get(tree, path, "site", "name")),
        site_width=_nm(_get(tree, path, "site", "width"), f"{path}: site.width"),
        height=_nm(_get(tree, path, "site", "height"), f"{path}: site.height"),
        rails=rails,
        tracks=dict(sorted(tracks.items(), key=lambda item: item[1])),
        pin_band=_interval(_get(tree, path, "pin_band", "y"), f"{path}: pin_band.y"),
    )
    if row.site_width <= 0 or row.rail_centre("VSS") != 0 or row.rail_centre("VDD") != row.height:
        raise PairedrailError(f"{path}: the rails must be centred on the row's edges at 0 and the site height")
    return row


def _save_gds(component, path):
    import klayout.db as kdb

    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    component.write_gds(path, with_metadata=False, save_options=options)


def build(names, row, gds_dir, lef_dir, schematics=None):
    """Draw every master that names asks for, then write its GDS and LEF; returns the files written.

    schematics is a folder holding MASTER.spice for each master, in place of the cells' own.
    """
    chosen = cells.resolve(names)
    drawn = []
    for module, master in chosen:
        schematic = Path(schematics) / f"{master}.spice" if schematics else None
        drawn.append((module, master, module.draw(master, row, schematic)))
    gds_dir, lef_dir = Path(gds_dir), Path(lef_dir)
    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for module, master, component in drawn:
        gds = gds_dir / f"{master}.gds"
        files.replace(gds, lambda temporary: _save_gds(component, temporary))
        text = lef.abstract(gds, master, module.PINS, row.site)
        abstract = lef_dir / f"{master}.lef"
        files.replace(abstract, text)
        written += [gds, abstract]
    return written


def run(args):
    cells.resolve(args.cells)
    row = read_row(args.template)
    for path in build(args.cells, row, args.gds_dir, args.lef_dir):
        print(path)
