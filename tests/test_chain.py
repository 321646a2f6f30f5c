import re

import pytest

from pairedrail import chain, kit, spice
from pairedrail.errors import PairedrailError

CASES = kit.ROOT / "tests" / "cases" / "chain"
CORNER = ".param vdd=1.2 vlh=0.826 vll=0.374"
FIGURES = ("errors", "min_swing_frac", "fmax_mhz")
FUNCTIONS = list(chain.FUNCTIONS)


def judged(k):
    return chain.CYCLES - chain.first_judged(k)


def run(tmp_path, deck, cells="", params=()):
    """Run a deck as signoff composes it: title, corner parameters, cells, the deck's body."""
    title, body = deck.split("\n", 1)
    (tmp_path / "bench.sp").write_text("\n".join([title, CORNER, *params, cells, body]))
    return spice.run(tmp_path / "bench.sp", tmp_path)


def until(limit, frac, name="freq"):
    """frac up to limit and a swing of half VDD above, which ends the sweep there."""
    return f"{name} < {limit} ? {frac} : 0.5"


# PLAN

@pytest.mark.parametrize("name", FUNCTIONS)
def test_each_stage_follows_its_function_and_the_stage_before(name):
    function = chain.FUNCTIONS[name]
    stages = chain.plan(function)
    assert len(stages) == chain.STAGES + 1
    assert stages[0].inputs[0] == chain.data_bits()
    for k, stage in enumerate(stages):
        assert stage.output == [function.logic(*bits) for bits in zip(*stage.inputs)]
        if k:
            assert stage.inputs[0] == stages[k - 1].output


SENSITIVE = {
    "buf": {"A": lambda a: True},
    "nand2": {"A": lambda a, b: b, "B": lambda a, b: a},
    "mux2": {"A0": lambda a0, a1, s: not s, "A1": lambda a0, a1, s: s, "S": lambda a0, a1, s: a0 != a1},
}


@pytest.mark.parametrize("name", FUNCTIONS)
def test_every_input_changes_the_output_in_judged_cycles(name):
    function = chain.FUNCTIONS[name]
    for k, stage in enumerate(chain.plan(function)[:chain.STAGES], 1):
        for i, pin in enumerate(function.inputs):
            bits = stage.inputs[i]
            count = sum(
                bits[m] != bits[m - 1] and SENSITIVE[name][pin](*(b[m] for b in stage.inputs))
                for m in range(max(1, chain.first_judged(k)), chain.CYCLES)
            )
            assert count >= chain.CAUSES, (k, pin)
            assert count == stage.causes[pin]


@pytest.mark.parametrize("name", ["nand2", "mux2"])
def test_other_inputs_toggle_in_half_the_cycles(name):
    for stage in chain.plan(chain.FUNCTIONS[name]):
        for bits in stage.inputs[1:]:
            assert chain.toggles(bits) == chain.CYCLES // 2


def test_a_function_blind_to_an_input_cannot_be_planned():
    blind = chain.Function("bl_blind", ("A", "B"), lambda a, b: a)
    with pytest.raises(PairedrailError, match="stage 1"):
        chain.plan(blind)


# DECKS

def vectors(deck):
    found = re.findall(r"(?m)^compose bits(\d+) values (.*)$", deck)
    return {int(k): [int(bit) for bit in bits.split()] for k, bits in found}


@pytest.mark.parametrize("name", FUNCTIONS)
@pytest.mark.parametrize("writer", [chain.deck, chain.load_deck])
def test_deck_holds_one_vector_per_judged_stage(name, writer):
    stages = chain.plan(chain.FUNCTIONS[name])
    assert vectors(writer(name)) == {k: stages[k - 1].output for k in range(1, chain.STAGES + 1)}


def test_buf_vectors_are_the_data():
    assert set(map(tuple, vectors(chain.deck("buf")).values())) == {tuple(chain.data_bits())}


def test_stage_lines_follow_the_port_order():
    deck = chain.deck("mux2")
    assert "X1 a a_n a1_1 a1n_1 s_1 sn_1 x1 xn1 phi phib vlh vll vdd 0 bl_mux2_a" in deck
    assert "X2 x1 xn1 a1_2 a1n_2 s_2 sn_2 x2 xn2 phi phib vlh vll vdd 0 bl_mux2_b" in deck
    assert "X9 x8 xn8 a1_9 a1n_9 s_9 sn_9 x9 xn9 phi phib vlh vll vdd 0 bl_mux2_a" in deck
    assert "X4 x3 xn3 b_4 bn_4 x4 xn4 phi phib vlh vll vdd 0 bl_nand2_b" in chain.deck("nand2")


