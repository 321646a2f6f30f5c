import importlib.util
import subprocess
import sys

import pytest

from pairedrail import bias, kit, spice
from pairedrail.errors import PairedrailError

RUNNER = kit.ROOT / "benches" / "review" / "bias_ff.py"
MASTERS = [
    bias.Master("bl_buf_a", ("A", "A_N"), ("X", "X_N"), "PHI"),
    bias.Master("bl_nand2_b", ("A", "A_N", "B", "B_N"), ("Y", "Y_N"), "PHIB"),
]


def load_runner():
    spec = importlib.util.spec_from_file_location("bias_ff", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def runner():
    return load_runner()


def standins(tmp_path, currents):
    """Stand-in masters drawing (vlh path, vll path) nA in every state, scaled by VDD/1.32 V and
    doubled from 25 C to 125 C, with an empty MOS library in place of the kit's."""
    library = tmp_path / "mos.lib"
    library.write_text("* no devices\n.LIB mos_ff\n.ENDL mos_ff\n")
    paths = []
    for master in MASTERS:
        low, high = ("PHI", "PHIB") if master.boost == "PHI" else ("PHIB", "PHI")
        scale = "v(VDD)/1.32*(1 + (temper - 25)/100)"
        vlh_path, vll_path = currents[master.name]
        path = tmp_path / f"{master.name}.spice"
        path.write_text("\n".join([
            f".subckt {master.name} {' '.join((*master.inputs, *master.outputs))} PHI PHIB VLH VLL VDD VSS",
            f"BLH VLH {low} I = {vlh_path}n*{scale}",
            f"BLL {high} VLL I = {vll_path}n*{scale}",
            f"RX {master.outputs[0]} VSS 1meg",
            f"RXN {master.outputs[1]} VSS 1meg",
            ".ends",
        ]) + "\n")
        paths.append(path)
    return paths, library


@pytest.mark.parametrize("temp, scale", [(25, 1), (125, 2)])
def test_bias_ff_runs_at_ff_vdd_and_the_temperature(tmp_path, runner, temp, scale):
    paths, library = standins(tmp_path, {"bl_buf_a": (30, 20), "bl_nand2_b": (70, 5)})
    figures = runner.measure(MASTERS, paths, temp, 0.885, 0.435, tmp_path / "run", library=library)
    assert figures["boost_na"] == pytest.approx(75 * scale, rel=1e-4)
    assert figures["boost_bl_buf_a_na"] == pytest.approx(50 * scale, rel=1e-4)
    assert figures["boost_bl_nand2_b_na"] == pytest.approx(75 * scale, rel=1e-4)
    deck = (tmp_path / "run" / "bias.sp").read_text()
    assert f".lib {library} mos_ff" in deck
    assert f".temp {temp}\n.param vdd=1.32 vlh=0.885 vll=0.435\n" in deck


def test_bias_ff_without_a_master_fails(tmp_path, runner):
    paths, library = standins(tmp_path, {"bl_buf_a": (30, 20), "bl_nand2_b": (70, 5)})
    with pytest.raises(PairedrailError):
        runner.measure(MASTERS, paths[:1], 25, 0.885, 0.435, tmp_path / "run", library=library)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("boost_na = ", "boost_na = nan\nlost = "),
    lambda text: text.replace("boost_bl_nand2_b_na = ", "boost_bl_nand2_b_na = 1.5.2\nlost = "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("vll_path_na")),
    lambda text: text + "\nboost_na = 1\n",
    lambda text: "",
])
def test_bias_ff_with_a_missing_or_garbled_figure_fails(tmp_path, runner, monkeypatch, garble):
    paths, library = standins(tmp_path, {"bl_buf_a": (30, 20), "bl_nand2_b": (70, 5)})
    output = spice.run  # the real run, whose output is then garbled

    def garbled(deck, folder, files=None, timeout=None):
        return garble(output(deck, folder, files, timeout))

    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(PairedrailError, match="measurement"):
        runner.measure(MASTERS, paths, 25, 0.885, 0.435, tmp_path / "run", library=library)


def test_bias_ff_rejects_an_unknown_variant(tmp_path):
    result = subprocess.run([sys.executable, str(RUNNER), "nosuch"], capture_output=True, text=True)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "no variant 'nosuch'" in lines[0]
    assert not (kit.ROOT / "build" / "review" / "bias_ff" / "nosuch").exists()


@pytest.mark.parametrize("arguments, message", [
    (["--vlh", "0.885"], "both --vlh and --vll"),
    (["--vll", "0.435"], "both --vlh and --vll"),
    (["--vlh", "0.435", "--vll", "0.885"], "0 < vll < vlh"),
    (["--vlh", "1.4", "--vll", "0.435"], "0 < vll < vlh"),
    (["--vlh", "0.885", "--vll", "0"], "0 < vll < vlh"),
])
def test_bias_ff_rejects_bad_supplies(arguments, message):
    result = subprocess.run([sys.executable, str(RUNNER), "b2", *arguments], capture_output=True, text=True)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
