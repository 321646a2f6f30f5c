import json
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from pairedrail import cli, devices, kit, layers, layout, lef
from pairedrail.cells import bl_buf, resolve
from pairedrail.errors import PairedrailError

CASES = Path(__file__).resolve().parent / "cases" / "layout"
TEMPLATE = kit.ROOT / "template.yaml"
# the plain cross-coupled pair, which the edits below assume
PLAIN = CASES / "plain" / "bl_buf_a.spice"
MASTERS = ("bl_buf_a", "bl_buf_b")
STACKS = ("stack2", "stack3", "mixed", "clocked", "clocked_mixed")


# HELPERS

@pytest.fixture(scope="module")
def row():
    return layout.read_row(TEMPLATE)


@pytest.fixture(scope="module")
def built(row, tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    layout.build(["bl_buf"], row, folder / "gds", folder / "lef")
    return folder


@pytest.fixture(scope="module")
def stacked(row, tmp_path_factory):
    folder = tmp_path_factory.mktemp("stacked")
    for case in STACKS:
        layout.build(["bl_buf"], row, folder / case / "gds", folder / case / "lef", schematics=CASES / case)
    return folder


def region(gds, name, key):
    layout_, cell = lef.read_cell(gds, name)
    index = layout_.find_layer(*layers.get(key))
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


def strip_order(gds, name):
    """(w, l) in nm of the PMOS and the NMOS gates, left to right."""
    gates = region(gds, name, "Activ") & region(gds, name, "GatPoly")
    well = region(gds, name, "NWell")
    found = []
    for kind in (gates & well, gates - well):
        boxes = sorted((p.bbox() for p in kind.each()), key=lambda box: box.left)
        found.append([(box.height(), box.width()) for box in boxes])
    return found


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


def edit(text, device, key, value):
    changed, count = re.subn(rf"^({device} .*?) {key}=\S+", rf"\1 {key}={value}", text, flags=re.M)
    assert count == 1, f"{device} {key} not found"
    return changed


# NAMES

def test_unknown_cell_fails_and_writes_nothing(tmp_path, capsys):
    gds, lefs = tmp_path / "gds", tmp_path / "lef"
    status = cli.main(["layout", "bl_buf", "nosuch", "--gds-dir", str(gds), "--lef-dir", str(lefs)])
    assert status == 2
    assert "unknown cell nosuch" in capsys.readouterr().err
    assert not gds.exists() and not lefs.exists()


def test_names_resolve_to_masters_once():
    assert [m for _, m in resolve(["bl_buf_b"])] == ["bl_buf_b"]
    assert [m for _, m in resolve(["bl_buf_a", "bl_buf"])] == ["bl_buf_a", "bl_buf_b"]
    with pytest.raises(PairedrailError, match="unknown cell bl_buf_c"):
        resolve(["bl_buf_c"])


# DRAWN CELLS

def test_masters_differ_only_in_the_clock_wiring(built):
    a, b = (built / "gds" / f"{m}.gds" for m in MASTERS)
    for key in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal2"):
        assert (region(a, MASTERS[0], key) ^ region(b, MASTERS[1], key)).is_empty(), key
    assert not (region(a, MASTERS[0], "Via1") ^ region(b, MASTERS[1], "Via1")).is_empty()


def test_build_is_stable(built, row, tmp_path):
    layout.build(["bl_buf"], row, tmp_path / "gds", tmp_path / "lef")
    for master in MASTERS:
        assert (tmp_path / "gds" / f"{master}.gds").read_bytes() == (built / "gds" / f"{master}.gds").read_bytes()
        assert (tmp_path / "lef" / f"{master}.lef").read_text() == (built / "lef" / f"{master}.lef").read_text()


# SIZES FROM THE SCHEMATIC

def draw_case(row, path, folder):
    gds = folder / "bl_buf_a.gds"
    layout._save_gds(bl_buf.draw("bl_buf_a", row, schematic=path), gds)
    return gds


def test_changed_schematic_moves_the_gates(row, tmp_path):
    plain = draw_case(row, PLAIN, tmp_path)
    text = PLAIN.read_text()
    for device, key, value in (("XP5", "w", "0.615u"), ("XN2", "w", "0.445u"), ("XN5", "l", "0.795u")):
        text = edit(text, device, key, value)
    changed = tmp_path / "changed.spice"
    changed.write_text(text)
    (tmp_path / "changed").mkdir()
    moved = draw_case(row, changed, tmp_path / "changed")
    for key in ("Activ", "GatPoly"):
        assert not (region(plain, "bl_buf_a", key) ^ region(moved, "bl_buf_a", key)).is_empty(), key


@pytest.mark.parametrize(
    "device, key, value, message",
    [
        ("XN1", "w", "0.145u", "outside"),
        ("XN1", "w", "0.805u", "outside"),
        ("XP1", "w", "1.005u", "outside"),
        ("XP5", "l", "0.125u", "outside"),
        ("XP5", "l", "1.005u", "outside"),
        ("XN1", "w", "0.152u", "off the 5 nm grid"),
        ("XN1", "w", "wide", "not a number"),
        ("XN1", "ng", "2", "one finger"),
    ],
)
def test_sizes_past_the_limits_fail(row, tmp_path, device, key, value, message):
    text = PLAIN.read_text()
    path = tmp_path / "bl_buf_a.spice"
    path.write_text(edit(text, device, key, value))
    with pytest.raises(PairedrailError, match=message):
        bl_buf.draw("bl_buf_a", row, schematic=path)


def test_sizes_at_the_limits_draw(row, tmp_path):
    text = PLAIN.read_text()
    for device in ("XN1", "XN2", "XN3", "XN4", "XN5", "XN6"):
        text = edit(text, device, "w", "0.8u")
    for device in ("XP1", "XP2", "XP3", "XP4", "XP5", "XP6"):
        text = edit(text, device, "w", "1u")
    text = edit(edit(text, "XP5", "l", "1u"), "XN6", "l", "0.13u")
    text = edit(text, "XN1", "w", "0.15u")
    path = tmp_path / "bl_buf_a.spice"
    path.write_text(text)
    assert draw_case(row, path, tmp_path).is_file()


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda t: re.sub(r"^XP6 .*\n", "", t, flags=re.M), "no sg13_lv_pmos stack runs from X_N to PHI"),
        (
            lambda t: t.replace(".ends", "XP7 X X_N PHI VDD sg13_lv_pmos w=0.2u l=0.5u\n.ends"),
            "two stacks run from X to PHI",
        ),
        (lambda t: re.sub(r"^(XP1 .*?)sg13_lv_pmos", r"\1sg13_lv_nmos", t, flags=re.M), "XP1 has its bulk on VDD"),
        (lambda t: t.replace(".subckt bl_buf_a A A_N", ".subckt bl_buf_a A_N A"), "has ports"),
        (lambda t: t.replace(".subckt bl_buf_a", ".subckt bl_buf_x"), "has no subcircuit bl_buf_a"),
        (lambda t: re.sub(r"^(XP1 \S+ \S+) \S+ ", r"\1 ", t, flags=re.M), "d g s b"),
        (lambda t: t.replace(".ends", "R1 X X_N 1k\n.ends"), "cannot read"),
    ],
)
def test_garbled_schematics_fail(row, tmp_path, change, message):
    path = tmp_path / "bl_buf_a.spice"
    path.write_text(change(PLAIN.read_text()))
    with pytest.raises(PairedrailError, match=message):
        bl_buf.draw("bl_buf_a", row, schematic=path)


