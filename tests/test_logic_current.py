import importlib.util
import subprocess
import sys

import pytest

from pairedrail import bias, kit, spice
from pairedrail.errors import PairedrailError

SIZING = kit.ROOT / "benches" / "sizing"
CORNER = ".param vdd=1.2 vlh=0.826 vll=0.374"
MASTERS = [
    bias.Master(f"bl_mux2_{suffix}", ("A0", "A0_N", "A1", "A1_N", "S", "S_N"), ("X", "X_N"), clock)
    for suffix, clock in (("a", "PHI"), ("b", "PHIB"))
]


def load(name):
    spec = importlib.util.spec_from_file_location(name, SIZING / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_current")


def stand_in(master, currents):
    """A stand-in that draws a set current in nA from VLH to VLL in each data state given."""
    pairs = list(zip(master.inputs[::2], master.inputs[1::2]))
    terms = []
    for state, amps in currents.items():
        rails = "*".join(f"v({true if bit else complement})" for (true, complement), bit in zip(pairs, state))
        terms.append(f"{amps}*{rails}/v(VDD)^{len(pairs)}")
    ports = " ".join((*master.inputs, *master.outputs, "PHI PHIB VLH VLL VDD VSS"))
    return "\n".join([
        f".subckt {master.name} {ports}",
        f"BL VLH VLL I = ({' + '.join(terms) or '0'})*1n",
        "RX X VSS 1meg",
        "RXN X_N VSS 1meg",
        ".ends",
    ])


def run(tmp_path, currents):
    """The figures with stand-ins; currents maps (master, state) to nA."""
    cells = "\n".join(
        stand_in(master, {state: amps for (name, state), amps in currents.items() if name == master.name})
        for master in MASTERS
    )
    title, body = logic.deck(MASTERS, "test").split("\n", 1)
    (tmp_path / "bench.sp").write_text("\n".join([title, CORNER, cells, body]))
    output = spice.run(tmp_path / "bench.sp", tmp_path)
    return logic.figures(output, MASTERS, "the test's output")


def test_deck_names_its_command_and_reads_every_state():
    lines = logic.deck(MASTERS, "o_eqc").splitlines()
    assert lines[1].startswith("* Written by `.venv/bin/python benches/sizing/logic_current.py o_eqc`")
    assert sum(line.startswith("let logic_bl_mux2_") and "i(vlh_" in line for line in lines) == 16


@pytest.mark.parametrize("first, second", [(60, 50), (50, 60)])
def test_takes_the_worst_state_in_either_order(tmp_path, first, second):
    figures = run(tmp_path, {("bl_mux2_a", (0, 1, 1)): first, ("bl_mux2_a", (1, 0, 0)): second})
    assert figures["logic_na"] == pytest.approx(60, rel=1e-4)
    assert figures["logic_bl_mux2_a_na"] == pytest.approx(60, rel=1e-4)
    assert figures["logic_bl_mux2_b_na"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(60, 50), (50, 60)])
def test_takes_the_worst_master_in_either_order(tmp_path, first, second):
    figures = run(tmp_path, {("bl_mux2_a", (1, 1, 1)): first, ("bl_mux2_b", (0, 0, 0)): second})
    assert figures["logic_na"] == pytest.approx(60, rel=1e-4)
    assert figures["logic_bl_mux2_a_na"] == pytest.approx(first, rel=1e-4)
    assert figures["logic_bl_mux2_b_na"] == pytest.approx(second, rel=1e-4)


def test_reads_every_state_of_both_masters(tmp_path):
    for master in MASTERS:
        for state in bias.states(master):
            folder = tmp_path / bias.tag(master, state)
            folder.mkdir()
            assert run(folder, {(master.name, state): 75})["logic_na"] == pytest.approx(75, rel=1e-4)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("logic_na = ", "logic_na = 1.5.2\nlost = "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("logic_bl_mux2_b_na")),
    lambda text: text + "\nlogic_na = 1\n",
])
def test_garbled_output_fails(tmp_path, garble):
    run(tmp_path, {("bl_mux2_a", (1, 0, 1)): 5})
    output = (tmp_path / spice.LOG).read_text()
    with pytest.raises(PairedrailError):
        logic.figures(garble(output), MASTERS, "the test's output")


def test_a_changed_bias_deck_fails(monkeypatch):
    monkeypatch.setattr(logic.bias, "deck", lambda chosen: "Title\n* other\n.control\n.endc\n.end\n")
    with pytest.raises(PairedrailError, match="no longer writes"):
        logic.deck(MASTERS, "b2")


def test_command_refuses_an_unknown_variant():
    result = subprocess.run([sys.executable, str(SIZING / "logic_current.py"), "nosuch"], capture_output=True, text=True)
    assert result.returncode == 2 and "no variant 'nosuch'" in result.stderr and not result.stdout
