from importlib import import_module

from ..errors import PairedrailError

FUNCTIONS = ("bl_buf",)


def function(name):
    return import_module(f"{__name__}.{name}")


def masters():
    """Every master, with the function that draws it."""
    return {master: name for name in FUNCTIONS for master in function(name).MASTERS}


def resolve(names):
    """(function module, master) for each function or master name, in order, each master once."""
    known = masters()
    unknown = [name for name in names if name not in FUNCTIONS and name not in known]
    if unknown:
        raise PairedrailError(
            f"unknown cell {', '.join(unknown)} (functions: {', '.join(FUNCTIONS)}; masters: {', '.join(known)})"
        )
    chosen = []
    for name in names:
        for master in function(name).MASTERS if name in FUNCTIONS else (name,):
            if master not in [m for _, m in chosen]:
                chosen.append((function(known[master]), master))
    return chosen
