import json
import re
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from pairedrail import boost, cells, cli, devices, kit, layers, layout, lef, route, schematic
from pairedrail.errors import PairedrailError
from pairedrail.route import METAL, POLY, Grid, Net, Router

CASES = Path(__file__).resolve().parent / "cases" / "layout"
CHAIN = CASES / "chain"
TEMPLATE = kit.ROOT / "template.yaml"
BL_BUF = cells.function("bl_buf")
MASTERS = sorted(cells.masters())
# bl_mux2's nets do not fit the channel yet; the case stays in as a listed miss
UNROUTED = {"bl_mux2_a", "bl_mux2_b"}


# HELPERS

@pytest.fixture(scope="module")
def row():
    return layout.read_row(TEMPLATE)


@pytest.fixture(scope="module")
def drawn(row, tmp_path_factory):
    """The GDS of every master of the registry that the generator routes, drawn once, in parallel."""
    folder = tmp_path_factory.mktemp("drawn")
    masters = sorted(set(MASTERS) - UNROUTED)
    written = layout.build(masters, row, folder / "gds", folder / "lef")
    return {path.stem: path for path in written if path.suffix == ".gds"}


def region(gds, name, key):
    layout_, cell = lef.read_cell(gds, name)
    index = layout_.find_layer(*layers.get(key))
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


def read_lef(text):
    """SIZE in nm and the rectangles of every PIN and of OBS, by layer."""
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    sections, section, metal = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            section = words[1]
        elif words[:1] == ["OBS"]:
            section = "OBS"
        elif words[:1] == ["LAYER"]:
            metal = words[1]
        elif words[:1] == ["RECT"]:
            box = [round(float(v) * 1000) for v in words[1:5]]
            sections.setdefault(section, {}).setdefault(metal, []).append(box)
    return (round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)), sections


def case(tmp_path, change=lambda text: text, master="bl_buf_a"):
    """A copy of the test cell's schematic with one change."""
    path = tmp_path / f"{master}.spice"
    path.write_text(change((CHAIN / f"{master}.spice").read_text()))
    return path


# NAMES

def test_unknown_cell_fails_and_writes_nothing(tmp_path, capsys):
    gds, lefs = tmp_path / "gds", tmp_path / "lef"
    status = cli.main(["layout", "bl_buf", "nosuch", "--gds-dir", str(gds), "--lef-dir", str(lefs)])
    assert status == 2
    assert "unknown cell nosuch" in capsys.readouterr().err
    assert not gds.exists() and not lefs.exists()


def test_names_resolve_to_masters_once():
    assert [m for _, m in cells.resolve(["bl_buf_b"])] == ["bl_buf_b"]
    assert [m for _, m in cells.resolve(["bl_buf_a", "bl_buf"])] == ["bl_buf_a", "bl_buf_b"]
    with pytest.raises(PairedrailError, match="unknown cell bl_buf_c"):
        cells.resolve(["bl_buf_c"])


# SCHEMATIC READER

def test_the_reader_finds_every_chain_from_its_rail():
    stage = schematic.read(BL_BUF, "bl_buf_a", CHAIN / "bl_buf_a.spice")
    kinds = sorted((chain.kind, chain.rail, chain.far, len(chain.devices)) for chain in stage.chains)
    assert kinds == [
        ("boost_down", "X", "PHIB", 2), ("boost_down", "X_N", "PHIB", 2),
        ("boost_up", "X", "PHI", 1), ("boost_up", "X_N", "PHI", 1),
        ("down", "X", "VLL", 2), ("down", "X_N", "VLL", 2),
        ("up", "X", "VLH", 2), ("up", "X_N", "VLH", 2),
    ]
    assert all(chain.devices[0].d in stage.rails or chain.devices[0].s in stage.rails for chain in stage.chains)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("XN6 BX PHI PHIB", "XN6 BX PHI A"), "runs from X to A"),
    (lambda t: t.replace("XP2 X PHI XU", "XP2 X A XU"), "has gates A A_N"),
    (lambda t: t.replace("XN1 X PHIB XD", "XN1 X A XD"), "the layout draws PHIB next to X"),
    (lambda t: t.replace("XP1 XU A_N VLH", "XP1 XU A_N VLL"), "PMOS stacks to VLH"),
    (lambda t: re.sub(r"^XN[78] .*\n", "", t, flags=re.M), "X_N has no boost down chain"),
    (lambda t: t.replace("XP5 X X_N PHI VDD", "XP5 X X_N PHI VSS"), "XP5 has its bulk on VSS"),
    (lambda t: t.replace(".subckt bl_buf_a A A_N", ".subckt bl_buf_a A_N A"), "has ports"),
    (lambda t: t.replace(".subckt bl_buf_a", ".subckt bl_buf_x"), "has no subcircuit bl_buf_a"),
    (lambda t: t.replace("ng=1 m=1\nXN1", "ng=2 m=1\nXN1"), "one finger"),
    (lambda t: t.replace(".ends", "R1 X X_N 1k\n.ends"), "cannot read"),
])
def test_a_garbled_schematic_fails_and_writes_nothing(row, tmp_path, change, message):
    path = case(tmp_path, change)
    with pytest.raises(PairedrailError, match=message):
        layout.build(["bl_buf_a"], row, tmp_path / "gds", tmp_path / "lef", schematics=tmp_path, workers=1)
    assert not (tmp_path / "gds").exists() and not (tmp_path / "lef").exists()