def source(deck, name):
    """(time in periods, level) of a PWL source, levels 1 for {vdd} and 0 for 0, edges taken at their middle."""
    text = re.search(rf"(?ms)^{name} \S+ 0 pwl\(\n(.*?)\)$", deck)[1]
    points = []
    for line in text.splitlines():
        time, level = line[2:].split()
        at = float(re.match(r"\{([-\d.]+)\*per", time)[1]) if time != "0" else 0.0
        points.append((at, 1 if level == "{vdd}" else 0))
    return points


def level(points, at):
    before = [value for time, value in points if time <= at]
    return before[-1]


@pytest.mark.parametrize("name", ["nand2", "mux2"])
def test_other_inputs_hold_through_the_logic_phase(name):
    # Stage k's Logic phase is centred on m*T + (k - 1)*T/2 and lasts half a period.
    function = chain.FUNCTIONS[name]
    deck = chain.deck(name)
    for k, stage in enumerate(chain.plan(function), 1):
        for pin, bits in zip(function.inputs[1:], stage.inputs[1:]):
            high, low = source(deck, f"V{pin}_{k}"), source(deck, f"V{pin}N_{k}")
            edges = {time for time, _ in high[1:]}
            assert all((time - k / 2) % 1 == pytest.approx(0.125) for time in edges)
            for m in range(chain.CYCLES):
                for at in (m + (k - 1) / 2 - 0.25, m + (k - 1) / 2 + 0.25):
                    if at >= 0:
                        assert (level(high, at), level(low, at)) == (bits[m], 1 - bits[m]), (k, pin, m)


def test_wiring_is_one_parameter():
    deck = chain.deck("mux2")
    assert deck.count(".param wire = 2f") == 1
    assert len(re.findall(r"(?m)^CXN?\d \S+ 0 \{wire\}$", deck)) == 2 * (chain.STAGES + 1)


# JUDGE
# Every stage output is an ideal PWL source at frac_k*VDD, right or wrong as the case asks,
# so that only the deck's judge is under test.

def outputs(name, fracs, load=False, flipped=(), swapped=None, dropped=()):
    """The chain deck with its stages replaced by PWL outputs. fracs maps a stage to its swing
    expression (0.9 where absent); swapped = (k, j) gives stage k the vector of stage j."""
    deck = (chain.load_deck if load else chain.deck)(name)
    expected = {k: stage.output for k, stage in enumerate(chain.plan(chain.FUNCTIONS[name]), 1)}
    if swapped:
        expected[swapped[0]] = expected[swapped[1]]
    lines = [line for line in deck.splitlines() if not re.match(r"X\d ", line)]
    cut = lines.index("* WIRING")
    sources = ["* STAGE OUTPUTS"]
    for k in range(1, chain.STAGES + 2):
        sources.append(f".param frac_{k} = {{{fracs.get(k, 0.9)}}}")
        if k in dropped:
            continue
        sign = -1 if k in flipped else 1
        for net, rail in ((f"x{k}", 1), (f"xn{k}", -1)):
            values = [f"{{vdd/2*(1+{rail * sign * (2 * bit - 1)}*frac_{k})}}" for bit in expected[k]]
            points = [f"0 {values[0]}"]
            for m, value in enumerate(values):
                points += [f"{{{m + k / 2 - 0.25}*per}} {value}", f"{{{m + k / 2 + 0.25}*per}} {value}"]
            sources.append(f"V{net.upper()} {net} 0 pwl(" + " ".join(points) + ")")
    lines[cut:cut] = sources + [""]
    if dropped:
        lines = [line for line in lines if not any(line.startswith((f"CX{k} ", f"CXN{k} ")) for k in dropped)]
    return "\n".join(lines) + "\n"


def figures(output, names=FIGURES):
    return {name: spice.measure(output, name) for name in names}


