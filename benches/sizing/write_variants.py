import argparse
import string
import sys
from dataclasses import MISSING, dataclass, fields
from itertools import count
from pathlib import Path

from pairedrail import cells, files
from pairedrail.errors import PairedrailError

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = ROOT / "benches" / "sizing" / "variants"
COMMAND = ".venv/bin/python benches/sizing/write_variants.py"
WRITTEN = "* Written by benches/sizing/write_variants.py ({command} {name}); do not edit."
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
BULK = {PMOS: "VDD", NMOS: "VSS"}
COPIES = string.ascii_uppercase
FAMILY = ("bl_buf", "bl_nand2", "bl_mux2")
END_UM = 0.34  # the kit's diffusion length in sg13_lv_pmos at an end contact
SHARED_UM = 0.38  # and at a contact shared by two fingers

TITLES = {
    "bl_buf": "Boost Logic buffer",
    "bl_nand2": "Boost Logic NAND2",
    "bl_mux2": "Boost Logic two-input multiplexer",
}

# LOGIC TERMS
# Per output rail, the gates of each pull-up (PMOS) and pull-down (NMOS) term from the supply end. In
# bl_mux2 the select comes first and the data input second.
TERMS = {
    "bl_buf": {
        "X": {"up": (("A_N",),), "down": (("A_N",),)},
        "X_N": {"up": (("A",),), "down": (("A",),)},
    },
    "bl_nand2": {
        "Y": {"up": (("A",), ("B",)), "down": (("A", "B"),)},
        "Y_N": {"up": (("A_N", "B_N"),), "down": (("A_N",), ("B_N",))},
    },
    "bl_mux2": {
        "X": {"up": (("S_N", "A1_N"), ("S", "A0_N")), "down": (("S", "A1_N"), ("S_N", "A0_N"))},
        "X_N": {"up": (("S_N", "A1"), ("S", "A0")), "down": (("S", "A1"), ("S_N", "A0"))},
    },
}


# STAGE PARAMETERS
# Sizes are (W, L) in nm.

@dataclass(frozen=True)
class Stage:
    form: str  # class, banks or first
    p_data: tuple  # Logic PMOS data devices
    header: tuple
    n_data: tuple  # Logic NMOS data devices
    footer: tuple
    boost_p: tuple  # Boost PMOS pair
    boost_n: tuple  # Boost NMOS pair
    title: str = None  # after the master's name, when not the function's own
    p_chains: int = 1  # per term
    n_chains: int = 1
    p_order: str = "12"  # the term's gates from the supply end, by their place in TERMS
    n_order: str = "12"
    header_at: str = "rail"  # or supply, when the chain has a header of its own
    headers: int = 0  # a bank of headers per rail that every pull-up chain hangs from, or none
    footers: int = 0
    shared_banks: bool = False  # one header bank and one footer bank for both rails
    header_nmos: tuple = None  # an NMOS on the complement clock beside each header
    footer_pmos: tuple = None  # a PMOS on the boost clock beside each footer
    nmos_up: tuple = None  # (chains per term, size) of NMOS pull-up chains on the complement gates
    pmos_down: tuple = None  # the same for PMOS pull-down chains
    bank_caps: tuple = None  # (NMOS on the header bank's node, PMOS on the footer bank's node), as MOS capacitors
    equaliser: tuple = None  # (single or pair, size) of NMOS between the rails
    boost_p_series: tuple = None  # a series PMOS on the complement clock, or a plain pair
    boost_p_copies: int = 1
    boost_n_series: tuple = None  # a series NMOS on the boost clock, or a plain pair
    boost_n_copies: int = 1
    boost_gate: tuple = None  # (NMOS on the boost clock, PMOS on the complement clock) from the pair's drains to the rail
    boost_p_stack: int = 1  # devices in series per Boost PMOS (first form)
    boost_n_stack: int = 1
    shared_header_drain: bool = False  # each header's drain that of half a two-finger device


# VARIANTS
# Each variant names its base and what it changes. Keys that name a function change that function's masters
# only; other keys change every function that the variant holds.

