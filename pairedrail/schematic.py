from dataclasses import dataclass

from . import devices
from .devices import NMOS, PMOS
from .errors import PairedrailError

BULKS = {PMOS: "VDD", NMOS: "VSS"}


@dataclass(frozen=True)
class Chain:
    """Transistors in series from one end to the far end.

    kind is up, down, boost_up or boost_down for a stack from an output rail, and bank_up or bank_down for a
    bank's header or footer, which runs from the bank's node to its supply and serves the rail whose Logic
    stacks hang from that node.
    """

    kind: str
    rail: str  # the output rail, or a bank's node
    far: str
    devices: tuple  # from the rail end outwards
    serves: str = None  # the output rail of a bank's chain

    @property
    def output(self):
        return self.serves or self.rail


@dataclass(frozen=True)
class Stage:
    master: str
    boost: str  # the master's power-clock
    complement: str
    rails: tuple  # the two output rails
    inputs: tuple
    chains: tuple

    def of(self, kind, rail=None):
        return [chain for chain in self.chains if chain.kind == kind and rail in (None, chain.output)]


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
    found = devices.series_chains(list(parts.values()), ports, path)
    banks = {net for start, _, end in found for net in (start, end) if net not in ports}
    chains = [
        _chain(path, start, chain, end, rails, set(function.inputs), boost, complement, banks)
        for start, chain, end in found
    ]
    chains = _serve(path, chains, banks)
    stage = Stage(master, boost, complement, rails, function.inputs, tuple(chains))
    for rail in rails:
        for kind in ("up", "down", "boost_up", "boost_down"):
            if not stage.of(kind, rail):
                raise PairedrailError(f"{path}: output {rail} has no {kind.replace('_', ' ')} chain")
    return stage


def _chain(path, start, chain, end, rails, inputs, boost, complement, banks):
    names = " ".join(part.name for part in chain)
    model = chain[0].model
    supply = {PMOS: "VLH", NMOS: "VLL"}[model]
    if {start, end} & banks and not {start, end} & set(rails):
        # a bank's header or footer, from its node to its supply, on the clock that cuts the Logic stage off
        node, far = (start, end) if start in banks else (end, start)
        ordered = tuple(chain if start == node else chain[::-1])
        clock = boost if model == PMOS else complement
        if far != supply or any(part.g != clock for part in ordered):
            raise PairedrailError(
                f"{path}: the stack {names} runs from {node} to {far} with gates {' '.join(p.g for p in ordered)}; "
                f"a {model} bank runs to {supply} with every gate on {clock}"
            )
        return Chain("bank_up" if model == PMOS else "bank_down", node, far, ordered)
    if (start in rails) == (end in rails):
        raise PairedrailError(f"{path}: the stack {names} runs from {start} to {end}; every stack runs from one output")
    rail, far = (start, end) if start in rails else (end, start)
    ordered = tuple(chain if start == rail else chain[::-1])
    other = rails[1 - rails.index(rail)]
    if far in banks:
        if any(part.g not in inputs for part in ordered):
            raise PairedrailError(
                f"{path}: the stack {names} from {rail} to the bank {far} has gates {' '.join(p.g for p in ordered)}; "
                f"a stack on a bank holds data devices only"
            )
        return Chain("up" if model == PMOS else "down", rail, far, ordered)
    kinds = {
        (PMOS, "VLH"): ("up", boost, inputs),
        (NMOS, "VLL"): ("down", complement, inputs),
        (PMOS, boost): ("boost_up", other, {complement}),
        (NMOS, complement): ("boost_down", other, {boost}),
    }
    if (model, far) not in kinds:
        raise PairedrailError(
            f"{path}: the {model} stack {names} runs from {rail} to {far}; the layout draws PMOS stacks to VLH, "
            f"{boost} or a bank, NMOS stacks to VLL, {complement} or a bank"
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


def _serve(path, chains, banks):
    """The chains with each bank's headers or footers marked with the rail that the bank feeds."""
    fed = {}
    for chain in chains:
        if chain.far in banks:
            fed.setdefault(chain.far, set()).add(chain.rail)
    served = []
    for chain in chains:
        if chain.kind.startswith("bank"):
            rails = fed.get(chain.rail, set())
            if len(rails) != 1:
                names = " ".join(part.name for part in chain.devices)
                raise PairedrailError(
                    f"{path}: the bank {chain.rail} of {names} feeds {' and '.join(sorted(rails)) or 'no stack'}; "
                    f"a bank feeds the Logic stacks of one output"
                )
            chain = Chain(chain.kind, chain.rail, chain.far, chain.devices, next(iter(rails)))
        served.append(chain)
    for bank in banks:
        if not any(chain.kind.startswith("bank") and chain.rail == bank for chain in served):
            raise PairedrailError(f"{path}: the bank {bank} has no header or footer to its supply")
    return served
