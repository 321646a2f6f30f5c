import math
from pathlib import Path

import pytest

from pairedrail import chain, energy, spice
from pairedrail.errors import PairedrailError

CASES = Path(__file__).parent / "cases" / "energy"
KINDS = {"phi": "clock", "phib": "clock", "vlh": "dc", "vll": "dc", "vdd": "dc"}
TOLERANCE = 0.01  # relative; a factor of 2 or a swapped sign is far outside it

# the circuits of hand.sp
VOLTS = 1.2
OHMS = 10e3
FARADS = 10e-15
FREQ = 250e6
RUN = 12e-9
SETTLED = 4e-9  # 40 RC, where the sinusoid's window starts


def source(label, element, node, kind="dc"):
    return energy.Source(label, element, node, kind)


def hand_deck(stop=RUN):
    lines = [".control", f"tran 1p {RUN:g} 0 5p uic"]
    lines += energy.control([source("vcharge", "VCHARGE", "a")], 0, stop)
    lines += energy.control([source("vclock", "VCLOCK", "k", "clock")], SETTLED, stop)
    lines += energy.control([source("vhigh", "VHIGH", "h"), source("vlow", "VLOW", "l")], 0, stop)

    # the charging resistor's own loss, integrated apart from any source
    lines += [
        f"let p_rcharge = (v(a) - v(c))*(v(a) - v(c))/{OHMS:g}",
        f"meas tran e_rcharge integ p_rcharge from=0 to={RUN:g}",
        "let e_rcharge_fj = e_rcharge*1e15",
        'echo "e_rcharge_fj = $&e_rcharge_fj"',
        ".endc",
        ".end",
    ]
    return (CASES / "hand.sp").read_text() + "\n" + "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    (folder / "hand.sp").write_text(hand_deck())
    output = spice.run(folder / "hand.sp", folder)
    return energy.read(output, ("vcharge", "vclock", "vhigh", "vlow", "rcharge"))


# AGAINST HAND CALCULATIONS

def test_charging_takes_c_v_squared_half_into_the_resistor(hand):
    assert hand["vcharge"] == pytest.approx(FARADS * VOLTS**2 * 1e15, rel=TOLERANCE)
    assert hand["rcharge"] == pytest.approx(FARADS * VOLTS**2 / 2 * 1e15, rel=TOLERANCE)


def test_sinusoid_returns_all_but_the_resistor_loss(hand):
    w = 2 * math.pi * FREQ
    current = w * FARADS * VOLTS / (2 * math.sqrt(1 + (w * OHMS * FARADS) ** 2))
    cycles = round((RUN - SETTLED) * FREQ)
    assert hand["vclock"] == pytest.approx(cycles * OHMS * current**2 / (2 * FREQ) * 1e15, rel=TOLERANCE)


def test_a_delivering_source_is_positive_and_a_sinking_one_negative(hand):
    amps = (VOLTS - 0.4) / OHMS
    assert hand["vhigh"] == pytest.approx(VOLTS * amps * RUN * 1e15, rel=TOLERANCE)
    assert hand["vlow"] == pytest.approx(-0.4 * amps * RUN * 1e15, rel=TOLERANCE)

    cycles = round(RUN * FREQ)
    figures = energy.account(
        {"vhigh": hand["vhigh"], "vlow": hand["vlow"]}, {"vhigh": "dc", "vlow": "dc"},
        stages=1, cycles=cycles, freq=FREQ, vll=0.4, sink="vlow",
    )
    assert figures.sink_ua == pytest.approx(amps * 1e6, rel=TOLERANCE)
    assert figures.credited_fj == pytest.approx((VOLTS - 0.4) * amps / FREQ * 1e15, rel=TOLERANCE)
    assert figures.no_credit_fj == pytest.approx(VOLTS * amps / FREQ * 1e15, rel=TOLERANCE)


def test_a_window_past_the_run_fails(tmp_path):
    (tmp_path / "hand.sp").write_text(hand_deck(stop=2 * RUN))
    with pytest.raises(PairedrailError, match="after the run"):
        spice.run(tmp_path / "hand.sp", tmp_path)


# CREDIT

@pytest.mark.parametrize("energies, credited, no_credit, sink", [
    # vll sinks, vlh delivers, and the other way round
    ({"phi": 3.0, "phib": 2.5, "vlh": 1.25, "vll": -0.75, "vdd": 0.5}, 6.5, 7.25, 0.75),
    ({"phi": 3.0, "phib": 2.5, "vlh": -0.75, "vll": 1.25, "vdd": 0.5}, 6.5, 7.25, -1.25),
    # two DC sinks of unequal size
    ({"phi": 3.0, "phib": 2.5, "vlh": 1.25, "vll": -0.75, "vdd": -0.5}, 5.5, 6.75, 0.75),
    # a clock that takes back more than it gave keeps its credit
    ({"phi": -1.0, "phib": 2.5, "vlh": 1.25, "vll": -0.75, "vdd": 0.5}, 2.5, 3.25, 0.75),
    # a source at exactly zero
    ({"phi": 3.0, "phib": 2.5, "vlh": 1.25, "vll": 0.0, "vdd": 0.5}, 7.25, 7.25, 0.0),
])
def test_no_credit_for_a_dc_sink_only(energies, credited, no_credit, sink):
    stages, cycles, vll = 2, 5, 0.4
    figures = energy.account(energies, KINDS, stages=stages, cycles=cycles, freq=FREQ, vll=vll)
    assert figures.credited_fj == pytest.approx(credited / stages / cycles, rel=1e-12)
    assert figures.no_credit_fj == pytest.approx(no_credit / stages / cycles, rel=1e-12)
    assert figures.sink_ua == pytest.approx(sink * 1e-15 / vll * FREQ / cycles / stages * 1e6, rel=1e-12)


