import argparse
import importlib
import sys

from .errors import PairedrailError


def _parser():
    parser = argparse.ArgumentParser(prog="pairedrail", description="Boost Logic cells for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    # template
    template = commands.add_parser("template", help="write template.yaml from the kit's LEF")
    template.add_argument("--out", default="template.yaml")
    template.add_argument("--kit", default="ihp-sg13g2")
    template.set_defaults(module="template")

    # vth
    vth = commands.add_parser("vth", help="threshold voltages and the Logic supplies of a corner")
    vth.add_argument("--corner", action="append", required=True)
    vth.add_argument("--template", default="template.yaml")
    vth.add_argument("--kit", default="ihp-sg13g2")
    vth.set_defaults(module="vth")

    # layout
    layout = commands.add_parser("layout", help="draw both masters of each function and write GDS and LEF")
    layout.add_argument("cells", nargs="+", metavar="CELL")
    layout.add_argument("--gds-dir", default="build/gds")
    layout.add_argument("--lef-dir", default="lef")
    layout.add_argument("--template", default="template.yaml")
    layout.set_defaults(module="layout")

    # benches
    benches = commands.add_parser("benches", help="write the generated bench decks")
    benches.add_argument("--out-dir", default="benches")
    benches.add_argument("--cells", nargs="+", metavar="FUNCTION", help="functions built, whose masters the bias bench takes")
    benches.set_defaults(module="benches")

    # not built yet
    for name, text in (
        ("char", "characterise Liberty on extracted netlists"),
        ("shmoo", "skew shmoo of a cell in the ring"),
        ("energy", "energy per cycle against a kit chain"),
    ):
        sub = commands.add_parser(name, help=f"{text} (not built yet)")
        sub.set_defaults(module=None)
    return parser


def main(argv=None):
    parser = _parser()
    args, unknown = parser.parse_known_args(argv)
    if unknown and args.module is not None:
        parser.error(f"unrecognized arguments: {' '.join(unknown)}")
    try:
        if args.module is None:
            raise PairedrailError(f"'{args.command}' is not built yet; signoff/pending lists it")
        module = importlib.import_module(f"pairedrail.{args.module}")
        return module.run(args) or 0
    except PairedrailError as error:
        print(f"pairedrail {args.command}: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
