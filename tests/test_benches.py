import importlib.util
import subprocess
import sys
import tomllib

import pytest

from pairedrail import chain as chain_deck
from pairedrail import benches, bias, cli, kit, spice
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
# high clock into the low rail, chosen by the data state (the true rail of each input pair).

BIAS_MASTERS = [
    bias.Master(f"{function}_{suffix}", inputs, outputs, clock)
    for function, inputs, outputs in (
        ("bl_buf", ("A", "A_N"), ("X", "X_N")),
        ("bl_nand2", ("A", "A_N", "B", "B_N"), ("Y", "Y_N")),
        ("bl_mux2", ("A0", "A0_N", "A1", "A1_N", "S", "S_N"), ("X", "X_N")),
    )
    for suffix, clock in (("a", "PHI"), ("b", "PHIB"))
]


def bias_cell(master, currents):
    """A stand-in for master; currents maps a state to its (vlh path, vll path) in nA, others draw none."""
    low, high = ("PHI", "PHIB") if master.boost == "PHI" else ("PHIB", "PHI")
    pairs = list(zip(master.inputs[::2], master.inputs[1::2]))

    def draw(path):
        terms = []
        for state, amps in currents.items():
            rails = "*".join(f"v({true if bit else complement})" for (true, complement), bit in zip(pairs, state))
            terms.append(f"{amps[path]}*{rails}/v(VDD)^{len(pairs)}")
        return " + ".join(terms) or "0"

    ports = " ".join((*master.inputs, *master.outputs, "PHI PHIB VLH VLL VDD VSS"))
    return "\n".join([
        f".subckt {master.name} {ports}",
        f"BLH VLH {low} I = ({draw(0)})*1n",
        f"BLL {high} VLL I = ({draw(1)})*1n",
        f"RX {master.outputs[0]} VSS 1meg",
        f"RXN {master.outputs[1]} VSS 1meg",
        ".ends",
    ])


def run_bias(tmp_path, currents, masters=BIAS_MASTERS, cells=None):
    """The bench's figures with stand-ins; currents maps (master, state) to (vlh path, vll path)."""
    if cells is None:
        cells = "\n".join(
            bias_cell(master, {state: amps for (name, state), amps in currents.items() if name == master.name})
            for master in masters
        )
    output = run_bench(tmp_path, bias.deck(masters), cells)
    return bias.figures(output, masters)


def test_bias_sums_each_master_and_state(tmp_path):
    figures = run_bias(tmp_path, {
        ("bl_buf_a", (1,)): (30, 20), ("bl_buf_a", (0,)): (10, 5),
        ("bl_buf_b", (0,)): (7, 3),
        ("bl_nand2_a", (1, 0)): (12, 4), ("bl_nand2_a", (0, 1)): (2, 13),
        ("bl_nand2_b", (0, 0)): (40, 1),
        ("bl_mux2_a", (1, 0, 1)): (9, 9), ("bl_mux2_a", (0, 1, 0)): (19, 0.5),
        ("bl_mux2_b", (1, 1, 1)): (0.25, 35), ("bl_mux2_b", (0, 0, 0)): (1, 1),
    })
    assert figures == {
        "boost_na": pytest.approx(50, rel=1e-3),
        "boost_bl_buf_a_na": pytest.approx(50, rel=1e-3),
        "boost_bl_buf_b_na": pytest.approx(10, rel=1e-3),
        "boost_bl_nand2_a_na": pytest.approx(16, rel=1e-3),
        "boost_bl_nand2_b_na": pytest.approx(41, rel=1e-3),
        "boost_bl_mux2_a_na": pytest.approx(19.5, rel=1e-3),
        "boost_bl_mux2_b_na": pytest.approx(35.25, rel=1e-3),
        "vlh_path_na": pytest.approx(40, rel=1e-3),
        "vll_path_na": pytest.approx(35, rel=1e-3),
    }


def test_bias_covers_every_data_state(tmp_path):
    assert [len(bias.states(master)) for master in BIAS_MASTERS] == [2, 2, 4, 4, 8, 8]
    deck = bias.deck(BIAS_MASTERS)
    assert sum(line.startswith("X") for line in deck.splitlines()) == 28
    for master in BIAS_MASTERS:
        for state in bias.states(master):
            currents = {(master.name, state): (60, 10)}
            folder = tmp_path / f"{master.name}_{''.join(map(str, state))}"
            folder.mkdir()
            figures = run_bias(folder, currents)
            assert figures["boost_na"] == pytest.approx(70, rel=1e-3)
            assert figures[f"boost_{master.name}_na"] == pytest.approx(70, rel=1e-3)


