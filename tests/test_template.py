import copy
import shutil
from pathlib import Path

import pytest
import yaml

from pairedrail import cli, kit, lef, template
from pairedrail.errors import PairedrailError

CASES = Path(__file__).resolve().parent / "cases" / "template"
LEF_DIR = ("libs.ref", "sg13g2_stdcell", "lef")


@pytest.fixture(scope="module")
def generated():
    return template.build(kit.tech_lef(), kit.stdcell_lef(), kit.KIT)


def stack(generated, **tracks):
    changed = copy.deepcopy(generated)
    for name, y in tracks.items():
        changed["tracks"][name]["y"] = y
    return changed


def kinds(faults):
    return {fault.kind for fault in faults}


# GENERATED STACK

def test_generated_stack_passes(generated):
    assert template.check_stack(generated) == []


def test_values_from_the_kit_lef(generated):
    assert generated["site"] == {"name": "CoreSite", "width": 0.48, "height": 3.78}
    assert generated["rails"]["VDD"]["y"] == [3.56, 4.0]
    assert generated["rails"]["VSS"]["y"] == [-0.22, 0.22]
    rules = generated["rules"]
    assert list(rules) == ["source", "Metal1", "Metal2", "Metal3", "Metal4", "rail_landing"]
    assert rules["Metal2"] == {"direction": "vertical", "width": 0.2, "pitch": 0.48}
    assert rules["Metal3"] == {"direction": "horizontal", "width": 0.2, "pitch": 0.42}
    assert rules["rail_landing"] == {"layer": "Metal2", "half_height": 0.145, "clearance": 0.25}
    assert generated["escape"]["width"] == 0.2


# LIMITS

@pytest.mark.parametrize(
    "tracks, kind",
    [
        ({"VLL": [0.39, 0.69]}, "landing"),  # 0.245 from the VSS landing
        ({"VLH": [3.09, 3.39]}, "landing"),  # 0.245 from the VDD landing
        ({"VLL": [-0.005, 0.295]}, "row"),  # 0.005 below the row
        ({"VLH": [3.485, 3.785]}, "row"),  # 0.005 above the row
    ],
)
def test_just_past_a_limit_fails(generated, tracks, kind):
    assert kind in kinds(template.check_stack(stack(generated, **tracks)))


@pytest.mark.parametrize(
    "tracks, kind",
    [
        ({"VLL": [0.395, 0.695]}, "landing"),  # 0.25 from the VSS landing
        ({"VLH": [3.085, 3.385]}, "landing"),  # 0.25 from the VDD landing
        ({"VLL": [0.0, 0.3]}, "row"),
        ({"VLH": [3.48, 3.78]}, "row"),
    ],
)
def test_exactly_at_a_limit_passes(generated, tracks, kind):
    assert kind not in kinds(template.check_stack(stack(generated, **tracks)))


def test_track_below_the_row_breaks_only_the_row(generated):
    faults = template.check_stack(stack(generated, VLL=[-0.705, -0.405]))
    assert [str(fault) for fault in faults] == ["row: VLL leaves the row (0 to 3.78)"]


@pytest.mark.parametrize("vll, passes", [([0.445, 0.745], True), ([0.44, 0.74], False)])
def test_landing_of_a_rail_off_the_row_edge(generated, vll, passes):
    changed = stack(generated, VLL=vll)
    changed["rails"]["VSS"]["y"] = [-0.27, 0.17]  # centre -0.05, its image in the row below at 0.05
    faults = [fault.text for fault in template.check_stack(changed) if fault.kind == "landing"]
    assert faults == ([] if passes else ["VLL is 0.245 from the VSS rail landing of the row below, under 0.25"])


@pytest.mark.parametrize("band, passes", [([1.21, 2.47], True), ([1.205, 2.47], False), ([1.21, 2.475], False)])
def test_pin_band_between_phib_and_phi(generated, band, passes):
    changed = copy.deepcopy(generated)
    changed["pin_band"]["y"] = band
    assert ("pin_band" not in kinds(template.check_stack(changed))) == passes


@pytest.mark.parametrize(
    "lines, passes",
    [([1.31, 2.37], True), ([1.68, 2.375], False), ([1.305, 2.10], False), ([2.375, 1.68], False)],
)
def test_escape_tracks_inside_the_pin_band(generated, lines, passes):
    changed = copy.deepcopy(generated)
    changed["escape"]["y"] = lines
    assert ("escape" not in kinds(template.check_stack(changed))) == passes


@pytest.mark.parametrize("width, passes", [(0.2, True), (0.21, False)])
def test_escape_width_counts_against_the_pin_band(generated, width, passes):
    changed = copy.deepcopy(generated)
    changed["escape"].update(y=[1.31, 2.37], width=width)
    assert ("escape" not in kinds(template.check_stack(changed))) == passes