def test_missing_schematic_fails(row, tmp_path):
    with pytest.raises(PairedrailError, match="cannot read schematic"):
        bl_buf.draw("bl_buf_a", row, schematic=tmp_path / "absent.spice")


def test_unequal_lengths_in_a_column_take_the_greater_in_both_orders():
    groups = bl_buf.read("bl_buf_a")
    results = []
    for lengths in ({"XP5": 600, "XN5": 300}, {"XP5": 300, "XN5": 600}):
        changed = [
            tuple([replace(d, l=lengths.get(d.name, d.l)) for d in stack] for stack in group) for group in groups
        ]
        results.append(bl_buf.place(changed)[1:])
    assert results[0] == results[1]
    assert results[0] != bl_buf.place(groups)[1:]


@pytest.mark.parametrize("widths, pad", [([150, 500], 300), ([500, 150], 300), ([400, 600], 400), ([600, 400], 400)])
def test_pad_height_takes_the_narrower_gate(widths, pad):
    assert devices.pad_height(widths) == pad


def test_gap_is_the_same_in_both_orders():
    assert devices.gap(300, 500) == devices.gap(500, 300) == 300
    assert devices.gap(300, 300) == 180


# STACKS

# (w, l) in nm of each strip's gates left to right, read off the case schematics
ORDER = {
    "stack2": (
        [(650, 200), (1000, 130), (1000, 130), (400, 130), (400, 130), (1000, 130), (1000, 130), (650, 200)],
        [(300, 250), (450, 300), (650, 130), (150, 130), (150, 130), (650, 130), (450, 300), (300, 250)],
    ),
    "clocked": (
        [(650, 130), (1000, 130), (300, 130), (650, 130), (650, 130), (300, 130), (1000, 130), (650, 130)],
        [(200, 250), (450, 300), (150, 130), (500, 130), (500, 130), (150, 130), (450, 300), (200, 250)],
    ),
    "mixed": (
        [(650, 130), (1000, 130), (1000, 130), (400, 130), (1000, 130)]
        + [(1000, 130), (400, 130), (1000, 130), (1000, 130), (650, 130)],
        [(300, 200), (300, 200), (450, 300), (150, 130), (150, 130), (300, 130)]
        + [(300, 130), (150, 130), (150, 130), (450, 300), (300, 200), (300, 200)],
    ),
}
STACK2 = CASES / "stack2" / "bl_buf_a.spice"


