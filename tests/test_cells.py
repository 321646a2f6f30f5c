import json

import pytest

from pairedrail import cells, devices
from pairedrail.errors import PairedrailError

FUNCTIONS = sorted(cells.registry())
MASTERS = sorted(cells.masters())
GOOD = cells.FOLDER / "bl_nand2" / "definition.json"


def definition(tmp_path, folder="bl_nand2", **changes):
    """A copy of bl_nand2's definition in a folder of that name, with keys replaced or removed (None)."""
    tree = json.loads(GOOD.read_text())
    for key, value in changes.items():
        if value is None:
            del tree[key]
        else:
            tree[key] = value
    path = tmp_path / folder / "definition.json"
    path.parent.mkdir()
    path.write_text(json.dumps(tree))
    return path


# EVERY FUNCTION

@pytest.mark.parametrize("name", FUNCTIONS)
def test_a_function_has_two_masters_one_on_each_clock(name):
    function = cells.function(name)
    assert sorted(function.masters.values()) == [("PHI", "PHIB"), ("PHIB", "PHI")]
    assert function.ports[-6:] == ("PHI", "PHIB", "VLH", "VLL", "VDD", "VSS")


@pytest.mark.parametrize("master", MASTERS)
def test_every_master_has_a_schematic_with_the_definition_ports(master):
    function = cells.masters()[master]
    ports, parts = devices.read_subckt(function.schematic(master), master)
    assert ports == function.ports
    assert parts


@pytest.mark.parametrize("name", FUNCTIONS)
def test_every_input_and_output_comes_with_its_complement(name):
    function = cells.function(name)
    for pin in function.inputs + function.outputs:
        assert function.complement[function.complement[pin]] == pin


# DEFINITION FILES

def test_a_good_copy_reads(tmp_path):
    assert cells.read(definition(tmp_path)) == cells.function("bl_nand2")


@pytest.mark.parametrize("key", ["name", "description", "function", "pins", "masters"])
def test_a_missing_key_fails(tmp_path, key):
    with pytest.raises(PairedrailError, match=f"no '{key}'"):
        cells.read(definition(tmp_path, **{key: None}))


def test_garbled_json_fails(tmp_path):
    path = definition(tmp_path)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(PairedrailError, match="is not JSON"):
        cells.read(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(PairedrailError, match="cannot read"):
        cells.read(tmp_path / "bl_nand2" / "definition.json")


def test_a_definition_in_another_function_folder_fails(tmp_path):
    with pytest.raises(PairedrailError, match="in the folder of bl_nor2"):
        cells.read(definition(tmp_path, folder="bl_nor2"))


def test_pins_that_are_no_complementary_pair_fail(tmp_path):
    pins = json.loads(GOOD.read_text())["pins"]
    pins[1]["complement"] = "B"
    with pytest.raises(PairedrailError, match="no complementary pair"):
        cells.read(definition(tmp_path, pins=pins))


def test_a_function_without_both_outputs_fails(tmp_path):
    with pytest.raises(PairedrailError, match="both outputs"):
        cells.read(definition(tmp_path, function={"Y": "!(A & B)"}))


@pytest.mark.parametrize("masters", [
    {"bl_nand2_a": {"clock": "PHI"}, "bl_nand2_b": {"clock": "PHI"}},
    {"bl_nand2_a": {"clock": "PHI"}},
    {"bl_nand2_a": {"clock": "PHI"}, "bl_nand2_b": {"clock": "CLK"}},
    {"bl_nand2_a": {"clock": "PHI"}, "bl_nor2_b": {"clock": "PHIB"}},
])
def test_masters_need_one_of_each_clock_and_the_function_name(tmp_path, masters):
    with pytest.raises(PairedrailError, match="master|one master on each clock"):
        cells.read(definition(tmp_path, masters=masters))


# NAMES

def test_an_unknown_function_fails():
    with pytest.raises(PairedrailError, match="unknown function bl_nosuch"):
        cells.function("bl_nosuch")