VARIANTS = {
    # the class of the layout generator
    "r19": {
        "functions": FAMILY, "form": "class", "p_chains": 3, "p_data": (400, 130), "header": (600, 130),
        "n_data": (500, 250), "footer": (500, 300), "boost_p": (150, 140), "boost_n": (250, 130),
        "boost_n_series": (500, 130), "boost_n_copies": 2, "bl_buf": {"p_chains": 1},
    },
    "r19_n2": {"base": "r19", "functions": ("bl_mux2",), "n_chains": 2},
    "r19_nl13": {"base": "r19", "functions": ("bl_mux2",), "n_data": (500, 130), "footer": (500, 130)},
    "r19_selout": {"base": "r19", "functions": ("bl_mux2",), "p_order": "21", "n_order": "21"},
    "r19_bpp30": {"base": "r19", "functions": ("bl_mux2",), "boost_p": (300, 130)},
    "r19_bpc30": {"base": "r19", "functions": ("bl_mux2",), "boost_p": (300, 130), "boost_p_series": (600, 130)},
    "r19_bpc30x2": {"base": "r19_bpc30", "boost_p_copies": 2},
    "p1w60": {"base": "r19", "functions": ("bl_mux2",), "p_chains": 1, "p_data": (600, 130)},
    "p2w40": {"base": "r19", "functions": ("bl_mux2",), "p_chains": 2},
    "p2w60": {"base": "r19", "functions": ("bl_mux2",), "p_chains": 2, "p_data": (600, 130)},
    "p3w60": {"base": "r19", "p_data": (600, 130)},
    "p4w40": {"base": "r19", "functions": ("bl_mux2",), "p_chains": 4},
    "p4w60": {"base": "p3w60", "functions": ("bl_mux2",), "p_chains": 4},
    "p3w60_pselout": {"base": "p3w60", "functions": ("bl_mux2",), "p_order": "21"},
    "p3w60_nselout": {"base": "p3w60", "functions": ("bl_mux2",), "n_order": "21"},
    "p3w60_selout": {"base": "p3w60", "functions": ("bl_mux2",), "p_order": "21", "n_order": "21"},
    "p3w60_lnl13": {"base": "p3w60", "functions": ("bl_mux2",), "n_data": (500, 130)},
    "p3w60_lnl20": {"base": "p3w60", "functions": ("bl_mux2",), "n_data": (500, 200)},
    "p3w60_lnl30": {"base": "p3w60", "functions": ("bl_mux2",), "n_data": (500, 300)},
    "p3w60_lnl40": {"base": "p3w60", "functions": ("bl_mux2",), "n_data": (500, 400)},
    "p3w60_fnl13": {"base": "p3w60", "functions": ("bl_mux2",), "footer": (500, 130)},
    "p3w60_fnl25": {"base": "p3w60", "functions": ("bl_mux2",), "footer": (500, 250)},
    "p3w60_fnl40": {"base": "p3w60", "functions": ("bl_mux2",), "footer": (500, 400)},
    "p3w60_fnl50": {"base": "p3w60", "functions": ("bl_mux2",), "footer": (500, 500)},
    "p3w60_lnw30": {"base": "p3w60", "functions": ("bl_mux2",), "n_data": (300, 250)},
    "p3w60_fnw30": {"base": "p3w60", "functions": ("bl_mux2",), "footer": (300, 300)},
    "p3w60_hpw50": {"base": "p3w60", "functions": ("bl_mux2",), "header": (500, 130)},
    "p3w60_p2n2": {"base": "p3w60", "functions": ("bl_mux2",), "p_chains": 2, "n_chains": 2},
    "p3w60_bpl13": {"base": "p3w60", "functions": ("bl_mux2",), "boost_p": (150, 130)},
    "p3w60_bnx1": {"base": "p3w60", "functions": ("bl_mux2",), "boost_n_copies": 1},
    "p3w60_bnx3": {"base": "p3w60", "functions": ("bl_mux2",), "boost_n_copies": 3},
    "p3w60_bn50x1": {"base": "p3w60", "functions": ("bl_mux2",), "boost_n": (500, 130), "boost_n_copies": 1},
    "p3w60_bn50x3": {"base": "p3w60", "functions": ("bl_mux2",), "boost_n": (500, 130), "boost_n_copies": 3},
    "p3w60_bns30": {"base": "p3w60", "functions": ("bl_mux2",), "boost_n_series": (300, 130)},
    "p3w60_bnl20": {"base": "p3w60", "functions": ("bl_mux2",), "boost_n": (250, 200)},
    "p3w60_bnl25": {"base": "p3w60", "functions": ("bl_mux2",), "boost_n": (250, 250)},
    "p3w60_bnsl30": {"base": "p3w60", "functions": ("bl_mux2",), "boost_n_series": (500, 300)},
    "p3w60_bnsl50": {"base": "p3w60", "functions": ("bl_mux2",), "boost_n_series": (500, 500)},
    "p3w60_bnl30": {"base": "p3w60", "functions": ("bl_mux2",), "boost_n": (250, 300), "boost_n_series": (500, 300)},
    "p3w60_nl30": {
        "base": "p3w60", "functions": ("bl_mux2",), "n_data": (500, 300), "boost_n": (250, 300),
        "boost_n_series": (500, 300),
    },
    "p3w60_bpc30": {"base": "p3w60", "functions": ("bl_mux2",), "boost_p": (300, 130), "boost_p_series": (600, 130)},
    "p3w60_bwide": {
        "base": "p3w60_bpc30", "boost_p_copies": 2, "boost_n": (300, 130), "boost_n_copies": 3,
    },
    "b1": {"base": "p3w60", "functions": ("bl_mux2",), "boost_n": (150, 130)},
    "b1_bnx1": {"base": "b1", "boost_n_copies": 1},
    "b1_bns30": {"base": "b1", "boost_n_series": (300, 130)},
    "b1_bns30x1": {"base": "b1", "boost_n_series": (300, 130), "boost_n_copies": 1},
    "b1_bpc15": {"base": "b1", "boost_p": (150, 130), "boost_p_series": (150, 130)},
    "b1_bpc30": {"base": "b1", "boost_p": (150, 130), "boost_p_series": (300, 130)},
    "b1_fnw40": {"base": "b1", "footer": (400, 300)},
    "b1_lnw40": {"base": "b1", "n_data": (400, 250)},
    "b1_fnl25": {"base": "b1", "footer": (500, 250)},
    "b1_lnl20": {"base": "b1", "n_data": (500, 200)},
    "b1_bnl20": {"base": "b1", "boost_n": (150, 200)},
    "b1_bnplain": {"base": "b1", "boost_n_series": None},
    "b2": {"base": "b1", "functions": FAMILY, "boost_n_copies": 3},
    "b2_bnx4": {"base": "b2", "functions": ("bl_mux2",), "boost_n_copies": 4},
    "b2_bns40": {"base": "b2", "functions": ("bl_mux2",), "boost_n_series": (400, 130)},
    "b2_lpw50": {"base": "b2", "functions": ("bl_mux2",), "p_data": (500, 130)},
    "b2_nw40": {"base": "b2", "functions": ("bl_mux2",), "n_data": (400, 250), "footer": (400, 300)},
    "b2_bnl18": {"base": "b2", "functions": ("bl_mux2",), "boost_n": (150, 180)},
    "b2_bnsl20": {"base": "b2", "functions": ("bl_mux2",), "boost_n_series": (500, 200)},
    "b2_buf_p2": {"base": "b2", "functions": ("bl_buf",), "p_chains": 2},
    "b2_buf_p2n2": {"base": "b2", "functions": ("bl_buf",), "p_chains": 2, "n_chains": 2},
    "b2_buf_p3": {"base": "b2", "functions": ("bl_buf",), "p_chains": 3},
    # probes on b2's bl_mux2
    "b2_hdrain": {"base": "b2", "functions": ("bl_mux2",), "shared_header_drain": True},
    "b2_bnplain": {"base": "b2", "functions": ("bl_mux2",), "boost_n_series": None},
    # the first bl_buf
    "first_guess": {
        "functions": ("bl_buf",), "form": "first", "title": "first sizes of the plain Boost pair",
        "p_data": (500, 130), "header": (500, 130), "n_data": (300, 130), "footer": (300, 130),
        "boost_p": (150, 500), "boost_n": (150, 500),
    },
    "plain_min": {
        "base": "first_guess", "title": "minimum-length plain Boost pair", "p_data": (650, 130),
        "header": (1000, 130), "n_data": (150, 250), "footer": (450, 300), "boost_p": (150, 130), "boost_n": (150, 130),
    },
    "stack2": {
        "base": "first_guess", "title": "Boost pair of two-device stacks", "header": (1000, 130),
        "n_data": (200, 250), "footer": (300, 300), "boost_p": (150, 130), "boost_n": (150, 130),
        "boost_p_stack": 2, "boost_n_stack": 2,
    },
    "stack3n": {
        "base": "stack2", "title": "Boost pair with three-device NMOS stacks", "boost_n": (200, 130), "boost_n_stack": 3,
    },
    # outside the class: bl_mux2 of its own beside b2's bl_buf and bl_nand2
    "o_hn": {"base": "b2", "bl_mux2": {"form": "banks", "header_nmos": (500, 130)}},
    "o_hn30": {"base": "o_hn", "bl_mux2": {"header_nmos": (500, 300)}},
    "o_fp": {"base": "b2", "bl_mux2": {"form": "banks", "footer_pmos": (600, 130)}},
    "o_hnfp": {"base": "o_hn", "bl_mux2": {"footer_pmos": (600, 130)}},
    "o_nup": {"base": "b2", "bl_mux2": {"form": "banks", "nmos_up": (1, (500, 130))}},
    "o_nup25": {"base": "o_nup", "bl_mux2": {"nmos_up": (1, (500, 250))}},
    "o_nup2": {"base": "o_nup", "bl_mux2": {"nmos_up": (2, (500, 130))}},
    "o_pdn": {"base": "b2", "bl_mux2": {"form": "banks", "pmos_down": (1, (600, 130))}},
    "o_hvlh": {"base": "b2", "bl_mux2": {"form": "banks", "header_at": "supply"}},
    "o_dsel": {"base": "b2", "bl_mux2": {"form": "banks", "p_order": "21"}},
    "o_shh3": {"base": "b2", "bl_mux2": {"form": "banks", "headers": 3}},
    "o_shh6": {"base": "o_shh3", "bl_mux2": {"headers": 6}},
    "o_shh6ds": {"base": "o_shh6", "bl_mux2": {"p_order": "21"}},
    "o_shh9": {"base": "o_shh3", "bl_mux2": {"headers": 9}},
    "o_shh12": {"base": "o_shh3", "bl_mux2": {"headers": 12}},
    "o_shh6p2": {"base": "o_shh6", "bl_mux2": {"p_chains": 2}},
    "o_shh6p4": {"base": "o_shh6", "bl_mux2": {"p_chains": 4}},
    "o_shh4p2": {"base": "o_shh3", "bl_mux2": {"headers": 4, "p_chains": 2}},
    "o_shh12p1": {"base": "o_shh12", "bl_mux2": {"p_chains": 1}},
    "o_shh12p2": {"base": "o_shh12", "bl_mux2": {"p_chains": 2}},
    "o_shh16p2": {"base": "o_shh12p2", "bl_mux2": {"headers": 16}},
    "o_shh20p2": {"base": "o_shh12p2", "bl_mux2": {"headers": 20}},
    "o_shh6sf2": {"base": "o_shh6", "bl_mux2": {"footers": 2}},
    "o_shh6sf4": {"base": "o_shh6", "bl_mux2": {"footers": 4}},
    "o_shh12sf4": {"base": "o_shh12", "bl_mux2": {"footers": 4}},
    "o_shh12p2sf4": {"base": "o_shh12p2", "bl_mux2": {"footers": 4}},
    "o_shh12p2sf4l13": {"base": "o_shh12p2sf4", "bl_mux2": {"footer": (500, 130)}},
    "o_shh12p2sf6": {"base": "o_shh12p2", "bl_mux2": {"footers": 6}},
    "o_shh12p2sf6ds": {"base": "o_shh12p2sf6", "bl_mux2": {"p_order": "21", "n_order": "21"}},
    "o_shh16p2sf8": {"base": "o_shh12p2", "bl_mux2": {"headers": 16, "footers": 8}},
    "o_shh20p2sf10": {"base": "o_shh12p2", "bl_mux2": {"headers": 20, "footers": 10}},
    "o_shh20p2sf10l13": {"base": "o_shh20p2sf10", "bl_mux2": {"n_data": (500, 130)}},
    "o_shh20p2sf10n2": {"base": "o_shh20p2sf10", "bl_mux2": {"n_chains": 2}},
    "o_shh20p1sf10": {"base": "o_shh20p2sf10", "bl_mux2": {"p_chains": 1}},
    "o_shh20p3sf10": {"base": "o_shh20p2sf10", "bl_mux2": {"p_chains": 3}},
    "o_shh24p2sf12": {"base": "o_shh12p2", "bl_mux2": {"headers": 24, "footers": 12}},
    "o_sr6p2sf3": {"base": "o_shh12p2", "bl_mux2": {"headers": 6, "footers": 3, "shared_banks": True}},
    "o_sr12p2sf6": {"base": "o_shh12p2sf6", "bl_mux2": {"shared_banks": True}},
    "o_res12c1": {"base": "o_shh12p2sf6", "bl_mux2": {"bank_caps": ((500, 1000), (600, 1000))}},
    "o_res12c2": {"base": "o_shh12p2sf6", "bl_mux2": {"bank_caps": ((500, 2000), (600, 2000))}},
    "o_eqpair": {"base": "o_shh12p2sf6", "bl_mux2": {"equaliser": ("pair", (500, 130))}},
    "o_eqc": {"base": "o_shh12p2sf6", "bl_mux2": {"equaliser": ("single", (150, 1000))}},
    "o_eqc05": {"base": "o_eqc", "bl_mux2": {"equaliser": ("single", (150, 500))}},
    "o_eqc20": {"base": "o_eqc", "bl_mux2": {"equaliser": ("single", (150, 2000))}},
    "o_b2eqc": {"base": "b2", "bl_mux2": {"form": "banks", "equaliser": ("single", (150, 1000))}},
    "o_bser": {"base": "o_shh12p2sf6", "bl_mux2": {"boost_gate": ((500, 130), (600, 130))}},
    "o_fam12": {
        "base": "o_shh12p2sf6",
        "bl_nand2": {"form": "banks", "headers": 12, "footers": 6, "p_chains": 2},
        "bl_buf": {"form": "banks", "headers": 8, "footers": 4, "p_chains": 3},
    },
}


