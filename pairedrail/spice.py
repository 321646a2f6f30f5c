import re
import shutil
import subprocess
from pathlib import Path

from .errors import PairedrailError
from .kit import ROOT

SPICEINIT = ROOT / ".spiceinit"
LOG = "ngspice.log"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted", re.IGNORECASE)


def run(deck, folder, files=None, timeout=None):
    """Run deck with ngspice in folder, beside a copy of the repo's .spiceinit, and return its output.

    files maps further file names to the text written beside the deck (includes the deck reads).
    """
    deck, folder = Path(deck), Path(folder)
    if not deck.is_file():
        raise PairedrailError(f"deck not found: {deck}")
    if not SPICEINIT.is_file():
        raise PairedrailError(f"missing {SPICEINIT}")

    # run folder
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SPICEINIT, folder / ".spiceinit")
    if deck.resolve().parent != folder.resolve():
        shutil.copyfile(deck, folder / deck.name)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)

    # ngspice
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except FileNotFoundError as error:
        raise PairedrailError("ngspice not found on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise PairedrailError(f"ngspice timed out after {timeout} s on {folder / deck.name}") from error
    output = result.stdout + result.stderr
    (folder / LOG).write_text(output)

    # outcome
    where = folder / LOG
    if result.returncode < 0:
        signal = -result.returncode
        raise PairedrailError(f"ngspice crashed (signal {signal}) on {folder / deck.name}; see {where}")
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0:
        reason = failures[0] if failures else f"exit status {result.returncode}"
        raise PairedrailError(f"ngspice failed on {folder / deck.name}: {reason}; see {where}")
    if failures:
        raise PairedrailError(f"ngspice reported '{failures[0]}' on {folder / deck.name}; see {where}")
    return output


def values(output, name):
    """Every value that ngspice printed as 'name = value', in order."""
    found = []
    for line in output.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() == name.lower():
            found.append(float(match.group(2)))
    return found


def measure(output, name, where="the ngspice output"):
    """The one value printed for name; a missing or repeated value raises."""
    found = values(output, name)
    if not found:
        raise PairedrailError(f"measurement '{name}' missing from {where}")
    if len(found) > 1:
        raise PairedrailError(f"measurement '{name}' printed {len(found)} times in {where}")
    return found[0]
