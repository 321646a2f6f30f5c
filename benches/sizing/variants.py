import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from pairedrail import bias, chain, energy, files, spice
from pairedrail.errors import PairedrailError

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = ROOT / "signoff" / "pairedrail.toml"
SIZING = Path(__file__).resolve().parent
VARIANTS = SIZING / "variants"
SCRATCH = ROOT / "build" / "sizing" / "variants"
SCHEMATIC = 'schematic = "cells/*/{cell}.spice"'
WIRE = re.compile(r"^\.param wire = \S+$", re.M)
SWEEP = re.compile(r"^  let f = \S+ \+ run\*\S+$", re.M)
COUNT = re.compile(r"^dowhile run < (\d+)$", re.M)
MASTER = re.compile(r"\b(bl_[a-z0-9]+_[ab])\s*$")
SUPPLIES = ("PHI", "PHIB", "VLH", "VLL", "VDD", "VSS")
BOOST = {"a": "PHI", "b": "PHIB"}
SIZING_DECKS = {"flip_mux2": SIZING / "flip_mux2.sp"}
GENERATED = ("energy_mux2", *(f"skew_{name}" for name in chain.FUNCTIONS))
ENERGY_SOURCES = (
    energy.Source("phi", "VPHI", "phi", "clock"),
    energy.Source("phib", "VPHIB", "phib", "clock"),
    energy.Source("vlh", "VVLH", "vlh", "dc"),
    energy.Source("vll", "VVLL", "vll", "dc"),
    energy.Source("vdd", "VVDD", "vdd", "dc"),
)
MINUTES = 180
FIGURE = re.compile(r"^[a-z][a-z0-9_]* = \S+$", re.M)
AT = re.compile(r"^[a-z][a-z0-9_]*=[-+0-9.eE]+$")


def fail(message):
    print(f"variants: {message}", file=sys.stderr)
    sys.exit(2)


def names():
    return sorted(path.name for path in VARIANTS.iterdir() if path.is_dir()) + ["final"]


def project_benches(text):
    config = tomllib.loads(text)
    return {bench["name"]: ROOT / bench["deck"] for bench in config.get("bench", []) if "deck" in bench}


def masters_of(deck):
    """The boost masters that a deck instantiates."""
    found = set()
    for line in deck.splitlines():
        if line[:1] in "Xx":
            match = MASTER.search(line)
            if match:
                found.add(match.group(1))
    return found


def read_master(path):
    """The bias bench's view of a master from the .subckt line of its schematic."""
    name = path.stem
    lines = [line.split() for line in path.read_text().splitlines() if line.lower().startswith(".subckt")]
    if len(lines) != 1 or len(lines[0]) < 2 or lines[0][1] != name:
        fail(f"{path.relative_to(ROOT)} has no single .subckt line for {name}")
    ports = lines[0][2:]
    if tuple(port.upper() for port in ports[-len(SUPPLIES):]) != SUPPLIES or len(ports) < len(SUPPLIES) + 4:
        fail(f"{path.relative_to(ROOT)} does not end its ports in two outputs and {' '.join(SUPPLIES)}")
    signals = ports[:-len(SUPPLIES)]
    try:
        return bias.check(bias.Master(name, tuple(signals[:-2]), tuple(signals[-2:]), BOOST[name[-1]]))
    except PairedrailError as error:
        fail(str(error))


# DECKS

