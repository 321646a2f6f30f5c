import tomllib
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent

PLAN_CELLS = {
    f"{function}_{phase}"
    for function in ("bl_buf", "bl_nand2", "bl_mux2", "bl_entry", "bl_ebufn", "bl_mux4", "bl_xor2", "bl_aoi21")
    for phase in "ab"
} | {"pr_mux2i_1", "pr_einvn_1", "pr_inv_3", "bl_tap", "bl_fill_1", "bl_fill_2", "bl_fill_4"}


def load():
    config = tomllib.loads((ROOT / "signoff" / "pairedrail.toml").read_text())
    template = yaml.safe_load((ROOT / "template.yaml").read_text())
    return config, template


def test_corner_parameters_follow_template():
    config, template = load()
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    assert set(corners) == set(template["corners"])
    for name, measured in template["corners"].items():
        corner = corners[name]
        assert corner["process"] == measured["process"]
        assert corner["vdd"] == measured["vdd"]
        assert corner["temp"] == measured["temp"]
        assert corner["params"] == {"vlh": measured["vlh"], "vll": measured["vll"]}


def test_every_cell_of_the_plan_is_listed():
    config, _ = load()
    assert set(config["library"]["cells"]) == PLAN_CELLS


def test_spice_runs_single_threaded():
    config, _ = load()
    assert "set num_threads=1" in config["spice"]["init"]
    assert "set num_threads=1" in (ROOT / ".spiceinit").read_text().splitlines()