def base(name):
    found = VARIANTS[name].get("base")
    if found is not None and found not in VARIANTS:
        raise PairedrailError(f"variant {name}: its base {found} is no variant")
    return found


def functions(name):
    entry = VARIANTS[name]
    return entry["functions"] if "functions" in entry else functions(base(name))


def parameters(name, function):
    """A function's stage in a variant as a dict: its base's, with the variant's changes."""
    entry = VARIANTS[name]
    found = parameters(base(name), function) if base(name) else {}
    found.update({key: value for key, value in entry.items() if key not in ("base", "functions", *FAMILY)})
    found.update(entry.get(function, {}))
    return found


def stage(name, function):
    found = parameters(name, function)
    unknown = sorted(set(found) - {field.name for field in fields(Stage)})
    if unknown:
        raise PairedrailError(f"no stage parameter {', '.join(unknown)}")
    missing = [field.name for field in fields(Stage) if field.default is MISSING and field.name not in found]
    if missing:
        raise PairedrailError(f"no {', '.join(missing)}")
    return check(Stage(**found))


def check(stage):
    """The stage, if its writer can draw it."""
    problems = []
    if stage.form not in WRITERS:
        problems.append(f"no stage form '{stage.form}' (forms: {', '.join(WRITERS)})")
    for key in ("p_order", "n_order"):
        if sorted(getattr(stage, key)) != ["1", "2"]:
            problems.append(f"{key} '{getattr(stage, key)}' is not 12 or 21")
    if stage.header_at not in ("rail", "supply"):
        problems.append(f"header_at '{stage.header_at}' is neither rail nor supply")
    for key in ("p_chains", "n_chains", "boost_p_copies", "boost_n_copies", "boost_p_stack", "boost_n_stack"):
        if not 1 <= getattr(stage, key) <= len(COPIES):
            problems.append(f"{key} {getattr(stage, key)} is outside 1 to {len(COPIES)}")
    outside = [key for key in OUTSIDE if getattr(stage, key) not in (None, 0, False, "rail")]
    if outside and stage.form != "banks":
        problems.append(f"only the banks form draws {', '.join(outside)}")
    if stage.form != "first" and max(stage.boost_p_stack, stage.boost_n_stack) > 1:
        problems.append("only the first form draws stacked Boost devices")
    if (stage.shared_banks or stage.bank_caps) and not (stage.headers and stage.footers):
        problems.append("shared banks and bank capacitors need a header bank and a footer bank")
    if (stage.header_nmos and stage.headers) or (stage.footer_pmos and stage.footers):
        problems.append("a device beside each header or footer needs chains with their own")
    if not isinstance(stage.shared_header_drain, bool):
        problems.append(f"shared_header_drain {stage.shared_header_drain!r} is neither True nor False")
    elif stage.shared_header_drain and stage.form != "class":
        problems.append("only the class form draws shared_header_drain")
    if stage.equaliser and stage.equaliser[0] not in ("single", "pair"):
        problems.append(f"equaliser '{stage.equaliser[0]}' is neither single nor pair")
    if problems:
        raise PairedrailError("; ".join(problems))
    return stage