@pytest.mark.parametrize("name", FUNCTIONS)
@pytest.mark.parametrize("frac, errors, fmax", [(0.81, 0, 400), (0.79, judged(5), 0)])
def test_judge_just_past_the_swing_limit(tmp_path, name, frac, errors, fmax):
    fracs = {k: until("401e6", 0.9) for k in range(1, chain.STAGES + 2)} | {5: until("401e6", frac)}
    result = figures(run(tmp_path, outputs(name, fracs)))
    assert result == {"errors": errors, "min_swing_frac": pytest.approx(frac, abs=1e-6), "fmax_mhz": fmax}


@pytest.mark.parametrize("name", FUNCTIONS)
def test_judge_counts_a_wrong_sign(tmp_path, name):
    result = figures(run(tmp_path, outputs(name, {}, flipped=[3])))
    assert result == {"errors": judged(3), "min_swing_frac": pytest.approx(-0.9, abs=1e-6), "fmax_mhz": 0}


@pytest.mark.parametrize("name", ["nand2", "mux2"])
def test_judge_compares_each_stage_with_its_own_vector(tmp_path, name):
    stages = chain.plan(chain.FUNCTIONS[name])
    differ = sum(stages[5].output[m] != stages[4].output[m] for m in range(chain.first_judged(6), chain.CYCLES))
    assert differ > 0
    result = figures(run(tmp_path, outputs(name, {}, swapped=(6, 5))))
    assert result["errors"] == differ
    assert result["fmax_mhz"] == 0


@pytest.mark.parametrize("first, second", [(0.85, 0.95), (0.95, 0.85)])
def test_judge_takes_the_least_swing_in_either_order(tmp_path, first, second):
    fracs = {k: until("251e6", 0.99) for k in range(1, chain.STAGES + 2)}
    fracs |= {2: until("251e6", first), 7: until("251e6", second)}
    result = figures(run(tmp_path, outputs("mux2", fracs)))
    assert result == {"errors": 0, "min_swing_frac": pytest.approx(0.85, abs=1e-6), "fmax_mhz": 250}


@pytest.mark.parametrize("load", [False, True])
def test_judge_without_a_stage_prints_no_figure(tmp_path, load):
    with pytest.raises(PairedrailError):
        run(tmp_path, outputs("mux2", {}, load=load, dropped=[8]))
    log = (tmp_path / spice.LOG).read_text()
    assert "stage 8 has no output" in log
    for name in (*FIGURES, "sweep_ceiling_mhz", "max_wire_ff", "wire_ceiling_ff"):
        assert spice.values(log, name) == []


def test_judge_that_passes_every_step_prints_no_fmax(tmp_path):
    ceiling = chain.START_MHZ + (chain.STEPS - 1) * chain.STEP_MHZ
    output = run(tmp_path, outputs("nand2", {}))
    assert figures(output, ("errors", "sweep_ceiling_mhz")) == {"errors": 0, "sweep_ceiling_mhz": ceiling}
    with pytest.raises(PairedrailError, match="'fmax_mhz' missing"):
        spice.measure(output, "fmax_mhz")


# LOAD

@pytest.mark.parametrize("limit, largest", [("5.5e-15", 5), ("2.5e-15", 2)])
def test_load_finds_the_largest_wiring(tmp_path, limit, largest):
    fracs = {4: until(limit, 0.9, "wire")}
    output = run(tmp_path, outputs("mux2", fracs, load=True))
    assert spice.measure(output, "max_wire_ff") == largest
    assert spice.values(output, "wire_ceiling_ff") == []


def test_load_wrong_at_the_first_step_prints_zero(tmp_path):
    output = run(tmp_path, outputs("nand2", {3: 0.79}, load=True))
    assert spice.measure(output, "max_wire_ff") == 0


def test_load_that_passes_every_step_prints_no_max_wire(tmp_path):
    ceiling = chain.WIRE_FF + (chain.WIRE_STEPS - 1) * chain.WIRE_STEP_FF
    output = run(tmp_path, outputs("buf", {}, load=True))
    assert spice.measure(output, "wire_ceiling_ff") == ceiling
    with pytest.raises(PairedrailError, match="'max_wire_ff' missing"):
        spice.measure(output, "max_wire_ff")


# OUTPUT

