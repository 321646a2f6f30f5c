import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import layers
from .errors import PairedrailError

# KIT RULES
# nm, under the names of the kit's KLayout deck (rule_decks/sg13g2_tech_default.json)
RULES = {
    "Act_c": 230,  # Activ drain and source extension past GatPoly
    "Gat_a": 130,  # GatPoly width, the shortest gate
    "Gat_b": 180,  # GatPoly space
    "Gat_c": 180,  # GatPoly end cap past Activ
    "Gat_d": 70,  # GatPoly space to Activ
    "Cnt_a": 160,  # Cont size
    "Cnt_b": 180,  # Cont space
    "Cnt_c": 70,  # Activ enclosure of Cont
    "Cnt_d": 70,  # GatPoly enclosure of Cont
    "Cnt_e": 140,  # Cont on GatPoly to Activ
    "Cnt_f": 110,  # Cont on Activ to GatPoly
    "M1_a": 160,  # Metal1 width
    "M1_b": 180,  # Metal1 space
    "M1_c1": 50,  # Metal1 end cap over Cont
    "M1_e": 220,  # Metal1 space beside a wide line over a run of 1 um
    "V1_a": 190,  # Via1 size
    "V1_b": 220,  # Via1 space
    "V1_c": 10,  # Metal1 enclosure of Via1
    "V1_c1": 50,  # Metal1 end cap over Via1
    "NW_c": 310,  # NWell enclosure of P+Activ
    "NW_e": 240,  # NWell enclosure of the well tie
    "pSD_c1": 30,  # pSD enclosure of the substrate tie
    "pSD_d1": 30,  # pSD space to N+Activ in NWell
    "pSD_i": 300,  # pSD enclosure of a PFET gate
    "pSD_j": 300,  # pSD space to an NFET gate
}

# ROW CONVENTIONS OF THE KIT'S CELLS
TIE_HEIGHT = 300  # Activ of the well and substrate ties, centred on the rails
TIE_PITCH = 480  # tie contacts at the middle of every site
IMPLANT_OVERHANG = 70  # pSD past the cell's sides
EDGE = {"Activ": 120, "Metal1": 110}  # least distance from a side, where kit cells keep 0.11 um

# SIZES THE STRIPS TAKE
W_RANGE = {"sg13_lv_nmos": (150, 800), "sg13_lv_pmos": (150, 1000)}
L_RANGE = (RULES["Gat_a"], 1000)
GRID = 5

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CONTACT = RULES["Cnt_a"]
ACTIV_PAD = CONTACT + 2 * RULES["Cnt_c"]  # least Activ around one contact
POLY_PAD = CONTACT + 2 * RULES["Cnt_d"]  # least GatPoly around one contact
ROW_PITCH = CONTACT + RULES["Cnt_b"]


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    w: int  # nm
    l: int  # nm
    d: str  # nets of the drain, gate, source and bulk
    g: str
    s: str
    b: str


# SCHEMATIC

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
# letters after the scale factor are a unit, which ngspice ignores (0.5um)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise PairedrailError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def _lines(text):
    """Logical lines of a SPICE file with their first line numbers, continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise PairedrailError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def read_subckt(path, name):
    """Ports and transistors of subcircuit name in a SPICE file; sizes in nm, nets in capitals."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PairedrailError(f"cannot read schematic {path}: {error.strerror}") from error
    ports, parts, inside = None, {}, False
    for number, line in _lines(text):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise PairedrailError(f"{where}: .subckt without a name")
            inside = words[1] == name
            if inside:
                ports = tuple(word.upper() for word in words[2:])
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            if words[0].upper() in parts:
                raise PairedrailError(f"{where}: a second device named {words[0]}")
            parts[words[0].upper()] = _transistor(words, where)
        elif inside:
            raise PairedrailError(f"{where}: cannot read '{line}' (only X lines of sg13_lv_nmos and sg13_lv_pmos)")
    if ports is None:
        raise PairedrailError(f"{path} has no subcircuit {name}")
    return ports, parts


def _transistor(words, where):
    fields = [word for word in words[1:] if "=" not in word]
    if len(fields) != 5:
        raise PairedrailError(f"{where}: {words[0]} needs d g s b and a model, found '{' '.join(fields)}'")
    model = fields[4]
    if model not in W_RANGE:
        raise PairedrailError(f"{where}: {words[0]} is a {model}; the strips draw {NMOS} and {PMOS} only")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise PairedrailError(f"{where}: {words[0]} has no {key}")
    for key in ("ng", "m"):
        if key in params and spice_number(params[key], where) != 1:
            raise PairedrailError(f"{where}: {words[0]} has {key}={params[key]}; the strips draw one finger each")
    unknown = sorted(set(params) - {"w", "l", "ng", "m"})
    if unknown:
        raise PairedrailError(f"{where}: {words[0]} has parameters the layout does not draw: {', '.join(unknown)}")
    w, l = (_size(words[0], key, params[key], where) for key in ("w", "l"))
    low, high = W_RANGE[model]
    if not low <= w <= high:
        raise PairedrailError(f"{where}: {words[0]} w={w / 1000:g}u is outside {low / 1000:g}u to {high / 1000:g}u")
    if not L_RANGE[0] <= l <= L_RANGE[1]:
        raise PairedrailError(
            f"{where}: {words[0]} l={l / 1000:g}u is outside {L_RANGE[0] / 1000:g}u to {L_RANGE[1] / 1000:g}u"
        )
    d, g, s, b = (net.upper() for net in fields[:4])
    return Transistor(words[0].upper(), model, w, l, d, g, s, b)