def test_the_architecture_figure_of_two_femtocoulomb_is_half_a_microampere():
    energies = {"phi": 1.0, "phib": 1.0, "vlh": 0.0, "vll": -2e-15 * 0.374 * 1e15 * 8 * 28, "vdd": 0.0}
    figures = energy.account(energies, KINDS, stages=8, cycles=28, freq=250e6, vll=0.374)
    assert figures.sink_ua == pytest.approx(0.5, rel=1e-9)


# MISSING AND GARBLED FIGURES

def test_a_missing_source_figure_fails():
    energies = {"phi": 3.0, "phib": 2.5, "vlh": 1.25, "vll": -0.75}
    with pytest.raises(PairedrailError, match="missing for vdd"):
        energy.account(energies, KINDS, stages=1, cycles=1, freq=FREQ, vll=0.4)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.0", None, True])
def test_a_garbled_source_figure_fails(value):
    energies = {"phi": 3.0, "phib": 2.5, "vlh": 1.25, "vll": value, "vdd": 0.5}
    with pytest.raises(PairedrailError, match="vll"):
        energy.account(energies, KINDS, stages=1, cycles=1, freq=FREQ, vll=0.4)


def test_a_figure_without_a_kind_fails():
    energies = {"phi": 3.0, "phib": 2.5, "vlh": 1.25, "vll": -0.75, "vdd": 0.5, "vss": 0.1}
    with pytest.raises(PairedrailError, match="vss"):
        energy.account(energies, KINDS, stages=1, cycles=1, freq=FREQ, vll=0.4)


def test_a_sink_that_is_a_clock_fails():
    with pytest.raises(PairedrailError, match="sink"):
        energy.account({"phi": 1.0}, {"phi": "clock"}, stages=1, cycles=1, freq=FREQ, vll=0.4, sink="phi")


@pytest.mark.parametrize("text", [
    "e_phi_fj = 1.5\n",  # e_vll_fj missing
    "e_phi_fj = 1.5\ne_vll_fj = nan\n",
    "e_phi_fj = 1.5\ne_vll_fj = -0.75 fJ\n",
    "e_phi_fj = 1.5\ne_vll_fj = -0.75\ne_vll_fj = -0.75\n",
])
def test_reading_a_missing_or_garbled_output_fails(text):
    with pytest.raises(PairedrailError, match="e_vll_fj"):
        energy.read(text, ("phi", "vll"))


# CONTROL LINES

def test_control_prints_one_figure_per_source():
    sources = [source("phi", "VPHI", "phi", "clock"), source("vll", "VVLL", "vll")]
    lines = energy.control(sources, 16e-9, 128e-9)
    assert [line.strip() for line in lines if line.strip().startswith("echo \"e_")] == [
        'echo "e_phi_fj = $&e_phi_fj"', 'echo "e_vll_fj = $&e_vll_fj"',
    ]
    assert "  let p_phi = -v(phi)*i(vphi)" in lines


@pytest.mark.parametrize("sources, start, stop", [
    ([], 0, 1e-9),
    ([source("phi", "VPHI", "phi", "clock"), source("phi", "VPHIB", "phib", "clock")], 0, 1e-9),
    ([source("phi", "VPHI", "phi", "ac")], 0, 1e-9),
    ([source("PHI", "VPHI", "phi", "clock")], 0, 1e-9),
    ([source("phi", "VPHI", "phi", "clock")], 2e-9, 1e-9),
    ([source("phi", "VPHI", "phi", "clock")], 0, "1n"),
])
def test_control_rejects_a_bad_request(sources, start, stop):
    with pytest.raises(PairedrailError):
        energy.control(sources, start, stop)


# KIT CHAIN DECK
# The deck takes about a minute in ngspice, so the tests read its text and leave the run to the study.

def test_kit_deck_carries_the_bl_mux2_chains_stimulus():
    stages = chain.plan(chain.FUNCTIONS["mux2"])
    text = energy.kit_deck()
    lines = text.splitlines()

    # stages, supplies and loads
    cells = [line.split() for line in lines if line.startswith("X") and line.endswith(energy.KIT_CELL)]
    assert [cell[0] for cell in cells] == [f"X{k}" for k in range(1, chain.STAGES + 2)]
    assert [cell[5] for cell in cells] == ["vdd"] * chain.STAGES + ["vddx"]
    assert [cell[2] for cell in cells] == ["a0_1"] + [f"d{k}" for k in range(1, chain.STAGES + 1)]
    assert [line for line in lines if line.startswith("CD")] == [f"CD{k} d{k} 0 2f" for k in range(1, chain.STAGES + 2)]

    # every driven input follows the chain's plan
    for k, stage in enumerate(stages, 1):
        for pin, bits in zip(energy.KIT_PINS, stage.inputs):
            source = f"V{pin}_{k} {pin.lower()}_{k}_ideal 0 pwl(\n{chain.pwl(bits, 1, energy.KIT_OFFSET)})"
            assert (source in text) == (pin != "A0" or k == 1)
    assert "compose bits values " + " ".join(map(str, stages[chain.STAGES - 1].output)) in lines


def test_kit_window_holds_one_change_per_cycle():
    start, stop = energy.kit_window(chain.FILL, chain.CYCLES)
    changes = [m for m in range(1, chain.CYCLES) if start < m + energy.KIT_OFFSET < stop]
    assert stop - start == chain.CYCLES - chain.FILL
    assert changes == list(range(chain.FILL, chain.CYCLES))
    assert "let energy_fj = e_vdd_fj/8/28" in energy.kit_deck()


def test_kit_deck_at_an_unknown_corner_fails():
    with pytest.raises(PairedrailError, match="unknown corner"):
        energy.kit_deck("nokit")