@pytest.mark.parametrize("text", [
    "",
    "errors = 0\nmin_swing_frac = 0.9\n",
    "errors = 0\nmin_swing_frac = 0.9\nfmax_mhz = \n",
    "errors = 0\nmin_swing_frac = 0.9\nfmax_mhz = 2.5e\n",
    "errors = 0\nmin_swing_frac = 0.9\nfmax_mhz = nan\n",
    "errors = 0\nmin_swing_frac = 0.9\nfmax_mhz = 300\nfmax_mhz = 350\n",
])
def test_a_missing_or_garbled_figure_raises(text):
    with pytest.raises(PairedrailError, match="fmax_mhz"):
        spice.measure(text, "fmax_mhz")


def test_a_missing_deck_raises_and_leaves_no_output(tmp_path):
    with pytest.raises(PairedrailError, match="deck not found"):
        spice.run(tmp_path / "chain_mux2.sp", tmp_path)
    assert not (tmp_path / spice.LOG).exists()


# STAND-IN CELLS
# Behavioural masters in tests/cases/chain pass their function on 0.49 of a period later, so that
# the deck's other inputs and vectors are checked against a cell that computes.

def standins(name, frac, inverted_select=False):
    cell = chain.FUNCTIONS[name].cell
    cells = (CASES / f"{cell}.spice").read_text()
    if inverted_select:
        cells = cells.replace("v(DS) - v(DSN)", "v(DSN) - v(DS)")
    return cells, [f".param frac_{cell}_{suffix} = {{{frac}}}" for suffix in "ab"]


@pytest.mark.parametrize("name", ["nand2", "mux2"])
def test_standin_chain_is_right(tmp_path, name):
    cells, params = standins(name, until("301e6", 0.9))
    result = figures(run(tmp_path, chain.deck(name), cells, params))
    assert result == {"errors": 0, "min_swing_frac": pytest.approx(0.9, abs=1e-3), "fmax_mhz": 300}


def test_standin_mux2_with_its_select_inverted_is_wrong(tmp_path):
    cells, params = standins("mux2", 0.9, inverted_select=True)
    result = figures(run(tmp_path, chain.deck("mux2"), cells, params))
    assert result["errors"] > 0
    assert result["fmax_mhz"] == 0


def test_standin_load_is_right_up_to_the_set_wiring(tmp_path):
    cells, params = standins("nand2", until("3.5e-15", 0.9, "wire"))
    output = run(tmp_path, chain.load_deck("nand2"), cells, params)
    assert spice.measure(output, "max_wire_ff") == 3


# SKEW
# The skew deck's clocks, other inputs and judge are checked against their own expectations here, so
# that none of them is read back through the deck writer's own functions.

def lags(deck):
    found = re.findall(r"(?m)^compose lag(\d+) values (.*)$", deck)
    return {int(n): [int(value.strip("()")) for value in values.split()] for n, values in found}


def delay(clock, k, internal, external):
    """Share of the period by which a clock of stage k is late: internal skew delays PHIB, external
    skew both clocks of the even stages."""
    return (internal if clock == "PHIB" else 0) + (external if k % 2 == 0 else 0)


@pytest.mark.parametrize("internal, external", [(0.1, 0.05), (-0.1, -0.05)])
def test_skew_clocks_are_late_by_their_share(tmp_path, internal, external):
    deck = chain.skew_deck("buf", [(internal, external)])
    lines = [line for line in deck.splitlines() if line.startswith((".param", "VPHI"))]
    lines = [re.sub(r"^\.param (internal|external) = 0$",
                    lambda match: f".param {match[1]} = {internal if match[1] == 'internal' else external}", line)
             for line in lines]
    measures = []
    for k in range(1, chain.STAGES + 2):
        for clock in ("phi", "phib"):
            measures.append(f"meas tran rise_{clock}_{k} when v({clock}_{k})=0.6 rise=2")
    text = "\n".join(["clocks", ".param vdd=1.2", *lines, ".control", "tran 10p 12n", *measures, ".endc", ".end"])
    (tmp_path / "clocks.sp").write_text(text)
    output = spice.run(tmp_path / "clocks.sp", tmp_path)

    # PHI rises through VDD/2 a quarter period after t = 0, PHIB three quarters
    period = 1 / 250e6
    for k in range(1, chain.STAGES + 2):
        for clock, nominal in (("PHI", 1.25), ("PHIB", 1.75)):
            rise = spice.measure(output, f"rise_{clock.lower()}_{k}") / period
            assert rise == pytest.approx(nominal + delay(clock, k, internal, external), abs=2e-3), (clock, k)