# NETLIST

def dimensions(w_l):
    w, l = w_l
    if w % 10 or l % 10:
        raise PairedrailError(f"w={w} nm l={l} nm is off the 10 nm steps that the files print")
    return f"w={w / 1000:.2f}u l={l / 1000:.2f}u"


def shared_drain(w_l):
    """The source of a one-finger device and the drain of half a two-finger one."""
    w = w_l[0] / 1000
    return f"as={w * END_UM:.4g}p ad={w * SHARED_UM / 2:.4g}p ps={2 * (w + END_UM):.4g}u pd={w + SHARED_UM:.4g}u"


class Netlist:
    def __init__(self):
        self.lines = []
        self.count = {PMOS: 0, NMOS: 0}

    def comment(self, text):
        self.lines.append(f"* {text}")

    def add(self, model, d, g, s, w_l, number=None, diffusion=None):
        if number is None:
            self.count[model] += 1
            number = self.count[model]
        letter = "P" if model == PMOS else "N"
        line = f"X{letter}{number} {d} {g} {s} {BULK[model]} {model} {dimensions(w_l)} ng=1 m=1"
        self.lines.append(f"{line} {diffusion}" if diffusion else line)

    def run(self, model, ends, devices):
        """A chain from ends[0] to ends[-1], each device's source on the end before it."""
        for k, (gate, w_l) in enumerate(devices):
            self.add(model, ends[k + 1], gate, ends[k], w_l)


