import argparse
import importlib.util
import sys
from pathlib import Path

from pairedrail import bias, kit, spice, vth
from pairedrail.errors import PairedrailError

ROOT = Path(__file__).resolve().parent.parent.parent
RUNS = ROOT / "build" / "review" / "bias_ff"
# ff is no corner of the project, so it lives here and not in the kit's table or template.yaml.
FF = kit.Corner("ff", "ff", 1.32, 25.0, "mos_ff")  # VDD 10 percent above nominal
TEMPS = (25.0, 125.0)


def fail(message):
    print(f"bias_ff: {message}", file=sys.stderr)
    sys.exit(2)


def load_variants():
    spec = importlib.util.spec_from_file_location("variants", ROOT / "benches" / "sizing" / "variants.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematics(variants, name):
    """The master schematics of a sizing variant, or of cells/ for final."""
    if name not in variants.names():
        fail(f"no variant '{name}' (variants: {', '.join(variants.names())})")
    if name == "final":
        paths = sorted(ROOT.glob("cells/*/bl_*_[ab].spice"))
    else:
        paths = sorted((variants.VARIANTS / name).glob("bl_*_[ab].spice"))
    if not paths:
        fail(f"variant '{name}' has no master schematic")
    return paths


# DECK

def compose(chosen, includes, temp, vlh, vll, corner=FF, library=None):
    """The bias deck for chosen at the corner's MOS models and VDD, at temp, on the given Logic supplies."""
    title, body = bias.deck(chosen).split("\n", 1)
    lines = [
        title,
        f"* Written by `benches/review/bias_ff.py` at {corner.name}, {corner.vdd:g} V, {temp:g} C,"
        f" vlh {vlh:g} V, vll {vll:g} V.",
        f".lib {library or kit.mos_lib()} {corner.mos_lib}",
        f".temp {temp:g}",
        f".param vdd={corner.vdd:g} vlh={vlh:g} vll={vll:g}",
        *(f".include {path}" for path in includes),
        body,
    ]
    return "\n".join(lines)


def measure(chosen, includes, temp, vlh, vll, folder, corner=FF, library=None):
    """The bias bench's figures for chosen at one temperature."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bias.sp"
    deck.write_text(compose(chosen, includes, temp, vlh, vll, corner, library))
    output = spice.run(deck, folder)
    return bias.figures(output, chosen, str(folder / spice.LOG))


# COMMAND

def main():
    parser = argparse.ArgumentParser(
        description="The bias bench of pairedrail/bias.py at the kit's ff MOS corner, 1.32 V, 25 C and 125 C.")
    parser.add_argument("names", nargs="+", metavar="NAME",
                        help="a folder under benches/sizing/variants, or final for cells/")
    parser.add_argument("--vlh", type=float, metavar="V",
                        help="with --vll, Logic supplies in place of the measured ones")
    parser.add_argument("--vll", type=float, metavar="V")
    args = parser.parse_args()
    if (args.vlh is None) != (args.vll is None):
        fail("give both --vlh and --vll, or neither")
    if args.vlh is not None and not 0 < args.vll < args.vlh < FF.vdd:
        fail(f"--vll {args.vll:g} and --vlh {args.vlh:g} must satisfy 0 < vll < vlh < {FF.vdd:g} V")

    variants = load_variants()
    chosen = {}
    for name in dict.fromkeys(args.names):
        paths = schematics(variants, name)
        chosen[name] = (paths, [variants.read_master(path) for path in paths])

    # Logic supplies of ff at 25 C, as pairedrail vth sets those of tt and ss, used at both temperatures
    if args.vlh is None:
        try:
            result, extrapolated_at, currents = vth.measure_corner(FF, RUNS / "vth")
        except PairedrailError as error:
            fail(str(error))
        vth.report(FF, result, extrapolated_at, currents)
        vlh, vll = result["vlh"], result["vll"]
    else:
        vlh, vll = args.vlh, args.vll

    failed = False
    for name, (paths, masters) in chosen.items():
        for temp in TEMPS:
            print(f"{name}, ff, {FF.vdd:g} V, vlh {vlh:g} V, vll {vll:g} V, {temp:g} C")
            try:
                figures = measure(masters, paths, temp, vlh, vll, RUNS / name / f"{temp:g}c")
            except PairedrailError as error:
                print(f"bias_ff: {error}", file=sys.stderr)
                failed = True
                continue
            for figure, value in figures.items():
                print(f"  {figure} = {value:.6g}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