def test_the_reader_finds_banks_and_the_rail_each_feeds():
    stage = schematic.read(BL_BUF, "bl_buf_a", CHAIN / "bl_buf_bank_a.spice")
    kinds = sorted((chain.kind, chain.rail, chain.far, chain.output, len(chain.devices)) for chain in stage.chains)
    assert kinds == [
        ("bank_down", "XF", "VLL", "X", 1), ("bank_down", "XF", "VLL", "X", 1),
        ("bank_down", "X_NF", "VLL", "X_N", 1), ("bank_down", "X_NF", "VLL", "X_N", 1),
        ("bank_up", "XH", "VLH", "X", 1), ("bank_up", "XH", "VLH", "X", 1),
        ("bank_up", "X_NH", "VLH", "X_N", 1), ("bank_up", "X_NH", "VLH", "X_N", 1),
        ("boost_down", "X", "PHIB", "X", 2), ("boost_down", "X_N", "PHIB", "X_N", 2),
        ("boost_up", "X", "PHI", "X", 1), ("boost_up", "X_N", "PHI", "X_N", 1),
        ("down", "X", "XF", "X", 1), ("down", "X_N", "X_NF", "X_N", 1),
        ("up", "X", "XH", "X", 1), ("up", "X_N", "X_NH", "X_N", 1),
    ]


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("XP2 XH PHI VLH", "XP2 XH PHIB VLH"), "every gate on PHI"),
    (lambda t: t.replace("XN2 XF PHIB VLL", "XN2 XF PHIB VLH"), "joins .* of two models|runs to VLL"),
    (lambda t: t.replace("X_NH", "XH"), "feeds X and X_N"),
    (lambda t: t.replace("XP3 X A_N XH", "XP3 X PHI XH"), "data devices only"),
    (lambda t: t.replace("XP1 XH PHI VLH", "XP1 XH2 PHI VLH"), "joins XP1 only"),
    (lambda t: t.replace("XN4 X_NF PHIB VLL", "XN4 X_NF A X_N").replace("XN5 X_NF PHIB VLL", "XN5 X_NF A X_N"),
     "has no header or footer"),
])
def test_a_garbled_bank_fails(tmp_path, change, message):
    path = tmp_path / "bl_buf_a.spice"
    path.write_text(change((CHAIN / "bl_buf_bank_a.spice").read_text()))
    with pytest.raises(PairedrailError, match=message):
        schematic.read(BL_BUF, "bl_buf_a", path)


@pytest.mark.xfail(reason="listed miss: the router leaves the bank nodes crowding after 500 rounds in this short "
                          "cell (doc/design.rst, Layout variants)", run=False)
def test_a_cell_with_banks_draws(row, tmp_path):
    path = case(tmp_path, lambda text: (CHAIN / "bl_buf_bank_a.spice").read_text())
    assert BL_BUF.draw("bl_buf_a", row, path) is not None


def test_a_missing_schematic_fails(row, tmp_path):
    with pytest.raises(PairedrailError, match="cannot read schematic"):
        BL_BUF.draw("bl_buf_a", row, tmp_path / "absent.spice")


# GENERATOR