def chain(term, order, data, clock=None, clock_at="rail"):
    """(gate, size) of each device of a chain from its supply end."""
    devices = [(term[int(place) - 1], data) for place in order if int(place) <= len(term)]
    if clock:
        devices.insert(0 if clock_at == "supply" else len(devices), clock)
    return devices


# THE CLASS
# Every chain has its own header (or footer) next to the rail. PMOS chains are listed from VLH and NMOS
# chains from the rail, and internal nodes are named after the rail, the term, the copy and the place.

def write_class(net, function, stage, boost, complement):
    diffusion = shared_drain(stage.header) if stage.shared_header_drain else None
    for rail in function.outputs:
        net.comment(f"LOGIC STAGE, {rail} RAIL")
        terms = TERMS[function.name][rail]
        for t, term in enumerate(terms["up"], 1):
            for copy in COPIES[:stage.p_chains]:
                devices = chain(term, stage.p_order, stage.p_data)
                ends = ["VLH", *(f"{rail}U{t}{copy}{k}" for k in range(1, len(devices) + 1))]
                net.run(PMOS, ends, devices)
                net.add(PMOS, rail, boost, ends[-1], stage.header, diffusion=diffusion)
        for t, term in enumerate(terms["down"], 1):
            for copy in COPIES[:stage.n_chains]:
                devices = chain(term, stage.n_order, stage.n_data, (complement, stage.footer))[::-1]
                ends = [rail, *(f"{rail}D{t}{copy}{k}" for k in range(len(devices) - 1)), "VLL"]
                for k, (gate, w_l) in enumerate(devices):
                    net.add(NMOS, ends[k], gate, ends[k + 1], w_l)
    write_boost(net, function, stage, boost, complement, rail_tag=lambda rail: rail)