@pytest.mark.parametrize("master", MASTERS)
@pytest.mark.parametrize("case", sorted(ORDER))
def test_stacks_keep_the_order_of_each_chain(stacked, case, master):
    assert strip_order(stacked / case / "gds" / f"{master}.gds", master) == list(ORDER[case])


@pytest.mark.parametrize("case", (*STACKS, None))
def test_each_gate_net_is_one_piece_of_poly_with_one_contact(stacked, built, case):
    # A_N, A, X_N, X, a header and a footer on each side, and the clocked PMOS and NMOS gates
    folder = stacked / case if case else built
    for master in MASTERS:
        gds = folder / "gds" / f"{master}.gds"
        pieces = list(region(gds, master, "GatPoly").each())
        schematic = (CASES / case if case else bl_buf.SCHEMATICS) / f"{master}.spice"
        _, parts = devices.read_subckt(schematic, master)
        clocked = any({part.g, part.s} == {"PHI", "PHIB"} or {part.g, part.d} == {"PHI", "PHIB"} for part in parts.values())
        assert len(pieces) == (10 if clocked else 8), (case, master)
        contacts = region(gds, master, "Cont")
        for piece in pieces:
            assert len(list((contacts & kdb.Region(piece)).each())) == 1, (case, master, piece.bbox())


@pytest.mark.parametrize("case", STACKS)
def test_stacked_masters_differ_only_in_the_clock_wiring(stacked, case):
    a, b = (stacked / case / "gds" / f"{m}.gds" for m in MASTERS)
    for key in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal2"):
        assert (region(a, MASTERS[0], key) ^ region(b, MASTERS[1], key)).is_empty(), key


def test_stacks_are_found_by_connectivity_not_by_name():
    groups = bl_buf.read("bl_buf_a", CASES / "mixed" / "bl_buf_a.spice")
    names = [([d.name for d in pmos], [d.name for d in nmos]) for pmos, nmos in groups]
    assert names == [
        (["XP1"], ["XN1B", "XN1"]),
        (["XP2", "XP2B"], ["XN2"]),
        (["XP5", "XP5B"], ["XN5", "XN5B", "XN5C"]),
        ([], []),
        ([], []),
        (["XP6B", "XP6"], ["XN6C", "XN6B", "XN6"]),
        (["XP3B", "XP3"], ["XN3"]),
        (["XP4"], ["XN4", "XN4B"]),
    ]
    clocked = bl_buf.read("bl_buf_b", CASES / "clocked" / "bl_buf_b.spice")
    names = [([d.name for d in pmos], [d.name for d in nmos]) for pmos, nmos in clocked]
    assert names[2:6] == [(["XP5"], ["XN5"]), (["XP7"], ["XN7"]), (["XP8"], ["XN8"]), (["XP6"], ["XN6"])]