@pytest.mark.parametrize("pitch, passes", [(30.24, True), (30.72, True), (30.0, False), (30.245, False)])
def test_strap_pitch_whole_sites(generated, pitch, passes):
    changed = copy.deepcopy(generated)
    changed["strap"]["pitch"] = pitch
    assert ("strap" not in kinds(template.check_stack(changed))) == passes


@pytest.mark.parametrize("layer, passes", [("Metal4", True), ("Metal2", True), ("Metal3", False), ("Metal1", False)])
def test_strap_layer_vertical(generated, layer, passes):
    changed = copy.deepcopy(generated)
    changed["strap"]["layer"] = layer
    assert ("strap" not in kinds(template.check_stack(changed))) == passes


@pytest.mark.parametrize(
    "change",
    [
        lambda t: t.pop("tracks"),
        lambda t: t["tracks"].pop("PHIB"),
        lambda t: t["tracks"]["VLL"].update(y=[0.7, 0.4]),
        lambda t: t["tracks"]["VLL"].update(y=[0.4]),
        lambda t: t["tracks"]["PHI"].update(y=["a", 2.77]),
        lambda t: t["site"].pop("height"),
        lambda t: t["site"].update(width=True),
        lambda t: t["rails"]["VDD"].update(y=[4.0, 3.56]),
        lambda t: t["rails"].pop("VSS"),
        lambda t: t["rules"].pop("rail_landing"),
        lambda t: t["rules"]["rail_landing"].update(half_height="0.145"),
        lambda t: t["rules"]["rail_landing"].pop("clearance"),
        lambda t: t["pin_band"].update(y=[2.47, 1.21]),
        lambda t: t["escape"].update(y=[1.68, None]),
        lambda t: t["escape"].update(y=[]),
        lambda t: t["escape"].pop("width"),
        lambda t: t["strap"].update(pitch="30.24"),
        lambda t: t["strap"].update(layer="Metal9"),
        lambda t: t["rules"]["Metal4"].pop("direction"),
    ],
)
def test_garbled_template_is_an_error(generated, change):
    changed = copy.deepcopy(generated)
    change(changed)
    with pytest.raises(PairedrailError):
        template.check_stack(changed)


# LEF READER

@pytest.mark.parametrize(
    "name, message",
    [
        ("unterminated_layer.lef", "does not close LAYER Metal1"),
        ("missing_semicolon.lef", "has no ';'"),
    ],
)
def test_garbled_lef_fails(name, message):
    with pytest.raises(PairedrailError, match=message):
        lef.read_lef(CASES / name)


def test_empty_lef_fails(tmp_path):
    empty = tmp_path / "empty.lef"
    empty.write_text("# nothing\n")
    with pytest.raises(PairedrailError, match="no LEF content"):
        lef.read_lef(empty)


def test_bad_number_in_the_tech_lef_fails():
    with pytest.raises(PairedrailError, match="'0.1x6' is not a number"):
        template.read_tech(CASES / "bad_number.lef")


def test_cells_disagreeing_on_a_rail_fail():
    with pytest.raises(PairedrailError, match="disagree on the VSS rail"):
        template.read_cells(CASES / "rails_disagree.lef")


# COMMAND

def fake_kit(tmp_path, tech=None, cells=None):
    """A PDK_ROOT holding the kit's two LEF files, each optionally rewritten."""
    root = tmp_path / "pdk"
    folder = root.joinpath(kit.KIT, *LEF_DIR)
    folder.mkdir(parents=True)
    for source, change in ((kit.tech_lef(), tech), (kit.stdcell_lef(), cells)):
        target = folder / source.name
        if change == "missing":
            continue
        if change is None:
            shutil.copy(source, target)
        else:
            target.write_text(change(source.read_text()))
    return root


def run_template(out, kit_name=kit.KIT):
    return cli.main(["template", "--out", str(out), "--kit", kit_name])


def one_line_error(capsys, *words):
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("pairedrail template: error:")
    for word in words:
        assert word in error


def test_run_writes_the_template(tmp_path):
    out = tmp_path / "template.yaml"
    assert run_template(out) == 0
    assert out.read_text().startswith(template.HEADER)
    assert [p.name for p in tmp_path.iterdir()] == ["template.yaml"]
    assert out.stat().st_mode & 0o777 == 0o644


def swap_rail(text, macro, old, new):
    start = text.index(f"MACRO {macro}\n")
    end = text.index(f"END {macro}\n", start)
    assert text.count(old, start, end) == 1
    return text[:start] + text[start:end].replace(old, new) + text[end:]


def last_macro(text):
    return text[text.rindex("\nMACRO ") + 7:].split()[0]