# OUTSIDE THE CLASS
# Chains may hang from a bank of headers or footers, carry extra devices, or run to the other supply.
# Every chain is listed from its supply end, and internal nodes are numbered through the master.

def write_banks(net, function, stage, boost, complement):
    numbers = count(1)
    banks = {}

    def bank(model, many, clock, w_l, supply, prefix):
        if not many:
            return supply
        if model not in banks or not stage.shared_banks:
            banks[model] = f"{prefix}I{next(numbers)}"
            for _ in range(many):
                net.add(model, banks[model], clock, supply, w_l)
        return banks[model]

    def hang(model, start, rail, devices, beside=None):
        ends = [start, *(f"{rail}I{next(numbers)}" for _ in devices[1:]), rail]
        net.run(model, ends, devices)
        if beside:
            # in parallel with the chain's own clocked device
            k = [gate for gate, _ in devices].index((boost, complement)[model == NMOS])
            net.add(beside[0], ends[k + 1], beside[1], ends[k], beside[2])

    for rail in function.outputs:
        net.comment(f"LOGIC STAGE, {rail} RAIL")
        terms = TERMS[function.name][rail]
        top = bank(PMOS, stage.headers, boost, stage.header, "VLH", "H" if stage.shared_banks else rail)
        for term in terms["up"]:
            for _ in range(stage.p_chains):
                clock = None if stage.headers else (boost, stage.header)
                beside = stage.header_nmos and (NMOS, complement, stage.header_nmos)
                hang(PMOS, top, rail, chain(term, stage.p_order, stage.p_data, clock, stage.header_at), beside)
        bottom = bank(NMOS, stage.footers, complement, stage.footer, "VLL", "F" if stage.shared_banks else rail)
        for term in terms["down"]:
            for _ in range(stage.n_chains):
                clock = None if stage.footers else (complement, stage.footer)
                beside = stage.footer_pmos and (PMOS, boost, stage.footer_pmos)
                hang(NMOS, bottom, rail, chain(term, stage.n_order, stage.n_data, clock), beside)

        # chains of the other type on the complement gates
        if stage.nmos_up:
            chains, w_l = stage.nmos_up
            for term in terms["up"]:
                for _ in range(chains):
                    gates = [function.complement[gate] for gate in term]
                    hang(NMOS, "VLH", rail, chain(gates, stage.p_order, w_l, (complement, w_l)))
        if stage.pmos_down:
            chains, w_l = stage.pmos_down
            for term in terms["down"]:
                for _ in range(chains):
                    gates = [function.complement[gate] for gate in term]
                    hang(PMOS, "VLL", rail, chain(gates, stage.n_order, w_l, (boost, w_l)))
        if stage.bank_caps:
            net.add(NMOS, "VSS", top, "VSS", stage.bank_caps[0])
            net.add(PMOS, "VDD", bottom, "VDD", stage.bank_caps[1])

    if stage.equaliser:
        kind, w_l = stage.equaliser
        first, second = function.outputs
        net.comment("EQUALISER")
        if kind == "pair":
            net.add(NMOS, "EQ", boost, first, w_l)
            net.add(NMOS, second, complement, "EQ", w_l)
        else:
            net.add(NMOS, second, complement, first, w_l)
    write_boost(net, function, stage, boost, complement, rail_tag=lambda rail: rail.replace("_", ""))


