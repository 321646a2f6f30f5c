import argparse
import sys
import time
from pathlib import Path

from pairedrail import boost, cells, layout, route, schematic
from pairedrail.errors import PairedrailError

ROOT = Path(__file__).resolve().parent.parent.parent
MODULES = {"boost": boost, "route": route}


def setting(text):
    """MODULE.NAME=VALUE, a module constant of the generator or the router to change for one try."""
    try:
        key, value = text.split("=", 1)
        module, name = key.split(".", 1)
        target = MODULES[module]
        old = getattr(target, name)
    except (ValueError, KeyError, AttributeError):
        raise argparse.ArgumentTypeError(f"{text}: give MODULE.NAME=VALUE with MODULE boost or route and a constant of it")
    return target, name, type(old)(float(value)) if isinstance(old, (int, float)) else value


def main():
    parser = argparse.ArgumentParser(description="Place and route one boost master without writing anything, and print its wiring.")
    parser.add_argument("master", help="a boost master, such as bl_mux2_a")
    parser.add_argument("--schematic", help="another schematic of the master (a sizing variant)")
    parser.add_argument("--rounds", type=int, default=500, help="rounds of negotiation before the router gives up")
    parser.add_argument("--set", type=setting, action="append", default=[], metavar="MODULE.NAME=VALUE")
    args = parser.parse_args()
    for target, name, value in args.set:
        setattr(target, name, value)
    function = cells.function(args.master.rsplit("_", 1)[0])
    row = layout.read_row(ROOT / "template.yaml")
    stage = schematic.read(function, args.master, args.schematic)
    strips, width = boost.place(stage, row)
    cell = boost.Cell(function, stage, row, strips, width)
    route_all = route.Router.route_all
    route.Router.route_all = lambda router, nets, rounds=None: route_all(router, nets, args.rounds)
    start = time.time()
    try:
        cell.route()
        verdict = f"routed in {cell.router.rounds} rounds"
    except PairedrailError as error:
        verdict = f"not routed: {error}"
    lengths = {}
    for net, found in cell.router.routes.items():
        for layer, _, _ in found["nodes"]:
            lengths[net, layer] = lengths.get((net, layer), 0) + boost.PITCH / 1000
    print(f"{args.master}: {width / 1000:g} um wide, {verdict}, {time.time() - start:.0f} s")
    for net in function.outputs:
        print(f"  {net}: Metal1 {lengths.get((net, route.METAL), 0):.1f} um, poly {lengths.get((net, route.POLY), 0):.1f} um")
    return 0 if verdict.startswith("routed") else 1


if __name__ == "__main__":
    sys.exit(main())