def test_skew_judges_each_master_at_its_own_boost_peak():
    points = [(0, 0), (0.1, 0), (0, -0.05), (-0.1, 0.05), (0.075, 0.1)]
    found = lags(chain.skew_deck("mux2", points))
    for n, (internal, external) in enumerate(points):
        expected = [
            round(delay("PHI" if k % 2 else "PHIB", k, internal, external) * chain.POINTS)
            for k in range(1, chain.STAGES + 1)
        ]
        assert found[n] == expected
        assert found[n][0::2] == [0] * (chain.STAGES // 2)  # the _a masters on PHI
        assert found[n][1::2] == [round((internal + external) * chain.POINTS)] * (chain.STAGES // 2)


def test_skew_moves_the_other_inputs_with_the_boost_clock():
    deck = chain.skew_deck("mux2", [(0.1, 0.1)])
    for k in range(1, chain.STAGES + 2):
        times = re.findall(r"\{([^{}]+?)\*per[-+]tedge/2\}", re.search(rf"(?ms)^VS_{k} .*?\)$", deck)[0])
        assert times
        shift = " + internal + external)" if k % 2 == 0 else ""
        assert all(time.endswith(shift) and (shift or "internal" not in time) for time in times), k


@pytest.mark.parametrize("points, message", [
    ([], "no skew point"),
    ([(10, 0)], "not a share of the period"),
    ([(0, 0.5)], "not a share of the period"),
    ([(-0.5, 0)], "not a share of the period"),
    ([(float("nan"), 0)], "not a share of the period"),
    ([("0.1", 0)], "not a share of the period"),
    ([(0, True)], "not a share of the period"),
    ([(0.03, 0)], "falls between"),
    ([(0, -0.0125)], "falls between"),
    ([(0.1,)], "not a pair"),
    ([0.1], "not a pair"),
    ([(0.1, 0), (0.1, 0.0)], "given twice"),
])
def test_skew_rejects_a_bad_point(points, message):
    with pytest.raises(PairedrailError, match=message):
        chain.skew_deck("mux2", points)


def test_skew_labels_name_both_signs():
    assert [chain.skew_label(share) for share in (0, 0.1, -0.1, 0.05, -0.025)] == ["0", "p10", "m10", "p5", "m2_5"]


def windowed(name, points, clocks="own", fracs=None, dropped=()):
    """The skew deck with every stage replaced by an output that is right only near the peak of one
    clock and of the opposite sign elsewhere: the stage's own Boost clock, or the unskewed clock of
    its phase. fracs maps a stage to its swing expression (0.9 where absent)."""
    deck = chain.skew_deck(name, points)
    lines = [line for line in deck.splitlines() if not re.match(r"X\d ", line)]
    cut = lines.index("* WIRING")
    sources = [
        "* STAGE OUTPUTS",
        "VPHI phi 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)",
        "VPHIB phib 0 sin({vdd/2} {vdd/2} {freq} 0 0 90)",
    ]
    for k, stage in enumerate(chain.plan(chain.FUNCTIONS[name]), 1):
        sources.append(f".param frac_{k} = {{{(fracs or {}).get(k, 0.9)}}}")
        if k in dropped:
            continue
        points_k = [f"0 {2 * stage.output[0] - 1}"]
        for m, bit in enumerate(stage.output):
            points_k += [f"{{{m + k / 2 - 0.3}*per}} {2 * bit - 1}", f"{{{m + k / 2 + 0.3}*per}} {2 * bit - 1}"]
        clock = ("phi" if k % 2 else "phib") + (f"_{k}" if clocks == "own" else "")
        window = f"tanh(200*(v({clock})/v(vdd) - 0.97))"
        sources += [
            f"VD{k} d{k} 0 pwl(" + " ".join(points_k) + ")",
            f"BX{k} x{k} 0 V = v(vdd)/2*(1 + frac_{k}*v(d{k})*{window})",
            f"BXN{k} xn{k} 0 V = v(vdd)/2*(1 - frac_{k}*v(d{k})*{window})",
        ]
    lines[cut:cut] = sources + [""]
    if dropped:
        lines = [line for line in lines if not any(line.startswith((f"CX{k} ", f"CXN{k} ")) for k in dropped)]
    return "\n".join(lines) + "\n"


def skew_figures(output, points):
    labels = [f"{chain.skew_label(i)}_{chain.skew_label(e)}" for i, e in points]
    found = {name: spice.measure(output, name) for name in ("skew_errors", "skew_min_swing_frac")}
    for label in labels:
        found[label] = (spice.measure(output, f"skew_errors_{label}"), spice.measure(output, f"skew_swing_{label}"))
    return found


SKEWED = [(0, 0), (0.1, 0), (-0.1, 0.1), (0.1, -0.1), (0, -0.1), (-0.1, -0.1)]


def test_skew_judges_an_output_right_at_its_own_boost_peak(tmp_path):
    result = skew_figures(run(tmp_path, windowed("nand2", SKEWED)), SKEWED)
    assert result["skew_errors"] == 0
    assert result["skew_min_swing_frac"] == pytest.approx(0.9, abs=1e-3)
    for internal, external in SKEWED:
        assert result[f"{chain.skew_label(internal)}_{chain.skew_label(external)}"][0] == 0


def test_skew_sees_an_output_right_only_at_the_unskewed_peak(tmp_path):
    # Only the even stages' Boost clocks move, by internal plus external skew.
    result = skew_figures(run(tmp_path, windowed("nand2", SKEWED, clocks="unskewed")), SKEWED)
    even = sum(judged(k) for k in range(2, chain.STAGES + 1, 2))
    expected = {(i, e): 0 if i + e == 0 else even for i, e in SKEWED}
    for (internal, external), errors in expected.items():
        label = f"{chain.skew_label(internal)}_{chain.skew_label(external)}"
        assert result[label][0] == errors, label
        assert result[label][1] == pytest.approx(0.9 if errors == 0 else -0.9, abs=1e-3), label
    assert result["skew_errors"] == sum(expected.values())
    assert result["skew_min_swing_frac"] == pytest.approx(-0.9, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.85, 0.95), (0.95, 0.85)])
