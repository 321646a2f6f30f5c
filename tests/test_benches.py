import importlib.util
import subprocess
import sys
import tomllib

import pytest

from pairedrail import chain as chain_deck
from pairedrail import cli, kit, spice
from pairedrail.errors import PairedrailError

BENCHES = kit.ROOT / "benches"
CORNER = ".param vdd=1.2 vlh=0.826 vll=0.374"
PORTS = "A A_N X X_N PHI PHIB VLH VLL VDD VSS"
JUDGED = sum(chain_deck.CYCLES - (chain_deck.FILL - k // 2) for k in range(1, chain_deck.STAGES + 1))


def run_bench(tmp_path, deck, cells):
    """Run a bench as signoff composes it: title, corner parameters, cells, the deck's body."""
    text = deck if "\n" in deck else (BENCHES / deck).read_text()
    title, body = text.split("\n", 1)
    (tmp_path / "bench.sp").write_text("\n".join([title, CORNER, cells, body]))
    return spice.run(tmp_path / "bench.sp", tmp_path)


# BIAS BENCH
# Stand-in cells draw set currents, in nA, from the Logic side into the low clock and from the
# high clock into the low rail, chosen by the data state (A high or low).

def bias_cell(master, state_1, state_0):
    low, high = ("PHI", "PHIB") if master == "bl_buf_a" else ("PHIB", "PHI")
    return "\n".join([
        f".subckt {master} {PORTS}",
        f"BLH VLH {low} I = ({state_1[0]}*v(A) + {state_0[0]}*v(A_N))/v(VDD)*1n",
        f"BLL {high} VLL I = ({state_1[1]}*v(A) + {state_0[1]}*v(A_N))/v(VDD)*1n",
        "RX X VSS 1meg",
        "RXN X_N VSS 1meg",
        ".ends",
    ])


def bias(tmp_path, a1, a0, b1, b0):
    cells = bias_cell("bl_buf_a", a1, a0) + "\n" + bias_cell("bl_buf_b", b1, b0)
    output = run_bench(tmp_path, "bias.sp", cells)
    names = ("boost_na", "boost_a_na", "boost_b_na", "vlh_path_na", "vll_path_na")
    return {name: spice.measure(output, name) for name in names}


def test_bias_sums_each_master_and_state(tmp_path):
    figures = bias(tmp_path, a1=(30, 20), a0=(10, 5), b1=(7, 3), b0=(40, 1))
    assert figures["boost_a_na"] == pytest.approx(50, rel=1e-3)
    assert figures["boost_b_na"] == pytest.approx(41, rel=1e-3)
    assert figures["boost_na"] == pytest.approx(50, rel=1e-3)
    assert figures["vlh_path_na"] == pytest.approx(40, rel=1e-3)
    assert figures["vll_path_na"] == pytest.approx(20, rel=1e-3)


@pytest.mark.parametrize("a1, a0, b1, b0, worst", [
    ((60, 10), (5, 5), (1, 1), (2, 2), 70),  # state 1 of _a
    ((5, 5), (60, 10), (1, 1), (2, 2), 70),  # state 0 of _a
    ((1, 1), (2, 2), (60, 10), (5, 5), 70),  # state 1 of _b
    ((1, 1), (2, 2), (5, 5), (60, 10), 70),  # state 0 of _b
])
def test_bias_takes_the_worst_in_either_order(tmp_path, a1, a0, b1, b0, worst):
    assert bias(tmp_path, a1, a0, b1, b0)["boost_na"] == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("vll_path", [40.1, 39.9])
def test_bias_resolves_currents_either_side_of_the_limit(tmp_path, vll_path):
    boost = bias(tmp_path, a1=(60, vll_path), a0=(0, 0), b1=(0, 0), b0=(0, 0))["boost_na"]
    assert boost == pytest.approx(60 + vll_path, rel=1e-4)


def test_bias_keeps_the_sign_of_a_reversed_current(tmp_path):
    figures = bias(tmp_path, a1=(-5, -5), a0=(-5, -5), b1=(-5, -5), b0=(-5, -5))
    assert figures["boost_na"] == pytest.approx(-10, rel=1e-3)


def test_bias_without_a_master_fails(tmp_path):
    with pytest.raises(PairedrailError):
        run_bench(tmp_path, "bias.sp", bias_cell("bl_buf_a", (1, 1), (1, 1)))


def test_bias_with_a_port_short_fails(tmp_path):
    cells = bias_cell("bl_buf_a", (1, 1), (1, 1)) + "\n" + bias_cell("bl_buf_b", (1, 1), (1, 1))
    with pytest.raises(PairedrailError):
        run_bench(tmp_path, "bias.sp", cells.replace(f"bl_buf_b {PORTS}", f"bl_buf_b {PORTS[:-4]}"))


# CHAIN BENCH
# A stand-in stage passes its input on half a period later, regenerated to a swing of frac*VDD,
# so that every datum sits at each stage's Boost peak an eighth of a period after it changed.

def chain_cell(master, frac, delay="per/2", inverted=False):
    sign = "-" if inverted else "+"
    return "\n".join([
        f".param frac_{master} = {{{frac}}}",
        f".subckt {master} {PORTS}",
        f"TA A 0 AD 0 Z0=1k TD={{{delay}}}",
        "RA AD 0 1k",
        f"TN A_N 0 ADN 0 Z0=1k TD={{{delay}}}",
        "RN ADN 0 1k",
        f"BX X 0 V = v(VDD)/2*(1 {sign} {{frac_{master}}}*tanh(50*(v(AD) - v(ADN))))",
        f"BXN X_N 0 V = v(VDD)/2*(1 {'+' if inverted else '-'} {{frac_{master}}}*tanh(50*(v(AD) - v(ADN))))",
        ".ends",
    ])


def chain(tmp_path, cell_a, cell_b, deck="chain_buf.sp", names=("errors", "min_swing_frac", "fmax_mhz")):
    output = run_bench(tmp_path, deck, cell_a + "\n" + cell_b)
    return {name: spice.measure(output, name) for name in names}


def until(mhz, frac):
    """frac up to mhz and a swing of half VDD above, which ends the sweep there."""
    return f"freq < {mhz + 1}e6 ? {frac} : 0.5"


@pytest.mark.parametrize("frac, errors, fmax", [(0.81, 0, 400), (0.79, JUDGED, 0)])
def test_chain_just_past_the_swing_limit(tmp_path, frac, errors, fmax):
    figures = chain(tmp_path, chain_cell("bl_buf_a", until(400, frac)), chain_cell("bl_buf_b", until(400, frac)))
    assert figures["errors"] == errors
    assert figures["min_swing_frac"] == pytest.approx(frac, abs=1e-3)
    assert figures["fmax_mhz"] == fmax


def test_chain_judges_every_stage_after_the_fill(tmp_path):
    assert JUDGED == 240
    figures = chain(tmp_path, chain_cell("bl_buf_a", 0.5), chain_cell("bl_buf_b", 0.5))
    assert figures["errors"] == JUDGED


@pytest.mark.parametrize("frac_a, frac_b", [(0.85, 0.95), (0.95, 0.85)])
def test_chain_takes_the_least_swing_in_either_order(tmp_path, frac_a, frac_b):
    figures = chain(tmp_path, chain_cell("bl_buf_a", until(250, frac_a)), chain_cell("bl_buf_b", until(250, frac_b)))
    assert figures["errors"] == 0
    assert figures["min_swing_frac"] == pytest.approx(0.85, abs=1e-3)
    assert figures["fmax_mhz"] == 250


def test_chain_counts_a_wrong_sign(tmp_path):
    figures = chain(tmp_path, chain_cell("bl_buf_a", 0.9), chain_cell("bl_buf_b", 0.9, inverted=True))

    # every _b stand-in inverts, so a stage is wrong after an odd number of them
    wrong = sum(
        chain_deck.CYCLES - (chain_deck.FILL - k // 2)
        for k in range(1, chain_deck.STAGES + 1)
        if (k // 2) % 2
    )
    assert wrong > 0
    assert figures["errors"] == wrong
    assert figures["min_swing_frac"] == pytest.approx(-0.9, abs=1e-3)
    assert figures["fmax_mhz"] == 0


def test_chain_counts_a_stage_a_cycle_late(tmp_path):
    figures = chain(tmp_path, chain_cell("bl_buf_a", 0.9), chain_cell("bl_buf_b", 0.9, delay="per"))
    assert figures["errors"] > 0
    assert figures["fmax_mhz"] == 0


def test_chain_without_a_judged_stage_fails(tmp_path):
    text = (BENCHES / "chain_buf.sp").read_text()
    short = "\n".join(
        line for line in text.splitlines() if not line.startswith(("X8 ", "X9 ", "CX8 ", "CXN8 ", "CX9 ", "CXN9 "))
    )
    with pytest.raises(PairedrailError):
        chain(tmp_path, chain_cell("bl_buf_a", 0.9), chain_cell("bl_buf_b", 0.9), deck=short)


def test_chain_with_an_undriven_stage_counts_errors(tmp_path):
    text = (BENCHES / "chain_buf.sp").read_text()
    short = "\n".join(line for line in text.splitlines() if not line.startswith("X8 "))
    figures = chain(tmp_path, chain_cell("bl_buf_a", 0.9), chain_cell("bl_buf_b", 0.9), deck=short)
    assert figures["errors"] > 0
    assert figures["fmax_mhz"] == 0


def test_chain_that_passes_every_step_prints_no_fmax(tmp_path):
    ceiling = chain_deck.START_MHZ + (chain_deck.STEPS - 1) * chain_deck.STEP_MHZ
    names = ("errors", "min_swing_frac", "sweep_ceiling_mhz")
    figures = chain(tmp_path, chain_cell("bl_buf_a", 0.9), chain_cell("bl_buf_b", 0.9), names=names)
    assert figures == {"errors": 0, "min_swing_frac": pytest.approx(0.9, abs=1e-3), "sweep_ceiling_mhz": ceiling}
    with pytest.raises(PairedrailError, match="'fmax_mhz' missing"):
        spice.measure((tmp_path / spice.LOG).read_text(), "fmax_mhz")


# GENERATED DECKS

def test_chain_data_toggles_about_half_the_cycles():
    bits = chain_deck.data_bits()
    toggles = sum(bits[m] != bits[m - 1] for m in range(1, len(bits)))
    assert len(bits) >= 24
    assert 0.4 <= toggles / (len(bits) - 1) <= 0.6


def test_benches_command_writes_every_deck(tmp_path, capsys):
    assert cli.main(["benches", "--out-dir", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(chain_deck.DECKS)
    assert (tmp_path / "chain_buf.sp").read_text() == chain_deck.deck()


def test_benches_command_into_a_missing_folder_fails(tmp_path, capsys):
    assert cli.main(["benches", "--out-dir", str(tmp_path / "absent")]) == 2
    assert "does not exist" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# VARIANT RUNNER

def load_variants():
    spec = importlib.util.spec_from_file_location("variants", BENCHES / "sizing" / "variants.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_variants(*arguments):
    return subprocess.run(
        [sys.executable, str(BENCHES / "sizing" / "variants.py"), *arguments], capture_output=True, text=True
    )


def test_variant_runner_rejects_an_unknown_variant():
    result = run_variants("nosuch")
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "no variant 'nosuch'" in lines[0]


def test_variant_configuration_points_at_the_variant():
    variants = load_variants()
    config = tomllib.loads(variants.configuration("stack2"))
    assert config["name"] == "sizing-stack2"
    assert config["library"]["schematic"] == "benches/sizing/variants/stack2/{cell}.spice"
    assert tomllib.loads(variants.configuration("final"))["library"]["schematic"] == "cells/*/{cell}.spice"
