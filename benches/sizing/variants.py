import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

from pairedrail import files

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = ROOT / "signoff" / "pairedrail.toml"
VARIANTS = Path(__file__).resolve().parent / "variants"
SCRATCH = ROOT / "build" / "sizing" / "variants"
SCHEMATIC = 'schematic = "cells/*/{cell}.spice"'
BENCHES = ("bias", "chain_buf")


def fail(message):
    print(f"variants: {message}", file=sys.stderr)
    sys.exit(2)


def names():
    return sorted(path.name for path in VARIANTS.iterdir() if path.is_dir()) + ["final"]


def configuration(name):
    """The project's configuration under a name of its own, with the variant's schematics."""
    if name not in names():
        fail(f"no variant '{name}' (variants: {', '.join(names())})")
    if not CONFIG.is_file():
        fail(f"missing {CONFIG.relative_to(ROOT)}")
    text = CONFIG.read_text()
    if text.count(SCHEMATIC) != 1:
        fail(f"{CONFIG.relative_to(ROOT)} has no single line {SCHEMATIC}")
    if name != "final":
        folder = VARIANTS / name
        for master in ("bl_buf_a", "bl_buf_b"):
            if not (folder / f"{master}.spice").is_file():
                fail(f"variant '{name}' has no {master}.spice")
        text = text.replace(SCHEMATIC, f'schematic = "{folder.relative_to(ROOT)}/{{cell}}.spice"')
    text = f'name = "sizing-{name}"\n' + text
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        fail(f"{CONFIG.relative_to(ROOT)} does not read as TOML: {error}")
    return text


def main():
    parser = argparse.ArgumentParser(description="Run a bl_buf bench through signoff on one sizing variant.")
    parser.add_argument("name", help="a folder under benches/sizing/variants, or final for cells/bl_buf")
    parser.add_argument("--bench", default="bias", choices=BENCHES)
    parser.add_argument("--corner", default="tt", choices=("tt", "ss"))
    args = parser.parse_args()

    path = SCRATCH / f"{args.name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    files.replace(path, configuration(args.name))
    command = ["signoff", "sim", str(path.relative_to(ROOT)), args.bench, "--schematic", "--corner", args.corner]
    try:
        result = subprocess.run(command, cwd=ROOT)
    except FileNotFoundError:
        fail("signoff not found on PATH")
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