@pytest.mark.parametrize(
    "tech, cells, words",
    [
        (lambda t: t.replace("END Metal2", "END Metal3", 1), None, ["does not close LAYER Metal2"]),
        (lambda t: t.replace("WIDTH\t\t0.20 ;", "WIDTH\t\t0.2o ;", 1), None, ["'0.2o' is not a number"]),
        (lambda t: t.replace("ViaRULE via2Array GENERATE", "ViaRULE via2Array", 1), None,
         ["0 VIARULE GENERATE rules cut Via2"]),
        (lambda t: t.replace("ENCLOSURE 0.050 0.005 ;", "ENCLOSURE 0.050 ;", 1), None,
         ["ENCLOSURE takes two values"]),
        ("missing", None, ["kit file missing", "sg13g2_tech.lef"]),
        (None, "missing", ["kit file missing", "sg13g2_stdcell.lef"]),
        (None, lambda t: swap_rail(t, "sg13g2_a21o_1", "RECT 0 3.56 3.36 4", "RECT 0 3.57 3.36 4"),
         ["disagree on the VDD rail", "3.57"]),
        (None, lambda t: swap_rail(t, last_macro(t), "RECT 0 -0.22", "RECT 0 -0.21"),
         ["disagree on the VSS rail", "-0.21"]),
    ],
)
def test_bad_lef_writes_nothing(tmp_path, monkeypatch, capsys, tech, cells, words):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, tech, cells)))
    out = tmp_path / "template.yaml"
    assert run_template(out) == 2
    one_line_error(capsys, *words)
    assert not out.exists()

    out.write_text("kept\n")
    assert run_template(out) == 2
    assert out.read_text() == "kept\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["pdk", "template.yaml"]


def test_unknown_kit_writes_nothing(tmp_path, capsys):
    out = tmp_path / "template.yaml"
    assert run_template(out, "nokit") == 2
    one_line_error(capsys, "nokit")
    assert not out.exists()
    out.write_text("kept\n")
    assert run_template(out, "nokit") == 2
    assert out.read_text() == "kept\n"


def test_broken_stack_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(template.TRACKS, "VLL", (0.39, 0.69))
    out = tmp_path / "template.yaml"
    assert run_template(out) == 2
    one_line_error(capsys, "landing: VLL is 0.245 from the VSS rail landing, under 0.25")
    assert not out.exists()


def test_missing_output_folder_is_an_error(tmp_path, capsys):
    assert run_template(tmp_path / "absent" / "template.yaml") == 2
    one_line_error(capsys, "does not exist")


# CORNERS

def measured(out, changes):
    """Writes threshold results into a generated template, as `pairedrail vth` does."""
    text = out.read_text()
    data = yaml.safe_load(text)
    for corner, values in changes.items():
        data["corners"][corner].update(values)
    out.write_text(template.HEADER + yaml.safe_dump(data, sort_keys=False))


def test_rerun_keeps_thresholds(tmp_path):
    out = tmp_path / "template.yaml"
    assert run_template(out) == 0
    tt = {"vth_n": 0.453, "vth_p": 0.451, "vth_n_body": 0.50, "vth_p_body": 0.49, "vlh": 0.8265, "vll": 0.3735}
    ss = {"vth_n": 0.447, "vth_p": 0.446, "vth": 0.4465, "vlh": 0.7635, "vll": 0.3165}
    measured(out, {"tt": tt, "ss": ss})
    assert run_template(out) == 0
    corners = yaml.safe_load(out.read_text())["corners"]
    assert {key: corners["tt"][key] for key in tt} == tt
    assert {key: corners["ss"][key] for key in ss} == ss
    assert corners["ss"]["vth_n_body"] is None

    before = out.read_text()
    assert run_template(out) == 0
    assert out.read_text() == before


@pytest.mark.parametrize("key, value", [("vdd", 1.10), ("temp", 27.0), ("process", "ff"), ("mos_lib", "mos_ff")])
def test_rerun_drops_thresholds_of_a_changed_corner(tmp_path, key, value):
    out = tmp_path / "template.yaml"
    assert run_template(out) == 0
    measured(out, {"tt": {"vth_n": 0.453, "vlh": 0.8265}, "ss": {"vth_n": 0.447, "vlh": 0.7635, key: value}})
    assert run_template(out) == 0
    corners = yaml.safe_load(out.read_text())["corners"]
    assert corners["tt"]["vth_n"] == 0.453 and corners["tt"]["vlh"] == 0.8265
    assert corners["ss"]["vth_n"] is None and corners["ss"]["vlh"] is None
    assert corners["ss"][key] == getattr(kit.CORNERS["ss"], key)


@pytest.mark.parametrize("text", ["corners: [1, 2\n", "corners: [1, 2]\n", "- a list\n", "corners:\n  tt: 3\n"])
def test_garbled_existing_template_is_kept(tmp_path, capsys, text):
    out = tmp_path / "template.yaml"
    out.write_text(text)
    assert run_template(out) == 2
    one_line_error(capsys, str(out))
    assert out.read_text() == text
