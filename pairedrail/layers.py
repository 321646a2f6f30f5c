import xml.etree.ElementTree as ElementTree

from . import kit
from .errors import PairedrailError

# Layers the cells draw, by the kit's names: (layer, purpose)
DRAWN = {
    "Activ": ("Activ", "drawing"),
    "GatPoly": ("GatPoly", "drawing"),
    "Cont": ("Cont", "drawing"),
    "pSD": ("pSD", "drawing"),
    "NWell": ("NWell", "drawing"),
    "Metal1": ("Metal1", "drawing"),
    "Metal1_pin": ("Metal1", "pin"),
    "Metal1_text": ("Metal1", "text"),
    "Via1": ("Via1", "drawing"),
    "Metal2": ("Metal2", "drawing"),
    "Metal2_pin": ("Metal2", "pin"),
    "Metal2_text": ("Metal2", "text"),
    "prBoundary": ("prBoundary", "drawing"),
}


def from_ihp():
    """The map of ihp-gdsfactory, or None where it does not import."""
    try:
        from ihp import LAYER
    except Exception:
        return None
    result = {}
    for key, (layer, purpose) in DRAWN.items():
        entry = getattr(LAYER, f"{layer}{purpose}", None)
        if entry is None:
            raise PairedrailError(f"ihp.LAYER has no {layer}{purpose}")
        result[key] = (int(entry.layer), int(entry.datatype))
    return result


def from_lyp(path=None):
    """The map read from the kit's KLayout layer properties."""
    path = path or kit.lyp()
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise PairedrailError(f"cannot read layer properties {path}: {error}") from error
    sources = {}
    for node in tree.getroot().iter("properties"):
        name, source = node.findtext("name"), node.findtext("source")
        if name and source:
            sources.setdefault(name.strip(), set()).add(source.split("@")[0].strip())
    result = {}
    for key, (layer, purpose) in DRAWN.items():
        name = f"{layer}.{purpose}"
        if name not in sources:
            raise PairedrailError(f"{path} has no layer {name}")
        if len(sources[name]) != 1:
            raise PairedrailError(f"{path} gives layer {name} the sources {', '.join(sorted(sources[name]))}")
        source = next(iter(sources[name]))
        numbers = source.split("/")
        if len(numbers) != 2 or not all(n.strip().isdigit() for n in numbers):
            raise PairedrailError(f"{path} gives layer {name} the source '{source}', not layer/datatype")
        result[key] = (int(numbers[0]), int(numbers[1]))
    return result


def layer_map():
    return from_ihp() or from_lyp()


LAYER = None


def get(key):
    global LAYER
    if LAYER is None:
        LAYER = layer_map()
    return LAYER[key]
