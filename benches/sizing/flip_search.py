import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

RUNNER = Path(__file__).resolve().parent / "variants.py"
LOW_MHZ = 150.0
HIGH_MHZ = 400.0
RESOLUTION_MHZ = 2.0
PASSED = re.compile(r"^flip_ceiling_mhz = (\S+)$", re.M)
FAILED = re.compile(r"^flip_fmax_mhz = (\S+)$", re.M)
AT = re.compile(r"^[a-z][a-z0-9_]*=[-+0-9.eE]+$")


class SearchError(Exception):
    pass


def fail(message):
    print(f"flip_search: {message}", file=sys.stderr)
    sys.exit(2)


# VERDICT OF ONE RUN

def verdict(output, mhz):
    """True if the flip deck, run at mhz alone, passed, and False if it failed.

    A one-step sweep that passes prints its ceiling, mhz, and one that fails prints flip_fmax_mhz = 0.
    """
    passed = PASSED.findall(output)
    failed = FAILED.findall(output)
    if len(passed) + len(failed) != 1:
        raise SearchError(f"the run at {mhz:g} MHz printed neither one flip_ceiling_mhz nor one flip_fmax_mhz")
    text = (passed or failed)[0]
    try:
        value = float(text)
    except ValueError:
        raise SearchError(f"the run at {mhz:g} MHz printed '{text}', not a number") from None
    if passed:
        if not math.isclose(value, mhz, abs_tol=1e-3):
            raise SearchError(f"the run at {mhz:g} MHz printed flip_ceiling_mhz = {text}, not its own frequency")
        return True
    if value != 0:
        raise SearchError(f"the run at {mhz:g} MHz printed flip_fmax_mhz = {text}, not the 0 of a failing step")
    return False


# SEARCH

def grid(low, high):
    """Frequencies from low in steps of RESOLUTION_MHZ, ending at high."""
    if not 0 < low < high:
        raise SearchError(f"the bounds {low:g} and {high:g} MHz are not two rising positive frequencies")
    count = math.ceil((high - low) / RESOLUTION_MHZ - 1e-9)
    return [low + i * RESOLUTION_MHZ for i in range(count)] + [high]


def search(judge, low=LOW_MHZ, high=HIGH_MHZ):
    """The largest frequency of the grid that judge passes and the next one, which it fails.

    Bisection assumes that every frequency below the first failing one passes, as the runner's sweep does.
    A bound is judged only when the bisection ends next to it, which saves two runs in most searches.
    """
    points = grid(low, high)
    good, bad = 0, len(points) - 1
    while bad - good > 1:
        middle = (good + bad) // 2
        if judge(points[middle]):
            good = middle
        else:
            bad = middle
    if good == 0 and not judge(points[0]):
        raise SearchError(f"the low bound {low:g} MHz fails, so no frequency in range passes")
    if bad == len(points) - 1 and judge(points[-1]):
        raise SearchError(f"the high bound {high:g} MHz passes, so no frequency in range fails")
    return points[good], points[bad]


def runner_judge(name, corner, wire_ff, settings):
    def judge(mhz):
        command = [sys.executable, str(RUNNER), name, "--bench", "flip_mux2", "--corner", corner,
                   "--start", f"{mhz:g}", "--steps", "1"]
        if wire_ff is not None:
            command += ["--wire", f"{wire_ff:g}"]
        for setting in settings:
            command += ["--at", setting]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            last = (result.stderr.strip().splitlines() or ["no message"])[-1]
            raise SearchError(f"the run at {mhz:g} MHz ended with code {result.returncode}: {last}")
        passed = verdict(result.stdout, mhz)
        print(f"{name} at {mhz:g} MHz: {'pass' if passed else 'fail'}", flush=True)
        return passed
    return judge


def main():
    parser = argparse.ArgumentParser(
        description="Bisect a sizing variant's largest correct frequency on the flip deck, one frequency per run.")
    parser.add_argument("name", help="a folder under benches/sizing/variants, or final for cells/")
    parser.add_argument("--corner", default="ss", choices=("tt", "ss"))
    parser.add_argument("--wire", type=float, metavar="FF", help="wiring per rail and stage in fF (the deck has 4)")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE", help="passed to signoff sim")
    parser.add_argument("--low", type=float, default=LOW_MHZ, metavar="MHZ", help="lowest frequency, which must pass")
    parser.add_argument("--high", type=float, default=HIGH_MHZ, metavar="MHZ", help="highest frequency, which must fail")
    args = parser.parse_args()
    if args.wire is not None and not args.wire > 0:
        fail(f"--wire must be positive, not {args.wire:g}")
    for setting in args.at:
        if not AT.match(setting):
            fail(f"--at {setting} is not NAME=VALUE with one number")

    try:
        good, bad = search(runner_judge(args.name, args.corner, args.wire, args.at), args.low, args.high)
    except SearchError as error:
        fail(f"{args.name}: {error}")
    print(f"flip_search_mhz = {good:g}")
    print(f"flip_search_fail_mhz = {bad:g}")


if __name__ == "__main__":
    main()