def test_skew_takes_the_least_swing_of_the_points_in_either_order(tmp_path, first, second):
    points = [(0.1, 0), (-0.1, 0)]
    fracs = {k: 0.99 for k in range(1, chain.STAGES + 2)} | {4: f"internal > 0 ? {first} : {second}"}
    result = skew_figures(run(tmp_path, windowed("buf", points, fracs=fracs)), points)
    assert result["p10_0"] == (0, pytest.approx(first, abs=1e-3))
    assert result["m10_0"] == (0, pytest.approx(second, abs=1e-3))
    assert result["skew_min_swing_frac"] == pytest.approx(0.85, abs=1e-3)


@pytest.mark.parametrize("frac, errors", [(0.81, 0), (0.79, judged(6))])
def test_skew_just_past_the_swing_limit_at_one_point(tmp_path, frac, errors):
    points = [(0, 0.1), (0, -0.1)]
    fracs = {6: f"external > 0 ? {frac} : 0.9"}
    result = skew_figures(run(tmp_path, windowed("mux2", points, fracs=fracs)), points)
    assert result["0_p10"] == (errors, pytest.approx(frac, abs=1e-3))
    assert result["0_m10"] == (0, pytest.approx(0.9, abs=1e-3))
    assert result["skew_errors"] == errors


def test_skew_without_a_stage_prints_no_figure(tmp_path):
    points = [(0, 0), (0.1, 0)]
    with pytest.raises(PairedrailError):
        run(tmp_path, windowed("mux2", points, dropped=[8]))
    log = (tmp_path / spice.LOG).read_text()
    assert "stage 8 has no output" in log
    assert not [line for line in log.splitlines() if line.startswith("skew_")]


def test_standin_skew_chain_is_right_and_sees_an_inverted_select(tmp_path):
    points = [(0, 0), (0.1, 0.1)]
    (tmp_path / "right").mkdir()
    (tmp_path / "wrong").mkdir()
    cells, params = standins("mux2", 0.9)
    result = skew_figures(run(tmp_path / "right", chain.skew_deck("mux2", points), cells, params), points)
    assert result["skew_errors"] == 0
    cells, params = standins("mux2", 0.9, inverted_select=True)
    result = skew_figures(run(tmp_path / "wrong", chain.skew_deck("mux2", points), cells, params), points)
    assert result["0_0"][0] > 0 and result["p10_p10"][0] > 0