# BOOST STAGE
# Per rail, the PMOS side and then the NMOS side, each copy with an internal node of its own.

def write_boost(net, function, stage, boost, complement, rail_tag):
    net.comment("BOOST STAGE")
    for r, rail in enumerate(function.outputs):
        other, tag = function.outputs[1 - r], rail_tag(rail)
        drain = f"BD{tag}" if stage.boost_gate else rail
        for copy in COPIES[:stage.boost_p_copies]:
            if stage.boost_p_series:
                net.add(PMOS, drain, other, f"BP{tag}{copy}", stage.boost_p)
                net.add(PMOS, f"BP{tag}{copy}", complement, boost, stage.boost_p_series)
            else:
                net.add(PMOS, drain, other, boost, stage.boost_p)
        for copy in COPIES[:stage.boost_n_copies]:
            if stage.boost_n_series:
                net.add(NMOS, drain, other, f"BN{tag}{copy}", stage.boost_n)
                net.add(NMOS, f"BN{tag}{copy}", boost, complement, stage.boost_n_series)
            else:
                net.add(NMOS, drain, other, complement, stage.boost_n)
        if stage.boost_gate:
            net.add(NMOS, rail, boost, drain, stage.boost_gate[0])
            net.add(PMOS, rail, complement, drain, stage.boost_gate[1])


# THE FIRST BL_BUF
# One chain per network. The first schematics numbered the X_N half's Logic devices from the rail end, and
# each Boost device may be a stack of equal devices, numbered across the two rails.