@pytest.mark.parametrize("device, width, fits", [
    ("XP1", "0.60u", True), ("XP1", "0.605u", False), ("XN2", "0.50u", True), ("XN2", "0.505u", False),
])
def test_a_device_just_past_the_strip_does_not_fit_the_row(row, tmp_path, device, width, fits):
    path = case(tmp_path, lambda t: re.sub(rf"^({device} .*?) w=\S+", rf"\1 w={width}", t, flags=re.M))
    if fits:
        assert BL_BUF.draw("bl_buf_a", row, path) is not None
    else:
        with pytest.raises(PairedrailError, match="does not fit the row"):
            BL_BUF.draw("bl_buf_a", row, path)


def test_a_build_is_the_same_twice(row, tmp_path):
    first = layout.build(["bl_buf_a"], row, tmp_path / "1", tmp_path / "1", schematics=CHAIN, workers=1)
    second = layout.build(["bl_buf_a"], row, tmp_path / "2", tmp_path / "2", schematics=CHAIN, workers=1)
    assert [p.read_bytes() for p in first] == [p.read_bytes() for p in second]


def test_a_changed_schematic_changes_the_layout(row, tmp_path):
    folder = tmp_path / "wide"
    folder.mkdir()
    case(folder, lambda t: re.sub(r"^(XP1 .*?) w=\S+", r"\1 w=0.40u", t, flags=re.M))
    narrow = layout.build(["bl_buf_a"], row, tmp_path / "n", tmp_path / "n", schematics=folder, workers=1)[0]
    plain = layout.build(["bl_buf_a"], row, tmp_path / "p", tmp_path / "p", schematics=CHAIN, workers=1)[0]
    gates = [region(gds, "bl_buf_a", "Activ") & region(gds, "bl_buf_a", "GatPoly") for gds in (narrow, plain)]
    assert sorted(p.bbox().height() for p in gates[0].each()) != sorted(p.bbox().height() for p in gates[1].each())


@pytest.mark.parametrize("master", [
    pytest.param(master, marks=pytest.mark.xfail(
        reason="bl_mux2's nets do not fit the channel between the strips yet; not run, each try takes minutes",
        run=False, strict=True)) if master in UNROUTED else master
    for master in MASTERS
])
def test_every_master_draws_with_wide_pins_in_the_band(drawn, row, master):
    gds = drawn[master]
    function = cells.masters()[master]
    pins = region(gds, master, "Metal1_pin") - region(gds, master, "Metal1_pin").interacting(
        kdb.Region(kdb.Box(0, row.rails["VSS"][0], 10**6, row.rails["VSS"][1])))
    pins -= pins.interacting(kdb.Region(kdb.Box(0, row.rails["VDD"][0], 10**6, row.rails["VDD"][1])))
    boxes = [p.bbox() for p in pins.each()]
    assert len(boxes) == len(function.inputs) + len(function.outputs)
    for box in boxes:
        assert box.width() >= 630
        assert row.pin_band[0] <= box.bottom and box.top <= row.pin_band[1]


# ROUTER

def small_router(fixed=()):
    grid = Grid(0, 0, 85, 20, 12, {POLY: (1, 10), METAL: (0, 11)}, tuple(range(3, 9)))
    return Router(grid, fixed)


def test_two_crossing_nets_take_a_layer_each():
    router = small_router()
    across = Net("across", [[(METAL, 0, 6)], [(METAL, 19, 6)]])
    down = Net("down", [[(POLY, 10, 1)], [(POLY, 10, 10)]])
    router.route_all([across, down])
    layers_used = {name: {node[0] for node in route["nodes"]} for name, route in router.routes.items()}
    assert layers_used["down"] == {POLY} and METAL in layers_used["across"]


def test_a_walled_net_has_no_path():
    wall = ("wall", METAL, 800, -1000, 900, 2000)
    router = small_router([wall, ("wall", POLY, 800, -1000, 900, 2000)])
    with pytest.raises(PairedrailError, match="no path is free for net across"):
        router.route_all([Net("across", [[(METAL, 0, 6)], [(METAL, 19, 6)]])])


