import json
import re
from dataclasses import dataclass
from functools import cache

from ..errors import PairedrailError
from ..kit import ROOT

FOLDER = ROOT / "cells"
CLOCKS = ("PHI", "PHIB")
SUPPLIES = {
    "PHI": ("INPUT", "CLOCK"),
    "PHIB": ("INPUT", "CLOCK"),
    "VLH": ("INOUT", "POWER"),
    "VLL": ("INOUT", "GROUND"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT"}
NAME = re.compile(r"^[A-Z][A-Z0-9]*(_N)?$")
LOGIC = re.compile(r"^[A-Z0-9_!&|() ]+$")  # the definitions' Boolean expressions


@dataclass(frozen=True)
class Function:
    name: str
    description: str
    inputs: tuple  # dual-rail input pins in port order
    outputs: tuple  # the two output rails, true rail first
    complement: dict  # pin: its complement rail
    logic: dict  # output rail: Boolean expression of the inputs
    masters: dict  # master: (boost clock, complement clock)

    @property
    def pins(self):
        """Every port in order with its LEF direction and use."""
        signals = {pin: ("INPUT", "SIGNAL") for pin in self.inputs}
        signals.update({pin: ("OUTPUT", "SIGNAL") for pin in self.outputs})
        return {**signals, **SUPPLIES}

    @property
    def ports(self):
        return tuple(self.pins)

    def evaluate(self, output, values):
        """The definition's Boolean expression of output at the inputs' true-rail values (0 or 1)."""
        expression = self.logic[output]
        if not LOGIC.match(expression):
            raise PairedrailError(f"{self.name}: cannot read the function of {output}, '{expression}'")
        names = {pin: int(bool(values[pin])) for pin in self.inputs if not pin.endswith("_N")}
        python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
        try:
            return int(bool(eval(python, {"__builtins__": {}}, names)))
        except (NameError, SyntaxError) as error:
            raise PairedrailError(f"{self.name}: cannot read the function of {output}, '{expression}'") from error

    def schematic(self, master):
        return FOLDER / self.name / f"{master}.spice"

    def draw(self, master, row, schematic=None):
        """The layout of one master, by the one generator of every boost function."""
        from ..boost import draw

        return draw(self, master, row, schematic)


def read(path):
    """The Function of one definition file."""
    where = str(path)
    try:
        tree = json.loads(path.read_text())
    except OSError as error:
        raise PairedrailError(f"cannot read {where}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise PairedrailError(f"{where} is not JSON: {error}") from error
    if not isinstance(tree, dict):
        raise PairedrailError(f"{where}: the definition is not an object")
    for key in ("name", "description", "function", "pins", "masters"):
        if key not in tree:
            raise PairedrailError(f"{where}: no '{key}'")
    name = tree["name"]
    if name != path.parent.name:
        raise PairedrailError(f"{where}: the definition names {name} in the folder of {path.parent.name}")

    inputs, outputs, complement = [], [], {}
    for pin in tree["pins"]:
        if not isinstance(pin, dict) or {"name", "direction", "use", "complement"} - set(pin):
            raise PairedrailError(f"{where}: a pin needs name, direction, use and complement: {pin}")
        if not NAME.match(str(pin["name"])) or pin["name"] in SUPPLIES:
            raise PairedrailError(f"{where}: '{pin['name']}' is no signal pin name")
        if pin["direction"] not in DIRECTIONS or pin["use"] != "signal":
            raise PairedrailError(f"{where}: pin {pin['name']} is a {pin['direction']} {pin['use']}; "
                                  "signal pins are input or output signals")
        (inputs if pin["direction"] == "input" else outputs).append(pin["name"])
        complement[pin["name"]] = pin["complement"]
    for pin, other in complement.items():
        if complement.get(other) != pin or other == pin:
            raise PairedrailError(f"{where}: pins {pin} and {other} are no complementary pair")
    if len(outputs) != 2 or complement[outputs[0]] != outputs[1] or len(set(inputs + outputs)) != len(inputs + outputs):
        raise PairedrailError(f"{where}: a boost function has two complementary output rails and no pin twice")
    if set(tree["function"]) != set(outputs):
        raise PairedrailError(f"{where}: the function must give both outputs {' and '.join(outputs)}")

    masters = {}
    for master, entry in tree["masters"].items():
        clock = entry.get("clock") if isinstance(entry, dict) else None
        if clock not in CLOCKS or not master.startswith(f"{name}_"):
            raise PairedrailError(f"{where}: master {master} needs a clock, PHI or PHIB, and the function's name")
        masters[master] = (clock, CLOCKS[1 - CLOCKS.index(clock)])
    if sorted(clock for clock, _ in masters.values()) != sorted(CLOCKS):
        raise PairedrailError(f"{where}: a boost function has one master on each clock")
    return Function(
        name=name,
        description=str(tree["description"]),
        inputs=tuple(inputs),
        outputs=tuple(outputs),
        complement=complement,
        logic=dict(tree["function"]),
        masters=masters,
    )


@cache
def registry():
    """Every boost function with a definition under cells/, by name."""
    found = {}
    for path in sorted(FOLDER.glob("*/definition.json")):
        function = read(path)
        found[function.name] = function
    if not found:
        raise PairedrailError(f"no function definitions under {FOLDER}")
    return found


def function(name):
    try:
        return registry()[name]
    except KeyError:
        raise PairedrailError(f"unknown function {name} (functions: {', '.join(registry())})") from None


def masters():
    """Every master, with the function that draws it."""
    return {master: function for function in registry().values() for master in function.masters}


def resolve(names):
    """(Function, master) for each function or master name, in order, each master once."""
    known = masters()
    functions = registry()
    unknown = [name for name in names if name not in functions and name not in known]
    if unknown:
        raise PairedrailError(
            f"unknown cell {', '.join(unknown)} (functions: {', '.join(functions)}; masters: {', '.join(known)})"
        )
    chosen = []
    for name in names:
        for master in functions[name].masters if name in functions else (name,):
            if master not in [m for _, m in chosen]:
                chosen.append((known[master], master))
    return chosen