def write_first(net, function, stage, boost, complement):
    rails = function.outputs
    for r, rail in enumerate(rails):
        (up,), (down,) = TERMS[function.name][rail]["up"], TERMS[function.name][rail]["down"]
        if len(up) != 1 or len(down) != 1:
            raise PairedrailError(f"{function.name}: the first form draws one input per network only")
        supply_end, rail_end = (2 * r + 1, 2 * r + 2) if r % 2 == 0 else (2 * r + 2, 2 * r + 1)
        net.comment(f"LOGIC STAGE, {rail} RAIL")
        net.add(PMOS, f"N{r + 1}", up[0], "VLH", stage.p_data, supply_end)
        net.add(PMOS, rail, boost, f"N{r + 1}", stage.header, rail_end)
        net.add(NMOS, rail, complement, f"M{r + 1}", stage.footer, rail_end)
        net.add(NMOS, f"M{r + 1}", down[0], "VLL", stage.n_data, supply_end)

    stacked = max(stage.boost_p_stack, stage.boost_n_stack) > 1
    net.comment("BOOST STAGE, EVERY DEVICE A SERIES STACK" if stacked else "BOOST STAGE")
    first = 2 * len(rails) + 1
    for model, depth, w_l, clock in ((PMOS, stage.boost_p_stack, stage.boost_p, boost),
                                      (NMOS, stage.boost_n_stack, stage.boost_n, complement)):
        letter = "P" if model == PMOS else "N"
        for r, rail in enumerate(rails):
            ends = [rail, *(f"{letter}{first + r}{COPIES[k]}" for k in range(depth - 1)), clock]
            for k in range(depth):
                net.add(model, ends[k], rails[1 - r], ends[k + 1], w_l, first + r + len(rails) * k)


WRITERS = {"class": write_class, "banks": write_banks, "first": write_first}
OUTSIDE = ("header_at", "headers", "footers", "shared_banks", "header_nmos", "footer_pmos", "nmos_up", "pmos_down",
           "bank_caps", "equaliser", "boost_gate")


def master_text(name, function_name, master):
    function = cells.function(function_name)
    boost, complement = function.masters[master]
    net = Netlist()
    try:
        found = stage(name, function_name)
        WRITERS[found.form](net, function, found, boost, complement)
    except PairedrailError as error:
        raise PairedrailError(f"variant {name}, {master}: {error}") from None
    lines = [
        f"* {master}: {found.title or TITLES[function_name]}, boosts on {boost}",
        WRITTEN.format(command=COMMAND, name=name),
        f".subckt {master} {' '.join(function.ports)}",
        *net.lines,
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def variant_files(name, folder=FOLDER):
    """The text of every file of a variant, by its path."""
    return {
        folder / name / f"{master}.spice": master_text(name, function, master)
        for function in functions(name)
        for master in cells.function(function).masters
    }


def fail(message):
    print(f"write_variants: {message}", file=sys.stderr)
    sys.exit(2)


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main():
    parser = argparse.ArgumentParser(description="Write the schematics of the sizing variants.")
    parser.add_argument("names", nargs="*", metavar="NAME", help="variants to write, all by default")
    parser.add_argument("--check", action="store_true", help="write nothing, list every file that differs")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="where the variant folders are")
    args = parser.parse_args()
    unknown = [name for name in args.names if name not in VARIANTS]
    if unknown:
        fail(f"no variant {', '.join(unknown)} (variants: {', '.join(VARIANTS)})")
    if not args.folder.is_dir():
        fail(f"folder {args.folder} does not exist")

    # every text before the first file is written
    try:
        written = {}
        for name in args.names or VARIANTS:
            written.update(variant_files(name, args.folder.resolve()))
    except PairedrailError as error:
        fail(str(error))

    differ = [path for path, text in written.items() if not path.is_file() or path.read_text() != text]
    if args.check:
        for path in differ:
            print(f"differs: {shown(path)}")
        print(f"{len(written) - len(differ)} of {len(written)} files as the script writes them")
        sys.exit(1 if differ else 0)
    for path in differ:
        path.parent.mkdir(exist_ok=True)
        files.replace(path, written[path])
    print(f"wrote {len(differ)} of {len(written)} files, {len(written) - len(differ)} were already as written")


if __name__ == "__main__":
    main()