def test_shorter_stacks_lean_towards_the_gate_contact():
    columns = bl_buf.column_list(bl_buf.read("bl_buf_a", CASES / "mixed" / "bl_buf_a.spice"))
    slots = [(c.group, c.pmos.name if c.pmos else None, c.nmos.name if c.nmos else None) for c in columns]
    assert slots[:4] == [(0, "XP1", "XN1B"), (0, None, "XN1"), (1, "XP2", None), (1, "XP2B", "XN2")]
    assert slots[4:7] == [(2, None, "XN5"), (2, "XP5", "XN5B"), (2, "XP5B", "XN5C")]
    assert slots[7:10] == [(5, "XP6B", "XN6C"), (5, "XP6", "XN6B"), (5, None, "XN6")]
    assert slots[10:] == [(6, "XP3B", "XN3"), (6, "XP3", None), (7, None, "XN4"), (7, "XP4", "XN4B")]


def test_a_clocked_cell_takes_its_right_footers_and_headers_apart():
    groups = bl_buf.read("bl_buf_a", CASES / "mixed" / "bl_buf_a.spice")
    clocked = list(groups)
    clocked[3], clocked[4] = (groups[2][0][-1:], groups[2][1][-1:]), (groups[5][0][:1], groups[5][1][:1])
    right = [(c.pmos.name if c.pmos else None, c.nmos.name if c.nmos else None)
             for c in bl_buf.column_list(clocked) if c.group == 6]
    assert right == [(None, "XN3"), ("XP3B", None), ("XP3", None)]


def test_net_names_are_read_in_any_case(tmp_path):
    text = STACK2.read_text()
    lower = re.sub(r"^(X\w+) (.*?) (sg13)", lambda m: f"{m[1]} {m[2].lower()} {m[3]}", text, flags=re.M)
    assert lower != text
    path = tmp_path / "bl_buf_a.spice"
    path.write_text(lower)
    assert bl_buf.read("bl_buf_a", STACK2) == bl_buf.read("bl_buf_a", path)


def swap(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda t: swap(t, "XP5B P5 X_N PHI", "XP5B P5 X_N A"), "the stack XP5 XP5B runs from X to A"),
        (
            lambda t: swap(t, "XP5B P5 X_N PHI", "XP5B P5 X_N VLH"),
            "two stacks run from VLH to X: XP1 XP2, and XP5 XP5B",
        ),
        (lambda t: swap(t, "XN5B N5 X_N PHIB", "XN5B N5 X_N PHI"), "runs from X to PHI; the layout draws sg13_lv_nmos"),
        (
            lambda t: swap(t, "XP5B P5 X_N PHI", "XP5B P5 PHIB PHI"),
            "only one sg13_lv_pmos boost stack ends on devices gated by PHIB",
        ),
        (
            lambda t: swap(t, "XP5 X X_N P5", "XP5 X PHIB P5"),
            "has gates PHIB X_N; the layout draws gates X_N, then PHIB if any",
        ),
        (
            lambda t: swap(swap(t, "XP1 N1 A_N", "XP1 N1 PHI"), "XP2 X PHI", "XP2 X A_N"),
            "the stack XP1 XP2 from VLH to X has gates PHI A_N",
        ),
        (lambda t: swap(t, "XN2 X PHIB M1", "XN2 X A_N M1"), "has gates A_N A_N; the layout draws gates A_N"),
        (
            lambda t: swap(t, ".ends", "XP7 P5 X_N PHI VDD sg13_lv_pmos w=0.2u l=0.13u\n.ends"),
            "net P5 joins XP5 XP5B XP7; a net inside",
        ),
        (lambda t: swap(t, "XP5B P5 X_N PHI", "XP5B P5 N1 PHI"), "the gate of XP5B is on N1, which is no port"),
        (
            lambda t: swap(swap(t, "XP5B P5 X_N", "XP5B N5 X_N"), "XN5B N5 X_N", "XN5B P5 X_N"),
            "joins XP5 and XN5B of two models|joins XN5 and XP5B of two models",
        ),
        (
            lambda t: swap(t, ".ends", "XP8 Q1 A Q2 VDD sg13_lv_pmos w=0.2u l=0.13u\n"
                                       "XP9 Q2 A Q1 VDD sg13_lv_pmos w=0.2u l=0.13u\n.ends"),
            "XP8 XP9 reach no port",
        ),
        (
            lambda t: swap(t, ".ends", "XP8 X A X VDD sg13_lv_pmos w=0.2u l=0.13u\n.ends"),
            "drain and source on one net, X",
        ),
        (lambda t: swap(t, ".ends", "xp1 X A X_N VDD sg13_lv_pmos w=0.2u l=0.13u\n.ends"), "a second device named xp1"),
        (lambda t: swap(t, "XN5 X X_N N5 VSS", "XN5 X X_N N5 VDD"), "XN5 has its bulk on VDD"),
        (lambda t: re.sub(r"^XN6B? .*\n", "", t, flags=re.M), "no sg13_lv_nmos stack runs from X_N to PHIB"),
    ],
)
def test_stacks_the_layout_cannot_place_fail(row, tmp_path, change, message):
    path = tmp_path / "bl_buf_a.spice"
    path.write_text(change(STACK2.read_text()))
    with pytest.raises(PairedrailError, match=message):
        bl_buf.draw("bl_buf_a", row, schematic=path)


