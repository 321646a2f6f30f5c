from dataclasses import dataclass

from . import devices
from .devices import NMOS, PMOS
from .errors import PairedrailError

BULKS = {PMOS: "VDD", NMOS: "VSS"}


@dataclass(frozen=True)
class Chain:
    """Transistors in series from an output rail to the far end; kind is up, down, boost_up or boost_down."""

    kind: str
    rail: str
    far: str
    devices: tuple  # from the rail outwards


@dataclass(frozen=True)
class Stage:
    master: str
    boost: str  # the master's power-clock
    complement: str
    rails: tuple  # the two output rails
    inputs: tuple
    chains: tuple

    def of(self, kind, rail=None):
        return [chain for chain in self.chains if chain.kind == kind and rail in (None, chain.rail)]


def read(function, master, path=None):
    """The Logic and Boost chains of master, from its schematic."""
    if master not in function.masters:
        raise PairedrailError(f"{function.name} has no master {master} (masters: {', '.join(function.masters)})")
    path = path or function.schematic(master)
    ports, parts = devices.read_subckt(path, master)
    if ports != function.ports:
        raise PairedrailError(f"{path}: {master} has ports {' '.join(ports)}; the definition gives {' '.join(function.ports)}")
    for part in parts.values():
        if part.b != BULKS[part.model]:
            raise PairedrailError(f"{path}: {part.name} has its bulk on {part.b}; a {part.model} sits on {BULKS[part.model]}")
    boost, complement = function.masters[master]
    rails = function.outputs
    chains = [
        _chain(path, start, chain, end, rails, set(function.inputs), boost, complement)
        for start, chain, end in devices.series_chains(list(parts.values()), ports, path)
    ]
    stage = Stage(master, boost, complement, rails, function.inputs, tuple(chains))
    for rail in rails:
        for kind in ("up", "down", "boost_up", "boost_down"):
            if not stage.of(kind, rail):
                raise PairedrailError(f"{path}: output {rail} has no {kind.replace('_', ' ')} chain")
    return stage


def _chain(path, start, chain, end, rails, inputs, boost, complement):
    names = " ".join(part.name for part in chain)
    if (start in rails) == (end in rails):
        raise PairedrailError(f"{path}: the stack {names} runs from {start} to {end}; every stack runs from one output")
    rail, far = (start, end) if start in rails else (end, start)
    ordered = tuple(chain if start == rail else chain[::-1])
    model = ordered[0].model
    other = rails[1 - rails.index(rail)]
    kinds = {
        (PMOS, "VLH"): ("up", boost, inputs),
        (NMOS, "VLL"): ("down", complement, inputs),
        (PMOS, boost): ("boost_up", other, {complement}),
        (NMOS, complement): ("boost_down", other, {boost}),
    }
    if (model, far) not in kinds:
        raise PairedrailError(
            f"{path}: the {model} stack {names} runs from {rail} to {far}; the layout draws PMOS stacks to VLH "
            f"and {boost}, NMOS stacks to VLL and {complement}"
        )
    kind, first, rest = kinds[model, far]
    if ordered[0].g != first or any(part.g not in rest for part in ordered[1:]):
        expected = f"{first} next to {rail}, then " + (" or ".join(sorted(rest)) if kind.startswith("boost") else "inputs")
        raise PairedrailError(
            f"{path}: the stack {names} from {rail} to {far} has gates {' '.join(p.g for p in ordered)}; "
            f"the layout draws {expected}"
        )
    if kind.startswith("boost") is False and len(ordered) < 2:
        raise PairedrailError(f"{path}: the stack {names} from {rail} to {far} has no data device")
    return Chain(kind, rail, far, ordered)