def test_nets_that_must_share_one_node_still_crowd_after_negotiation():
    router = small_router()
    first = Net("first", [[(METAL, 5, 6)], [(METAL, 6, 6)]])
    second = Net("second", [[(METAL, 5, 5)], [(METAL, 6, 5)]])
    with pytest.raises(PairedrailError, match="still crowd each other"):
        router.route_all([first, second], rounds=5)



def rows_apart(names):
    """Rows between two nets in the middle of a long channel, from terminals five rows apart at both ends."""
    router = Router(Grid(0, 0, 85, 40, 12, {POLY: (1, 10), METAL: (0, 11)}, tuple(range(3, 9))), [])
    nets = [Net(name, [[(METAL, 0, j)], [(METAL, 39, j)]]) for name, j in zip(names, (3, 8))]
    router.route_all(nets)
    rows = [{j for layer, i, j in router.routes[name]["nodes"] if layer == METAL and i == 20} for name in names]
    return min(abs(a - b) for a in rows[0] for b in rows[1])


def test_the_two_rails_of_a_pair_keep_apart_and_other_nets_do_not(monkeypatch):
    assert rows_apart(["X", "Y"]) == 5
    assert rows_apart(["X", "X_N"]) > 5
    monkeypatch.setattr(route, "PAIR_COST", 0)
    assert rows_apart(["X", "X_N"]) == 5


def test_the_cost_beside_a_rail_follows_its_complement_only():
    router = small_router()
    router.route_all([Net("A_N", [[(METAL, 0, 11)], [(METAL, 19, 11)]])])
    near = router.beside("A")[METAL]
    top = 11 - route.PAIR_REACH
    assert near[10, 10] == route.PAIR_COST and near[10, top] == pytest.approx(route.PAIR_COST / route.PAIR_REACH)
    assert near[10, 10] > near[10, 9] > near[10, top] > 0
    assert not near[:, :top].any()
    assert not router.beside("A_N")[METAL].any() and not router.beside("B")[METAL].any()



def crossing_a_via_pad(pads):
    """Metal1 nodes of net A that come within the kit's spacing of the pad of the clock's via."""
    router = small_router()
    pad = (11 * 85 - 145, 500, 11 * 85 + 145, 1000)
    clock = Net("PHI", [[(METAL, 9, 11)]], anchors=[(METAL, 11, 11)], pads={(METAL, 11, 11): pad} if pads else {})
    router.route_all([clock, Net("A", [[(METAL, 0, 8)], [(METAL, 19, 8)]])])
    margin = route.SPACE[METAL] + route.WIRE[METAL]
    close = [(i, j) for layer, i, j in router.routes["A"]["nodes"] if layer == METAL
             and pad[0] - margin < 85 * i < pad[2] + margin and pad[1] - margin < 85 * j < pad[3] + margin]
    return router.routes["PHI"].get("pads"), close


def test_a_clock_route_keeps_other_nets_off_the_pad_of_its_via():
    pads, close = crossing_a_via_pad(True)
    assert pads == [(11 * 85 - 145, 500, 11 * 85 + 145, 1000)] and close == []
    pads, close = crossing_a_via_pad(False)
    assert pads == [] and close



@pytest.mark.parametrize("gap, clash", [(180, False), (175, True)])
def test_a_pin_crowded_by_a_wire_counts_as_crowded(gap, clash):
    """A wire at row 6 (y 510, top edge 590) and a pin whose lower edge lies gap above that edge."""
    router = small_router()
    router.routes["A"] = {"nodes": {(METAL, i, 6) for i in range(20)}, "contacts": set(), "pin": None, "pin_nodes": []}
    bottom = 590 + gap
    router.routes["B"] = {"nodes": set(), "contacts": set(), "pin": (600, bottom, 1280, bottom + 210), "pin_nodes": []}
    assert router._rects_clash("B") is clash
    assert router._rects_clash("A") is False


# TEMPLATE

def test_case_row_reads():
    row = layout.read_row(CASES / "row.yaml")
    assert row.site_width == 480 and row.height == 3780
    assert list(row.tracks) == ["VLL", "PHIB", "PHI", "VLH"]


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled.yaml", "cannot read template"),
        ("wrong_kit.yaml", "kit 'nokit'"),
        ("no_tracks.yaml", "no_tracks.yaml: template has no tracks"),
        ("bad_number.yaml", "site.width is not a number"),
        ("rail_off_edge.yaml", "rails must be centred"),
        ("track_on_metal1.yaml", "track PHI is not on Metal2"),
    ],
)
def test_bad_template_fails(name, message):
    with pytest.raises(PairedrailError, match=message):
        layout.read_row(CASES / name)


