import multiprocessing
import os
import tempfile
from concurrent.futures import ProcessPoolExecutor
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


def read_row(path):
    path = Path(path)
    _, tree = template.load(path)
    try:
        return _row(tree)
    except PairedrailError as error:
        raise PairedrailError(f"{path}: {error}") from error


def _row(tree):
    kit = template.get(tree, "kit")
    if kit != KIT:
        raise PairedrailError(f"the template is for kit '{kit}'; the cells are drawn for {KIT}")
    for name in ("VLL", "PHIB", "PHI", "VLH"):
        if template.get(tree, "tracks", name, "layer") != "Metal2":
            raise PairedrailError(f"track {name} is not on Metal2")

    def interval(*keys):
        return tuple(lef.nm(value) for value in template.span(tree, *keys))

    tracks = {name: interval("tracks", name, "y") for name in ("VLL", "PHIB", "PHI", "VLH")}
    row = Row(
        site=str(template.get(tree, "site", "name")),
        site_width=lef.nm(template.length(tree, "site", "width")),
        height=lef.nm(template.length(tree, "site", "height")),
        rails={name: interval("rails", name, "y") for name in ("VDD", "VSS")},
        tracks=dict(sorted(tracks.items(), key=lambda item: item[1])),
        pin_band=interval("pin_band", "y"),
    )
    if row.site_width <= 0 or row.rail_centre("VSS") != 0 or row.rail_centre("VDD") != row.height:
        raise PairedrailError("the rails must be centred on the row's edges at 0 and the site height")
    return row


def _save_gds(component, path):
    import klayout.db as kdb

    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    component.write_gds(path, with_metadata=False, save_options=options)


def _draw(name, master, row, schematic, folder):
    """Draw one master into folder/MASTER.gds; a worker of build."""
    gds = Path(folder) / f"{master}.gds"
    component = cells.function(name).draw(master, row, schematic)
    _save_gds(component, gds)
    return gds


def build(names, row, gds_dir, lef_dir, schematics=None, workers=None):
    """Draw every master that names asks for, each in a worker of its own, then write its GDS and LEF once all
    are drawn; returns the files written.

    schematics is a folder holding MASTER.spice for each master, in place of the cells' own.
    """
    chosen = cells.resolve(names)
    with tempfile.TemporaryDirectory() as folder:
        jobs = [
            (function.name, master, row, Path(schematics) / f"{master}.spice" if schematics else None, folder)
            for function, master in chosen
        ]
        workers = workers or min(len(jobs), os.cpu_count() or 1)
        if workers == 1:
            drawn = [_draw(*job) for job in jobs]
        else:
            with ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("spawn")) as pool:
                drawn = list(pool.map(_draw, *zip(*jobs)))
        texts = [lef.abstract(gds, master, function.pins, row.site) for gds, (function, master) in zip(drawn, chosen)]
        gds_dir, lef_dir = Path(gds_dir), Path(lef_dir)
        gds_dir.mkdir(parents=True, exist_ok=True)
        lef_dir.mkdir(parents=True, exist_ok=True)
        written = []
        for gds, text, (function, master) in zip(drawn, texts, chosen):
            target = gds_dir / f"{master}.gds"
            files.replace(target, lambda temporary, data=gds.read_bytes(): temporary.write_bytes(data))
            abstract = lef_dir / f"{master}.lef"
            files.replace(abstract, text)
            written += [target, abstract]
    return written


def run(args):
    cells.resolve(args.cells)
    row = read_row(args.template)
    for path in build(args.cells, row, args.gds_dir, args.lef_dir):
        print(path)