def _size(device, key, text, where):
    nm = spice_number(text, where) * 1e9
    rounded = round(nm)
    if abs(nm - rounded) > 1e-3 or rounded % GRID:
        raise PairedrailError(f"{where}: {device} {key}={text} is off the {GRID} nm grid")
    return rounded


def series_chains(parts, ports, where):
    """Chains of transistors in series through nets that are no port.

    Each chain is (first end, transistors from that end, last end), the ends being ports or banks, in the
    order in which parts reach them. A bank is a net that is no port and joins more than two transistors
    of one model by their drains or sources, such as the shared node of a bank of parallel headers. Any
    other net that is no port must join exactly two transistors of one model.
    """
    ports = set(ports)
    joined = {}
    for part in parts:
        if part.d == part.s:
            raise PairedrailError(f"{where}: {part.name} has its drain and source on one net, {part.d}")
        for role, net in (("gate", part.g), ("bulk", part.b)):
            if net not in ports:
                raise PairedrailError(f"{where}: the {role} of {part.name} is on {net}, which is no port")
        for net in (part.d, part.s):
            if net not in ports:
                joined.setdefault(net, []).append(part)
    banks = set()
    for net, found in joined.items():
        names = " ".join(part.name for part in found)
        if len(found) < 2:
            raise PairedrailError(
                f"{where}: net {net} joins {names} only; a net inside a stack joins two transistors, a bank more"
            )
        if len({part.model for part in found}) > 1:
            raise PairedrailError(f"{where}: net {net} joins {names} of two models")
        if len(found) > 2:
            banks.add(net)
    ends = ports | banks

    chains, seen = [], set()
    for part in parts:
        if part.name in seen:
            continue
        start = part.d if part.d in ends else part.s if part.s in ends else None
        if start is None:
            continue
        chain, net, current = [], start, part
        while True:
            chain.append(current)
            seen.add(current.name)
            net = current.s if current.d == net else current.d
            if net in ends:
                break
            current = next(other for other in joined[net] if other is not current)
        chains.append((start, chain, net))
    loose = [part.name for part in parts if part.name not in seen]
    if loose:
        raise PairedrailError(f"{where}: {' '.join(loose)} reach no port through their stack")
    return chains


# DRAWING