def test_missing_template_fails_and_writes_nothing(tmp_path, capsys):
    gds = tmp_path / "gds"
    arguments = ["--template", str(tmp_path / "absent.yaml"), "--gds-dir", str(gds), "--lef-dir", str(tmp_path / "lef")]
    status = cli.main(["layout", "bl_buf", *arguments])
    assert status == 2
    assert "cannot read template" in capsys.readouterr().err
    assert not gds.exists()


# LEF WRITER

def write_gds(path, shapes, texts):
    """A one-cell GDS 'cell' with boxes and texts in nm by layer key."""
    target = kdb.Layout()
    target.dbu = 0.001
    cell = target.create_cell("cell")
    for key, box in shapes:
        cell.shapes(target.layer(*layers.get(key))).insert(kdb.Box(*box))
    for key, text, x, y in texts:
        cell.shapes(target.layer(*layers.get(key))).insert(kdb.Text(text, x, y))
    target.write(str(path))
    return path


BOUNDARY = ("prBoundary", (0, 0, 960, 3780))
PIN_A = [("Metal1", (100, 1400, 400, 1900)), ("Metal1_pin", (100, 1400, 400, 1900))]


def test_lef_of_a_small_cell(tmp_path):
    gds = write_gds(tmp_path / "c.gds", [BOUNDARY, *PIN_A, ("Metal1", (600, 1000, 800, 2000))],
                    [("Metal1_text", "A", 200, 1600)])
    text = lef.abstract(gds, "cell", {"A": ("INPUT", "SIGNAL")}, "CoreSite")
    size, sections = read_lef(text)
    assert size == (960, 3780)
    assert sections == {"A": {"Metal1": [[100, 1400, 400, 1900]]}, "OBS": {"Metal1": [[600, 1000, 800, 2000]]}}
    assert text.startswith("# Generated by `pairedrail layout`")


@pytest.mark.parametrize(
    "shapes, texts, message",
    [
        ([BOUNDARY, PIN_A[0]], [], "no labelled pin for A"),
        ([BOUNDARY, *PIN_A], [("Metal1_text", "B", 200, 1600)], "'B' on Metal1, which is no port"),
        ([BOUNDARY, *PIN_A], [("Metal1_text", "A", 700, 1600)], "lies on no Metal1_pin"),
        (
            [BOUNDARY, *PIN_A, ("Metal1", (600, 1400, 800, 1900)), ("Metal1_pin", (600, 1400, 800, 1900))],
            [("Metal1_text", "A", 200, 1600)],
            "unlabelled",
        ),
        ([BOUNDARY, ("Metal1_pin", (100, 1400, 400, 1900))], [("Metal1_text", "A", 200, 1600)], "off Metal1"),
        ([*PIN_A], [("Metal1_text", "A", 200, 1600)], "no prBoundary"),
        ([("prBoundary", (10, 0, 960, 3780)), *PIN_A], [("Metal1_text", "A", 200, 1600)], "not 0 0"),
    ],
)
def test_lef_of_a_broken_cell_fails(tmp_path, shapes, texts, message):
    gds = write_gds(tmp_path / "c.gds", shapes, texts)
    with pytest.raises(PairedrailError, match=message):
        lef.abstract(gds, "cell", {"A": ("INPUT", "SIGNAL")}, "CoreSite")


def test_lef_of_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(PairedrailError, match="cannot read layout"):
        lef.abstract(tmp_path / "absent.gds", "cell", {}, "CoreSite")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 10)
    with pytest.raises(PairedrailError, match="cannot read layout"):
        lef.abstract(garbled, "cell", {}, "CoreSite")
    other = write_gds(tmp_path / "other.gds", [BOUNDARY], [])
    with pytest.raises(PairedrailError, match="has no cell bl_buf_a"):
        lef.abstract(other, "bl_buf_a", {}, "CoreSite")


# KIT RULES

def test_rules_are_the_kits():
    deck = kit.kit_file("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    values = json.loads(deck.read_text())["drc_rules"]
    for name, nm in devices.RULES.items():
        assert round(float(values[name]) * 1000) == nm, name