@pytest.mark.parametrize("first, second", [((60, 10), (50, 15)), ((50, 15), (60, 10))])
@pytest.mark.parametrize("where", [
    (("bl_buf_a", (1,)), ("bl_mux2_b", (0, 0, 0))),  # first master against last
    (("bl_mux2_a", (0, 1, 1)), ("bl_mux2_a", (1, 0, 0))),  # two states of one master
    (("bl_nand2_b", (0, 1)), ("bl_nand2_a", (0, 1))),  # one state on both phases
])
def test_bias_takes_the_worst_in_either_order(tmp_path, first, second, where):
    figures = run_bias(tmp_path, {where[0]: first, where[1]: second})
    assert figures["boost_na"] == pytest.approx(70, rel=1e-4)
    assert figures["vlh_path_na"] == pytest.approx(60, rel=1e-4)
    assert figures["vll_path_na"] == pytest.approx(15, rel=1e-4)


@pytest.mark.parametrize("vll_path, over", [(40.1, True), (39.9, False)])
def test_bias_resolves_currents_either_side_of_the_limit(tmp_path, vll_path, over):
    boost = run_bias(tmp_path, {("bl_mux2_b", (1, 0, 1)): (60, vll_path)})["boost_na"]
    assert boost == pytest.approx(60 + vll_path, rel=1e-5)
    assert (boost > 100) is over


def test_bias_keeps_the_sign_of_a_reversed_current(tmp_path):
    currents = {(master.name, state): (-5, -5) for master in BIAS_MASTERS for state in bias.states(master)}
    assert run_bias(tmp_path, currents)["boost_na"] == pytest.approx(-10, rel=1e-3)


def test_bias_without_a_master_fails(tmp_path):
    cells = "\n".join(bias_cell(master, {}) for master in BIAS_MASTERS if master.name != "bl_mux2_b")
    with pytest.raises(PairedrailError):
        run_bias(tmp_path, {}, cells=cells)


def test_bias_with_a_port_short_fails(tmp_path):
    cells = "\n".join(bias_cell(master, {}) for master in BIAS_MASTERS)
    cells = cells.replace(".subckt bl_nand2_a A A_N B B_N", ".subckt bl_nand2_a A A_N B")
    with pytest.raises(PairedrailError):
        run_bias(tmp_path, {}, cells=cells)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("boost_bl_nand2_b_na = ", "boost_bl_nand2_b_na = nan\n"),
    lambda text: text.replace("boost_na = ", "boost_na = 1.5.2\nlost = "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("vll_path_na")),
    lambda text: text + "\nboost_na = 1\n",
])
def test_bias_with_a_garbled_output_fails(tmp_path, garble):
    run_bias(tmp_path, {("bl_buf_a", (1,)): (1, 1)})
    output = (tmp_path / spice.LOG).read_text()
    with pytest.raises(PairedrailError):
        bias.figures(garble(output), BIAS_MASTERS)


# BIAS MASTERS

def test_bias_masters_come_from_the_registry():
    assert {master.name: master for master in bias.masters()} == {m.name: m for m in BIAS_MASTERS}
    assert [master.name for master in bias.masters(["bl_nand2"])] == ["bl_nand2_a", "bl_nand2_b"]
    with pytest.raises(PairedrailError, match="unknown function bl_nosuch"):
        bias.masters(["bl_nosuch"])


@pytest.mark.parametrize("masters", [
    [],
    [BIAS_MASTERS[0], BIAS_MASTERS[0]],
    [bias.Master("bl_buf_a", ("A", "A_N"), ("X", "X_N"), "VLH")],
    [bias.Master("bl_buf_a", ("A", "A_N"), ("X",), "PHI")],
])
def test_bias_deck_rejects_a_bad_master_list(masters):
    with pytest.raises(PairedrailError):
        bias.deck(masters)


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
    log = (tmp_path / spice.LOG).read_text()
    assert "stage 8 has no output" in log
    for name in ("errors", "min_swing_frac", "fmax_mhz", "sweep_ceiling_mhz"):
        assert spice.values(log, name) == []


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
    written = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    assert written == sorted(benches.DECKS)
    for function in ("buf", "nand2", "mux2"):
        assert (tmp_path / f"chain_{function}.sp").read_text() == chain_deck.deck(function)
        assert (tmp_path / f"load_{function}.sp").read_text() == chain_deck.load_deck(function)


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