CLOCKED = CASES / "clocked" / "bl_buf_a.spice"


@pytest.mark.parametrize(
    "change, message",
    [
        (
            lambda t: swap(swap(t, "XN7 N5 PHI PHIB", "XN7 N5 X_N PHIB"), "XN8 N6 PHI PHIB", "XN8 N6 X PHIB"),
            "only the sg13_lv_pmos boost stacks end on a clocked device",
        ),
        (
            lambda t: swap(t, "XN8 N6 PHI PHIB", "XN8 N6 X PHIB"),
            "only one sg13_lv_nmos boost stack ends on devices gated by PHI",
        ),
        (lambda t: edit(t, "XN7", "w", "0.545u"), "at most 0.54u wide"),
        (lambda t: edit(t, "XN5", "w", "0.8u"), "at most 0.54u wide"),
    ],
)
def test_clocked_stacks_the_layout_cannot_place_fail(row, tmp_path, change, message):
    path = tmp_path / "bl_buf_a.spice"
    path.write_text(change(CLOCKED.read_text()))
    with pytest.raises(PairedrailError, match=message):
        bl_buf.draw("bl_buf_a", row, schematic=path)


def test_clocked_nmos_at_the_widest_draws(row, tmp_path):
    text = CLOCKED.read_text()
    for device in ("XN7", "XN8"):
        text = edit(text, device, "w", "0.54u")
    path = tmp_path / "bl_buf_a.spice"
    path.write_text(text)
    assert draw_case(row, path, tmp_path).is_file()


def test_nmos_strip_sits_at_its_widest_device(row):
    widest = bl_buf.levels(row, [800])
    lower = bl_buf.levels(row, [600, 400], [360])
    assert widest.n_top - bl_buf.levels(row, [400, 600]).n_top == 200
    assert lower.low - lower.n_top == widest.low - widest.n_top
    assert lower.high - lower.low == widest.high - widest.low + 180


@pytest.mark.parametrize("nmos, clocked", [([400], [540]), ([150, 800], [150])])
def test_clocked_contact_and_widest_device_each_hold_the_strip_up(row, nmos, clocked):
    assert bl_buf.levels(row, nmos, clocked).n_top == bl_buf.levels(row, [800]).n_top


def test_narrow_strip_keeps_a_contact_row_in_each_wall(row):
    level = bl_buf.levels(row, [150])
    assert level.n_top - level.n_keep[0] >= devices.CONTACT + devices.RULES["Cnt_c"]


def test_pins_clear_the_via_metal_of_the_phib_track(row):
    via_top = sum(row.tracks["PHIB"]) // 2 + devices.RULES["V1_a"] // 2 + devices.RULES["V1_c1"]
    for nmos in ([150], [600], [800]):
        level = bl_buf.levels(row, nmos)
        assert level.pin[0] - via_top >= devices.RULES["M1_b"]
        assert row.pin_band[0] <= level.pin[0] < level.pin[1] <= row.pin_band[1]


def test_a_bad_stack_writes_nothing(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for master in MASTERS:
        (cells / f"{master}.spice").write_text((CASES / "stack2" / f"{master}.spice").read_text())
    bad = cells / "bl_buf_b.spice"
    bad.write_text(swap(bad.read_text(), "XN5B N5 X_N PHI", "XN5B N5 X_N A"))
    row = layout.read_row(TEMPLATE)
    with pytest.raises(PairedrailError, match="runs from X to A"):
        layout.build(["bl_buf"], row, tmp_path / "gds", tmp_path / "lef", schematics=cells)
    assert not (tmp_path / "gds").exists() and not (tmp_path / "lef").exists()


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