class Drawing:
    """Shapes in nm by layer key, merged when the component is made."""

    def __init__(self):
        self.regions = {}
        self.labels = []

    def box(self, key, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise PairedrailError(f"empty {key} box ({x0}, {y0}, {x1}, {y1}) nm")
        self.regions.setdefault(key, kdb.Region()).insert(kdb.Box(x0, y0, x1, y1))

    def insert(self, key, region):
        self.regions.setdefault(key, kdb.Region()).insert(region)

    def label(self, key, text, x, y):
        self.labels.append((key, text, x, y))

    def region(self, key):
        return self.regions.get(key, kdb.Region()).merged()

    def component(self, name):
        import gdsfactory as gf

        # gdsfactory needs an active PDK and would otherwise look for one named by $PDK
        gf.Pdk(name="pairedrail").activate()
        if gf.kcl.layout.cell(name) is not None:
            gf.kcl[name].delete()
        component = gf.Component(name=name)
        for key in sorted(self.regions):
            component.add_polygon(self.region(key), layer=layers.get(key))
        for key, text, x, y in self.labels:
            component.add_label(text, (x / 1000, y / 1000), layer=layers.get(key))
        return component


# STRIPS

def snap(value):
    """value rounded up to the drawing grid."""
    return -(-value // GRID) * GRID


def half(l):
    """Half a gate length, rounded up to the grid; a gate centred at x spans x - half(l) to x - half(l) + l."""
    return snap(-(-l // 2))


def span(edge, grow, w):
    """y interval of width w that starts at the strip's aligned edge and grows up (+1) or down (-1)."""
    return (edge, edge + w) if grow > 0 else (edge - w, edge)


def pad_height(widths):
    """Height of a contacted node's Activ beside gates of these widths."""
    return max(ACTIV_PAD, min(widths))


def contact_offset(w, pad):
    """Gate edge to contact edge: Cnt.f where the contacts lie within the gate's width, else a notched pad."""
    return RULES["Cnt_f"] if w >= pad else RULES["Gat_d"] + RULES["Cnt_c"]


def gap(w_left, w_right):
    """Least Activ between two gates that share an uncontacted node.

    Where the widths differ, the wider device's diffusion steps down Gat.d short of the other gate,
    and Act.c wants that step 0.23 um from its own gate.
    """
    return RULES["Gat_b"] if w_left == w_right else max(RULES["Gat_b"], RULES["Act_c"] + RULES["Gat_d"])


def contact_rows(interval, edge, grow, keep=None):
    """Contact rows inside interval, from the aligned edge outwards, each inside keep if given."""
    low, high = interval[0] + RULES["Cnt_c"], interval[1] - RULES["Cnt_c"]
    if keep:
        low, high = max(low, keep[0]), min(high, keep[1])
    rows = []
    if grow > 0:
        y = low
        while y + CONTACT <= high:
            rows.append((y, y + CONTACT))
            y += ROW_PITCH
    else:
        y = high
        while y - CONTACT >= low:
            rows.append((y - CONTACT, y))
            y -= ROW_PITCH
    return rows


def draw_strip(drawing, devices, gates, contacts, edge, grow, keep=None, pads=None):
    """One strip of shared diffusion.

    devices[i] has its gate centred at gates[i]. contacts[j] is the centre of node j's contact column,
    or None for a node that two series devices share uncontacted; node j lies left of gate j. keep gives
    the y interval that node j's contact rows must lie in, and pads a taller Activ pad for node j. Returns
    the contact rows of every contacted node.
    """
    if len(contacts) != len(devices) + 1 or len(gates) != len(devices):
        raise PairedrailError("a strip needs one gate per device and one node more")
    if contacts[0] is None or contacts[-1] is None:
        raise PairedrailError("both ends of a strip must be contacted")
    edges = [(x - half(d.l), x - half(d.l) + d.l) for x, d in zip(gates, devices)]
    keep = keep or {}
    pads = pads or {}
    rows = {}

    # channels and end caps
    for (left, right), device in zip(edges, devices):
        low, high = span(edge, grow, device.w)
        drawing.box("Activ", left, low, right, high)
        drawing.box("GatPoly", left, low - RULES["Gat_c"], right, high + RULES["Gat_c"])

    # nodes
    inset = RULES["Gat_d"]
    for j, x in enumerate(contacts):
        before = devices[j - 1] if j > 0 else None
        after = devices[j] if j < len(devices) else None
        beside = [d for d in (before, after) if d]
        end = CONTACT // 2 + RULES["Cnt_c"]
        left = edges[j - 1][1] if before else x - end
        right = edges[j][0] if after else x + end
        if x is None:
            if right - left < gap(before.w, after.w):
                raise PairedrailError(f"{before.name} and {after.name} are too close for the node they share")
        else:
            pad = max(pad_height([d.w for d in beside]), pads.get(j, 0))
            for side, device in ((left, before), (right, after)):
                if device and abs(x - side) < CONTACT // 2 + contact_offset(device.w, pad):
                    raise PairedrailError(f"contact column at {x} nm is too close to {device.name}")
        narrow = min(beside, key=lambda d: d.w)
        _activ(drawing, left, right, span(edge, grow, narrow.w))
        for device in beside:
            if device.w > narrow.w:
                x0, x1 = (left, right - inset) if device is before else (left + inset, right)
                _activ(drawing, x0, x1, span(edge, grow, device.w))
        if x is None:
            continue
        interval = span(edge, grow, pad)
        if pad > narrow.w:
            _activ(drawing, left + inset if before else left, right - inset if after else right, interval)
        rows[j] = contact_rows(interval, edge, grow, keep.get(j))
        if not rows[j]:
            raise PairedrailError(f"no contact fits node {j} of the strip at {x} nm")
        for y0, y1 in rows[j]:
            drawing.box("Cont", x - CONTACT // 2, y0, x + CONTACT // 2, y1)
    return rows


def _activ(drawing, x0, x1, interval):
    drawing.box("Activ", x0, interval[0], x1, interval[1])


# WELLS AND TIES

def draw_ties(drawing, width, vss, vdd):
    """A p+ substrate tie under the VSS rail and an n+ well tie under the VDD rail, y at the rails' centres."""
    half, tie = CONTACT // 2, TIE_HEIGHT // 2
    for centre in (vss, vdd):
        drawing.box("Activ", 0, centre - tie, width, centre + tie)
        for x in range(TIE_PITCH // 2, width, TIE_PITCH):
            drawing.box("Cont", x - half, centre - half, x + half, centre + half)
    implant = tie + RULES["pSD_c1"]
    drawing.box("pSD", -IMPLANT_OVERHANG, vss - implant, width + IMPLANT_OVERHANG, vss + implant)


def draw_wells(drawing, width, vdd, bottom):
    """NWell from bottom over the PMOS half and the well tie, pSD over the PMOS strip."""
    well_top = vdd + TIE_HEIGHT // 2 + RULES["NW_e"]
    overhang = RULES["NW_e"]
    drawing.box("NWell", -overhang, bottom, width + overhang, well_top)
    p_bottom = bottom + RULES["NW_c"]
    drawing.box(
        "pSD",
        -IMPLANT_OVERHANG,
        p_bottom - RULES["pSD_i"],
        width + IMPLANT_OVERHANG,
        vdd - TIE_HEIGHT // 2 - RULES["pSD_d1"],
    )