def test_variant_runner_runs_extracted_cells_only_as_drawn():
    result = run_variants("b2", "--bench", "chain_buf", "--extracted")
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "NAME must be final" in lines[0]


def test_route_script_rejects_a_setting_it_cannot_make():
    for setting in ("nokit.X=1", "boost.NOSUCH=1", "boost.GATE_PITCH"):
        result = subprocess.run([sys.executable, str(BENCHES / "layout" / "route_master.py"), "bl_buf_a", "--set", setting],
                                capture_output=True, text=True)
        assert result.returncode == 2 and "give MODULE.NAME=VALUE" in result.stderr


def test_variant_configuration_points_at_the_variant():
    variants = load_variants()
    tag, text = variants.configuration("b2", "chain_buf", "ss")
    config = tomllib.loads(text)
    assert config["name"] == f"sizing-{tag}" and tag == "b2.chain_buf.ss"
    assert config["library"]["schematic"] == "benches/sizing/variants/b2/{cell}.spice"
    _, final = variants.configuration("final", "chain_buf", "ss")
    assert tomllib.loads(final)["library"]["schematic"] == "cells/*/{cell}.spice"


# VARIANT ENERGY
# The runner's energy figures come from energy.account, so a wrong credit fails tests/test_energy.py.

ENERGY_OUTPUT = "e_phi_fj = 100\ne_phib_fj = 80\ne_vlh_fj = 30\ne_vll_fj = -20\ne_vdd_fj = 10\nvll_volts = 0.374\n"


def test_variant_energy_counts_the_vll_sink_only_with_credit():
    figures = load_variants().energy_figures(ENERGY_OUTPUT)
    share = 8 * 28
    assert figures["energy_fj"] == pytest.approx(200 / share, rel=1e-12)
    assert figures["energy_no_credit_fj"] == pytest.approx(220 / share, rel=1e-12)
    assert figures["vll_sink_ua"] == pytest.approx(20e-15 / 0.374 / (28 * 4e-9) / 8 * 1e6, rel=1e-12)


@pytest.mark.parametrize("output", [
    ENERGY_OUTPUT.replace("vll_volts = 0.374\n", ""),
    ENERGY_OUTPUT.replace("e_vdd_fj = 10", "e_vdd_fj = ten"),
    ENERGY_OUTPUT.replace("e_phib_fj = 80\n", ""),
])
def test_variant_energy_of_a_missing_or_garbled_figure_fails(output):
    with pytest.raises(PairedrailError):
        load_variants().energy_figures(output)


def test_variant_energy_deck_prints_each_source_and_no_sum():
    deck = load_variants().energy_deck(2)
    printed = [line.strip() for line in deck.splitlines() if line.strip().startswith(("echo \"e_", "echo \"v"))]
    assert printed == [f'echo "e_{label}_fj = $&e_{label}_fj"' for label in ("phi", "phib", "vlh", "vll", "vdd")] + [
        'echo "vll_volts = $&vll_volts"']


# VARIANT RUNNER LOGS
# signoff names a run's folder after the corner and each --at value as it reads it, so the runner takes
# the one log it finds.

def run_main_with_logs(monkeypatch, folders, capsys):
    variants = load_variants()
    monkeypatch.setattr(variants, "SCRATCH", kit.ROOT / "build" / "tests" / "variants")

    def fake_signoff(command, cwd):
        runs = kit.ROOT / "build" / "signoff" / "sizing-b2.bias.tt.temp125.sim.bias" / "spec" / "bias"
        for folder in folders:
            (runs / folder).mkdir(parents=True, exist_ok=True)
            (runs / folder / "run.log").write_text("boost_na = 406.0\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(variants.subprocess, "run", fake_signoff)
    monkeypatch.setattr(sys, "argv", ["variants.py", "b2", "--bench", "bias", "--at", "temp=125"])
    with pytest.raises(SystemExit) as stop:
        variants.main()
    return stop.value.code, capsys.readouterr()


def test_variant_runner_reads_the_one_log_whatever_its_folder(monkeypatch, capsys):
    code, output = run_main_with_logs(monkeypatch, ["tt_temp_125.0"], capsys)
    assert code == 0 and output.out.splitlines() == ["boost_na = 406.0"]


@pytest.mark.parametrize("folders", [[], ["tt_temp_125", "tt_temp_125.0"]])
def test_variant_runner_without_exactly_one_log_fails(monkeypatch, capsys, folders):
    code, output = run_main_with_logs(monkeypatch, folders, capsys)
    assert code == 2 and f"left {len(folders)} logs" in output.err
