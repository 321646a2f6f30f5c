import re
import sys
from pathlib import Path

from pairedrail import files

ROOT = Path(__file__).resolve().parent.parent.parent
VARIANTS = ROOT / "benches" / "sizing" / "variants"
BASE = "b2"
MASTERS = ("bl_mux2_a", "bl_mux2_b")
COMMAND = ".venv/bin/python benches/sizing/b2_probes.py"
DEVICE = re.compile(r"^X([PN])\d+ (.*)$")
HEADER = re.compile(r"^(XP\d+ (?:X|X_N) (?:PHI|PHIB) \S+ VDD sg13_lv_pmos w=(\S+)u l=0\.13u ng=1 m=1)$")
PAIR = re.compile(r"^(XN\d+ (?:X|X_N) (?:X|X_N)) (\S+) (VSS sg13_lv_nmos .*)$")
SERIES = re.compile(r"^XN\d+ (BN\S+) (?:PHI|PHIB) (PHI|PHIB) VSS sg13_lv_nmos .*$")
HEADERS = 12  # per master, six on each rail
SERIES_DEVICES = 6  # per master, three on each rail

# the kit's diffusion lengths in sg13_lv_pmos (um): an end contact and a contact shared by two fingers
END_UM = 0.34
SHARED_UM = 0.38


class ProbeError(Exception):
    pass


def renumbered(lines):
    counts = {"P": 0, "N": 0}
    result = []
    for line in lines:
        match = DEVICE.match(line)
        if match:
            counts[match.group(1)] += 1
            line = f"X{match.group(1)}{counts[match.group(1)]} {match.group(2)}"
        result.append(line)
    return result


def shared_drain(lines, where):
    """Each header with the drain of half a two-finger device and the source of a one-finger one."""
    result = []
    found = 0
    for line in lines:
        match = HEADER.match(line)
        if match:
            width = float(match.group(2))
            found += 1
            line = (f"{match.group(1)} as={width * END_UM:.4g}p ad={width * SHARED_UM / 2:.4g}p"
                    f" ps={2 * (width + END_UM):.4g}u pd={width + SHARED_UM:.4g}u")
        result.append(line)
    if found != HEADERS:
        raise ProbeError(f"{where} has {found} headers on PHI or PHIB next to X or X_N, not {HEADERS}")
    return result


def plain_pair(lines, where):
    """The Boost NMOS copies with their sources on the series device's source, and no series device."""
    clock = {}
    for line in lines:
        match = SERIES.match(line)
        if match:
            clock[match.group(1)] = match.group(2)
    if len(clock) != SERIES_DEVICES:
        raise ProbeError(f"{where} has {len(clock)} Boost series devices, not {SERIES_DEVICES}")
    result = []
    joined = 0
    for line in lines:
        if SERIES.match(line):
            continue
        match = PAIR.match(line)
        if match and match.group(2) in clock:
            joined += 1
            line = f"{match.group(1)} {clock[match.group(2)]} {match.group(3)}"
        result.append(line)
    if joined != SERIES_DEVICES:
        raise ProbeError(f"{where} has {joined} Boost NMOS behind a series device, not {SERIES_DEVICES}")
    return renumbered(result)


PROBES = {
    "b2_hdrain": (shared_drain, "with each header's drain that of half a two-finger device"),
    "b2_bnplain": (plain_pair, "with the Boost NMOS on the complement clock and no series device"),
}


def probe(name, master, text):
    change, description = PROBES[name]
    lines = text.splitlines()
    where = f"variant {BASE}, {master}"
    # the base's own line naming its writer is dropped
    start = 2 if lines[1:2] and lines[1].startswith("* Written by ") else 1
    if not lines[0].startswith(f"* {master}:") or not lines[start:start + 1] or \
            not lines[start].startswith(f".subckt {master} "):
        raise ProbeError(f"{where} does not open with its title comment and .subckt line")
    body = change(lines[start:], where)
    written = f"* Written by benches/sizing/b2_probes.py ({COMMAND}) from {BASE}, {description}; do not edit."
    return "\n".join([lines[0], written, *body]) + "\n"


def main():
    written = {}
    try:
        for master in MASTERS:
            source = VARIANTS / BASE / f"{master}.spice"
            if not source.is_file():
                raise ProbeError(f"missing {source.relative_to(ROOT)}")
            text = source.read_text()
            for name in PROBES:
                written[VARIANTS / name / f"{master}.spice"] = probe(name, master, text)
    except ProbeError as error:
        print(f"b2_probes: {error}", file=sys.stderr)
        sys.exit(2)

    for path, text in written.items():
        path.parent.mkdir(exist_ok=True)
        files.replace(path, text)
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