def energy_deck(wire_ff):
    """The bl_mux2 chain at 250 MHz with the energy of every source over the kit chain's window.

    The ninth stage loads the eighth and has sources of its own, so that, as in the kit chain, only
    the eight judged stages are counted.
    """
    function = chain.FUNCTIONS["mux2"]
    stages = chain.plan(function)
    lines = chain.header(function, stages, "bl_mux2 chain of 8 stages at 250 MHz, energy of every source")
    load = f"X{chain.STAGES + 1} "
    for line in chain.circuit(function, stages, "250e6"):
        if line.startswith(".param wire"):
            line = f".param wire = {wire_ff:g}f"
        if line.startswith(load):
            words = line.split()
            words[-7:-2] = ["phi_load", "phib_load", "vlh_load", "vll_load", "vdd_load"]
            lines += [
                "* the load stage has sources of its own, outside the energy",
                "VVDD_LOAD vdd_load 0 {vdd}",
                "VVLH_LOAD vlh_load 0 {vlh}",
                "VVLL_LOAD vll_load 0 {vll}",
                "VPHI_LOAD phi_load 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)",
                "VPHIB_LOAD phib_load 0 sin({vdd/2} {vdd/2} {freq} 0 0 90)",
            ]
            line = " ".join(words)
        lines.append(line)

    period = 1 / energy.KIT_FREQ
    start, stop = energy.kit_window(chain.FILL, chain.CYCLES)
    lines += [
        "",
        ".control",
        f"tran {period / chain.POINTS:g} {(chain.CYCLES + chain.STAGES / 2 + 0.5) * period:g} 0 {period / 200:g}",
    ]
    lines += energy.control(ENERGY_SOURCES, start * period, stop * period)
    lines += [
        "let vll_volts = v(vll)[0]",
        'echo "vll_volts = $&vll_volts"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def energy_figures(output, where="the energy run"):
    """Per stage and cycle, through the one accounting of pairedrail/energy.py."""
    energies = energy.read(output, [source.label for source in ENERGY_SOURCES], where)
    vll = spice.measure(output, "vll_volts", where)
    start, stop = energy.kit_window(chain.FILL, chain.CYCLES)
    kinds = {source.label: source.kind for source in ENERGY_SOURCES}
    figures = energy.account(energies, kinds, stages=chain.STAGES, cycles=round(stop - start),
                             freq=energy.KIT_FREQ, vll=vll)
    return {
        "energy_fj": figures.credited_fj,
        "energy_no_credit_fj": figures.no_credit_fj,
        "vll_sink_ua": figures.sink_ua,
    }


def edited(deck, path, wire_ff, start_mhz, step_mhz, steps=None):
    text = deck.read_text()
    if wire_ff is not None:
        if len(WIRE.findall(text)) != 1:
            fail(f"{deck.relative_to(ROOT)} has no single line '.param wire = ...', so --wire cannot set it")
        text = WIRE.sub(f".param wire = {wire_ff:g}f", text)
    if start_mhz is not None or step_mhz is not None:
        found = SWEEP.findall(text)
        if len(found) != 1:
            fail(f"{deck.relative_to(ROOT)} has no single frequency sweep line, so --start and --step cannot set it")
        start = (start_mhz if start_mhz is not None else chain.START_MHZ) * 1e6
        step = (step_mhz if step_mhz is not None else chain.STEP_MHZ) * 1e6
        text = SWEEP.sub(f"  let f = {start:g} + run*{step:g}", text)
    if steps is not None:
        counts = COUNT.findall(text)
        if len(counts) != 1:
            fail(f"{deck.relative_to(ROOT)} has no single line 'dowhile run < N', so --steps cannot set it")
        # The test that tells a ceiling from a failing step counts the same steps, so it moves too.
        ceiling = re.compile(rf"^( *)if run < {counts[0]}$", re.M)
        if len(ceiling.findall(text)) != 1:
            fail(f"{deck.relative_to(ROOT)} has no single line 'if run < {counts[0]}', so --steps cannot set it")
        text = COUNT.sub(f"dowhile run < {steps}", text)
        text = ceiling.sub(lambda match: f"{match.group(1)}if run < {steps}", text)
    files.replace(path, text)
    return text


# CONFIGURATION

def configuration(name, bench, corner, wire_ff=None, start_mhz=None, step_mhz=None, steps=None):
    """The project's configuration under a name of its own, with the variant's schematics and the bench's deck."""
    if name not in names():
        fail(f"no variant '{name}' (variants: {', '.join(names())})")
    if not CONFIG.is_file():
        fail(f"missing {CONFIG.relative_to(ROOT)}")
    text = CONFIG.read_text()
    if text.count(SCHEMATIC) != 1:
        fail(f"{CONFIG.relative_to(ROOT)} has no single line {SCHEMATIC}")
    try:
        benches = project_benches(text)
    except tomllib.TOMLDecodeError as error:
        fail(f"{CONFIG.relative_to(ROOT)} does not read as TOML: {error}")
    known = sorted({*benches, *SIZING_DECKS, *GENERATED})
    if bench not in known:
        fail(f"no bench '{bench}' (benches: {', '.join(known)})")

    folder = ROOT / "cells" if name == "final" else VARIANTS / name
    # one tag per run, since signoff refuses a second run in a folder that is in use
    tag = f"{name}.{bench}.{corner}" + ("" if wire_ff is None else f".{wire_ff:g}f")
    tag += "" if start_mhz is None else f".from{start_mhz:g}"
    tag += "" if step_mhz is None else f".by{step_mhz:g}"
    tag += "" if steps is None else f".steps{steps}"
    path = SCRATCH / f"{tag}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)

    # the deck to run
    if bench in GENERATED:
        if start_mhz is not None or step_mhz is not None or steps is not None:
            fail(f"bench '{bench}' runs at 250 MHz only, so it takes no --start, --step or --steps")
        try:
            if bench.startswith("skew_"):
                deck = chain.skew_deck(bench.removeprefix("skew_"))
                deck = deck if wire_ff is None else WIRE.sub(f".param wire = {wire_ff:g}f", deck)
            else:
                deck = energy_deck(chain.WIRE_FF if wire_ff is None else wire_ff)
        except PairedrailError as error:
            fail(str(error))
        files.replace(path, deck)
    elif bench == "bias" and name != "final":
        if wire_ff is not None or start_mhz is not None or step_mhz is not None or steps is not None:
            fail("the bias bench takes no --wire, --start, --step or --steps")
        # The variant's own masters only, so that variants of one function keep working.
        chosen = [read_master(path) for path in sorted(folder.glob("bl_*_[ab].spice"))]
        try:
            deck = bias.deck(chosen)
        except PairedrailError as error:
            fail(f"variant '{name}': {error}")
        files.replace(path, deck)
    else:
        source = SIZING_DECKS.get(bench) or benches[bench]
        if not source.is_file():
            fail(f"bench '{bench}' has no deck {source.relative_to(ROOT)}")
        deck = edited(source, path, wire_ff, start_mhz, step_mhz, steps)

    if name != "final":
        missing = sorted(master for master in masters_of(deck) if not (folder / f"{master}.spice").is_file())
        if missing:
            fail(f"variant '{name}' has no {', '.join(m + '.spice' for m in missing)}, which bench '{bench}' needs")
        text = text.replace(SCHEMATIC, f'schematic = "{folder.relative_to(ROOT)}/{{cell}}.spice"')

    # point the bench at the deck, or add it
    entry = f'\n[[bench]]\nname = "{bench}"\ndeck = "{path.relative_to(ROOT)}"\nminutes = {MINUTES}\n'
    block = re.compile(r'\n\[\[bench\]\]\nname = "' + re.escape(bench) + r'"\ndeck = "[^"]*"\n')
    if bench in benches:
        if len(block.findall(text)) != 1:
            fail(f"{CONFIG.relative_to(ROOT)} has no single [[bench]] block for '{bench}' of name and deck lines")
        text = block.sub(lambda _: entry, text)
    else:
        text += entry
    text = f'name = "sizing-{tag}"\n' + text
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        fail(f"the configuration for '{tag}' does not read as TOML: {error}")
    return tag, text


def simulate(name, bench, corner, wire_ff=None, start_mhz=None, step_mhz=None, steps=None, at=(), extracted=False):
    """signoff sim of one bench on a variant: its exit code, the run's log and that log's path."""
    tag, text = configuration(name, bench, corner, wire_ff, start_mhz, step_mhz, steps)
    tag += "".join(f".{setting.replace('=', '')}" for setting in at) + (".extracted" if extracted else "")
    text = re.sub(r'^name = "[^"]*"', f'name = "sizing-{tag}"', text, count=1)
    path = SCRATCH / f"{tag}.toml"
    files.replace(path, text)
    # signoff names the run of an operating point after the corner and each --at value as it reads it
    # (temp=125 becomes tt_temp_125.0), so the runner takes the one log it finds after clearing them
    runs = ROOT / "build" / "signoff" / f"sizing-{tag}.sim.{bench}" / "spec" / bench
    shutil.rmtree(runs, ignore_errors=True)
    command = ["signoff", "sim", str(path.relative_to(ROOT)), bench, "--corner", corner]
    if not extracted:
        command.insert(4, "--schematic")
    for setting in at:
        command += ["--at", setting]
    try:
        result = subprocess.run(command, cwd=ROOT)
    except FileNotFoundError:
        fail("signoff not found on PATH")

    logs = sorted(runs.glob("*/run.log"))
    if len(logs) != 1:
        fail(f"the run left {len(logs)} logs under {runs.relative_to(ROOT)}, not one")
    return result.returncode, logs[0].read_text(), str(logs[0].relative_to(ROOT))


def main():
    parser = argparse.ArgumentParser(description="Run a bench through signoff on one sizing variant's schematics.")
    parser.add_argument("name", help="a folder under benches/sizing/variants, or final for cells/")
    parser.add_argument("--bench", default="bias", help="a bench of signoff/pairedrail.toml, flip_mux2 or energy_mux2")
    parser.add_argument("--corner", default="tt", choices=("tt", "ss"))
    parser.add_argument("--wire", type=float, metavar="FF", help="wiring per rail and stage in fF (decks with .param wire)")
    parser.add_argument("--start", type=float, metavar="MHZ", help="first frequency of a chain deck's sweep")
    parser.add_argument("--step", type=float, metavar="MHZ", help="step of a chain deck's sweep")
    parser.add_argument("--steps", type=int, metavar="N", help="number of frequencies of a chain deck's sweep")
    parser.add_argument("--extracted", action="store_true",
                        help="run on the netlists that signoff extracts from build/gds (NAME final only)")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="passed to signoff sim, e.g. vlh=0.80 for an operating point away from the corner's")
    args = parser.parse_args()
    for option in ("wire", "start", "step", "steps"):
        value = getattr(args, option)
        if value is not None and not value > 0:
            fail(f"--{option} must be positive, not {value:g}")

    if args.extracted and args.name != "final":
        fail("--extracted runs the cells that build/gds holds, which are drawn from cells/, so NAME must be final")
    for setting in args.at:
        if not AT.match(setting):
            fail(f"--at {setting} is not NAME=VALUE with one number")
    code, output, log = simulate(args.name, args.bench, args.corner, args.wire, args.start, args.step, args.steps,
                                 args.at, args.extracted)

    # signoff summarises only the figures that a row judges, so print every figure of the run
    figures = FIGURE.findall(output)
    if not figures:
        fail(f"{log} holds no figure")
    for figure in figures:
        print(figure)
    if args.bench == "energy_mux2":
        try:
            accounted = energy_figures(output, log)
        except PairedrailError as error:
            fail(str(error))
        for name, value in accounted.items():
            print(f"{name} = {value:.6g}")
    sys.exit(code)


if __name__ == "__main__":
    main()
