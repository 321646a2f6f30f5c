import random
from dataclasses import dataclass
from typing import Callable

from . import cells
from .errors import PairedrailError

SEED = 20250  # chained data of stage 1
SIDE_SEED = 20251  # the other inputs of every stage
CYCLES = 32
FILL = 4  # cycles whose Boost peaks are not judged
STAGES = 8  # judged stages; one more loads the last
WIRE_FF = 2  # wiring capacitance per rail and stage
EDGE = "20p"
SWING = 0.8  # least boosted swing, share of VDD
START_MHZ = 250
STEP_MHZ = 50
STEPS = 36
POINTS = 40  # linearized points per period; a Boost peak falls on one
LOAD_MHZ = 250
WIRE_STEP_FF = 1
WIRE_STEPS = 11  # 2 fF to 12 fF
CAUSES = 2  # judged cycles in which each input must change its stage's output
DRAWS = 100  # draws of a stage's other inputs before the writer gives up
SKEW_MHZ = 250
SKEW_POINTS = (  # internal and external skew, shares of the period
    (0, 0),
    (0.1, 0), (-0.1, 0),
    (0, 0.1), (0, -0.1),
    (0.1, 0.1), (0.1, -0.1), (-0.1, 0.1), (-0.1, -0.1),
    (0.05, 0), (-0.05, 0),
)
PHASE = {"PHI": -90, "PHIB": 90}  # degrees; PHI has its minimum at t = 0


@dataclass(frozen=True)
class Function:
    cell: str
    inputs: tuple  # port order; the first one is chained
    logic: Callable


def _from_definition(definition):
    """A chain's view of a function's definition: its true-rail inputs and the true output's logic."""
    inputs = tuple(pin for pin in definition.inputs if not pin.endswith("_N"))
    output = definition.outputs[0]
    return Function(definition.name, inputs,
                    lambda *bits: definition.evaluate(output, dict(zip(inputs, bits))))


FUNCTIONS = {name.removeprefix("bl_"): _from_definition(definition) for name, definition in cells.registry().items()}


@dataclass
class Stage:
    inputs: list  # bits per input and cycle, in port order
    output: list
    causes: dict  # input: judged cycles in which its change, the others held, changed the output


# DATA

def data_bits(seed=SEED, cycles=CYCLES):
    generator = random.Random(seed)
    return [generator.randrange(2) for _ in range(cycles)]


def side_bits(generator, cycles=CYCLES):
    """Bits that change in exactly half of the cycles after the first."""
    flips = set(generator.sample(range(1, cycles), cycles // 2))
    bits = [generator.randrange(2)]
    for m in range(1, cycles):
        bits.append(bits[-1] ^ (m in flips))
    return bits


def first_judged(k):
    return FILL - k // 2


def causes(function, inputs, k):
    counts = dict.fromkeys(function.inputs, 0)
    for m in range(max(1, first_judged(k)), len(inputs[0])):
        now = [bits[m] for bits in inputs]
        for i, pin in enumerate(function.inputs):
            held = list(now)
            held[i] = inputs[i][m - 1]
            if held[i] != now[i] and function.logic(*held) != function.logic(*now):
                counts[pin] += 1
    return counts


def plan(function, seed=SEED, side_seed=SIDE_SEED):
    """Stages 1 to STAGES + 1 (the load). The other inputs of a judged stage are drawn again until
    every input changes its output in at least CAUSES judged cycles."""
    generator = random.Random(side_seed)
    chained = data_bits(seed)
    stages = []
    for k in range(1, STAGES + 2):
        for _ in range(DRAWS):
            inputs = [chained] + [side_bits(generator) for _ in function.inputs[1:]]
            output = [function.logic(*bits) for bits in zip(*inputs)]
            counts = causes(function, inputs, k)
            if k > STAGES or min(counts.values()) >= CAUSES:
                break
        else:
            raise PairedrailError(f"{function.cell} stage {k}: no draw of {DRAWS} lets every input change the output")
        stages.append(Stage(inputs, output, counts))
        chained = output
    return stages


def pwl(bits, rail, offset=-0.125, lag=()):
    # Datum m holds from (m + offset)*T to (m + 1 + offset)*T, later by the sum of the parameters in lag.
    # The chained input changes T/8 before phi's minimum, inside the first stage's Logic window and
    # while a notional stage on phib would be boosting.
    def level(bit):
        return "{vdd}" if bit == rail else "0"

    def at(m):
        return f"({m + offset} + {' + '.join(lag)})" if lag else f"{m + offset}"

    points = [f"0 {level(bits[0])}"]
    for m in range(1, len(bits)):
        if bits[m] != bits[m - 1]:
            points.append(f"{{{at(m)}*per-tedge/2}} {level(bits[m - 1])}")
            points.append(f"{{{at(m)}*per+tedge/2}} {level(bits[m])}")
    return "\n".join(["+ " + p for p in points])


def side_offset(k):
    """The other inputs of stage k change T/8 after its Boost peak, so they hold through its Logic phase."""
    return k / 2 - 0.875


def toggles(bits):
    return sum(bits[m] != bits[m - 1] for m in range(1, len(bits)))


# SKEW

def boost(k):
    return "PHI" if k % 2 else "PHIB"


def delays(k):
    """The skew parameters whose sum delays each clock of stage k. Internal skew delays PHIB at
    every stage, external skew both clocks of every even stage."""
    external = [] if k % 2 else ["external"]
    return {"PHI": external, "PHIB": ["internal", *external]}


def lag(k, internal, external):
    """Points by which stage k's Boost peak, and so its judgement, comes late."""
    shares = {"internal": internal, "external": external}
    return round(sum(shares[name] for name in delays(k)[boost(k)]) * POINTS)


def skew_label(share):
    percent = round(share * 100, 6)
    if percent == 0:
        return "0"
    return ("p" if percent > 0 else "m") + f"{abs(percent):g}".replace(".", "_")


def skew_points(points):
    """The points as (internal, external) pairs, each a share of the period between -1/2 and 1/2 on
    the deck's grid of POINTS per period, with a label for each."""
    checked = {}
    for point in points:
        try:
            internal, external = point
        except (TypeError, ValueError) as error:
            raise PairedrailError(f"skew point {point!r} is not a pair of internal and external skew") from error
        for share in (internal, external):
            where = f"skew point {point!r}: {share!r}"
            if isinstance(share, bool) or not isinstance(share, (int, float)) or not -0.5 < share < 0.5:
                raise PairedrailError(f"{where} is not a share of the period above -0.5 and below 0.5")
            if abs(share * POINTS - round(share * POINTS)) > 1e-9:
                raise PairedrailError(f"{where} falls between the deck's {POINTS} points per period")
        label = f"{skew_label(internal)}_{skew_label(external)}"
        if label in checked:
            raise PairedrailError(f"skew point {point!r} is given twice")
        checked[label] = (internal, external)
    if not checked:
        raise PairedrailError("no skew point")
    return checked


# DECK

def side_nets(pin, k):
    return f"{pin.lower()}_{k}", f"{pin.lower()}n_{k}"


def stage_line(function, k, clocks="phi phib"):
    master = f"{function.cell}_a" if k % 2 else f"{function.cell}_b"
    inputs = ["a a_n" if k == 1 else f"x{k - 1} xn{k - 1}"]
    inputs += [" ".join(side_nets(pin, k)) for pin in function.inputs[1:]]
    return f"X{k} {' '.join(inputs)} x{k} xn{k} {clocks} vlh vll vdd 0 {master}"


def clock_lines(k):
    lines = []
    for clock, terms in delays(k).items():
        phase = PHASE[clock]
        if terms:
            delay = terms[0] if len(terms) == 1 else f"({' + '.join(terms)})"
            phase = f"{{{phase} - 360*{delay}}}"
        lines.append(f"V{clock}_{k} {clock.lower()}_{k} 0 sin({{vdd/2}} {{vdd/2}} {{freq}} 0 0 {phase})")
    return lines


def header(function, stages, title, command="pairedrail benches"):
    chained = stages[0].inputs[0]
    lines = [
        title,
        f"* Generated by `{command}` (pairedrail/chain.py); do not edit.",
        f"* Data: seed {SEED}, {CYCLES} cycles, {toggles(chained)} toggles.",
    ]
    if len(function.inputs) > 1:
        others = ", ".join(function.inputs[1:])
        lines += [
            f"* {function.inputs[0]} is chained. {others} of every stage: seed {SIDE_SEED}, each toggling in "
            f"{CYCLES // 2} of {CYCLES - 1} cycles.",
            "* Judged cycles in which an input's change, the others held, changes its stage's output:",
        ]
        for k, stage in enumerate(stages[:STAGES], 1):
            counts = ", ".join(f"{pin} {count}" for pin, count in stage.causes.items())
            lines.append(f"* stage {k}: {counts}, output toggling in {toggles(stage.output)} of {CYCLES - 1} cycles")
    return lines


def circuit(function, stages, freq, skewed=False):
    """The chain, on one pair of power-clocks or, skewed, on clocks of its own per stage."""
    lines = [
        "",
        f".param freq = {freq}",
        ".param per = {1/freq}",
        f".param tedge = {EDGE}",
    ]
    if skewed:
        lines += [".param internal = 0", ".param external = 0"]
    lines += [
        "",
        "* SUPPLIES AND POWER-CLOCKS",
        "VVDD vdd 0 {vdd}",
        "VVLH vlh 0 {vlh}",
        "VVLL vll 0 {vll}",
    ]
    if skewed:
        for k in range(1, STAGES + 2):
            lines += clock_lines(k)
    else:
        lines += [
            f"VPHI phi 0 sin({{vdd/2}} {{vdd/2}} {{freq}} 0 0 {PHASE['PHI']})",
            f"VPHIB phib 0 sin({{vdd/2}} {{vdd/2}} {{freq}} 0 0 {PHASE['PHIB']})",
        ]
    lines += [
        "",
        "* DATA",
        "VA a 0 pwl(",
        pwl(stages[0].inputs[0], 1) + ")",
        "VA_N a_n 0 pwl(",
        pwl(stages[0].inputs[0], 0) + ")",
    ]
    for k, stage in enumerate(stages, 1):
        shift = delays(k)[boost(k)] if skewed else ()
        for pin, bits in zip(function.inputs[1:], stage.inputs[1:]):
            high, low = side_nets(pin, k)
            lines += [
                f"V{pin}_{k} {high} 0 pwl(",
                pwl(bits, 1, side_offset(k), shift) + ")",
                f"V{pin}N_{k} {low} 0 pwl(",
                pwl(bits, 0, side_offset(k), shift) + ")",
            ]
    lines += ["", "* STAGES"]
    lines += [stage_line(function, k, f"phi_{k} phib_{k}" if skewed else "phi phib") for k in range(1, STAGES + 2)]
    lines += ["", "* WIRING", f".param wire = {WIRE_FF}f"]
    for k in range(1, STAGES + 2):
        lines += [f"CX{k} x{k} 0 {{wire}}", f"CXN{k} xn{k} 0 {{wire}}"]
    return lines


def control(stages, text, peak=None, **values):
    lines = ["", ".control"]
    for k, stage in enumerate(stages[:STAGES], 1):
        lines.append(f"compose bits{k} values " + " ".join(map(str, stage.output)))
    peak = (peak or PEAK).format(points=POINTS)
    judge = JUDGE.format(stages=STAGES, cycles=CYCLES, fill=FILL, swing=SWING, points=POINTS, peak=peak).strip("\n")
    text = text.format(judge=judge, points=POINTS, stop=CYCLES + STAGES / 2 + 0.5, **values)
    lines += text.strip("\n").split("\n")
    lines += [".endc", ".end"]
    return lines


def deck(name="buf"):
    function = FUNCTIONS[name]
    stages = plan(function)
    lines = header(function, stages, f"{function.cell} chain of {STAGES} stages on alternating phases")
    lines += circuit(function, stages, f"{START_MHZ}e6")
    lines += control(stages, SWEEP, steps=STEPS, start=START_MHZ * 1e6, step=STEP_MHZ * 1e6)
    return "\n".join(lines) + "\n"


def load_deck(name="buf"):
    function = FUNCTIONS[name]
    stages = plan(function)
    title = f"{function.cell} chain of {STAGES} stages at {LOAD_MHZ} MHz, wiring per rail and stage swept"
    lines = header(function, stages, title)
    lines += circuit(function, stages, f"{LOAD_MHZ}e6")
    lines += control(stages, LOAD, steps=WIRE_STEPS, first=WIRE_FF, step=WIRE_STEP_FF, freq=LOAD_MHZ * 1e6)
    return "\n".join(lines) + "\n"


def values(numbers):
    # nutmeg reads "0.1 -0.1" as one difference, so a negative value goes in parentheses
    return " ".join(f"({number:g})" if number < 0 else f"{number:g}" for number in numbers)


def skew_deck(name, points=SKEW_POINTS):
    """The chain at SKEW_MHZ on clocks of its own per stage, run at every (internal, external) point."""
    function = FUNCTIONS[name]
    checked = skew_points(points)
    stages = plan(function)
    title = f"{function.cell} chain of {STAGES} stages at {SKEW_MHZ} MHz on clocks of its own per stage, skewed"
    command = f"benches/sizing/variants.py NAME --bench skew_{name}"
    lines = header(function, stages, title, command)
    lines += [
        "* Skew is a share of the period. A positive internal skew delays PHIB against PHI at every stage,",
        "* and a positive external skew delays both clocks of every even stage. The other inputs of a stage",
        "* move with its Boost clock (PHI for the _a master, PHIB for the _b), and each stage is judged at",
        "* that clock's peak.",
        "* Points (internal, external): " + ", ".join(f"({i:g}, {e:g})" for i, e in checked.values()) + ".",
    ]
    lines += circuit(function, stages, f"{SKEW_MHZ}e6", skewed=True)

    lags = [values([lag(k, *point) for k in range(1, STAGES + 1)]) for point in checked.values()]
    report = []
    for n, label in enumerate(checked):
        report += [
            f"  let figure = errors_at[{n}]",
            f'  echo "skew_errors_{label} = $&figure"',
            f"  let figure = swing_at[{n}]",
            f'  echo "skew_swing_{label} = $&figure"',
        ]
    lines += control(
        stages, SKEW, peak=PEAK + " + lag[k - 1]", freq=f"{SKEW_MHZ}e6", count=len(checked),
        internal=values([i for i, _ in checked.values()]), external=values([e for _, e in checked.values()]),
        lags="\n".join(f"compose lag{n} values {text}" for n, text in enumerate(lags)), report="\n".join(report),
    )
    return "\n".join(lines) + "\n"


PEAK = "m*{points} + k*{points}/2"  # the point of datum m at stage k's Boost peak

# A stage whose output is missing leaves the vector swing as it was set before, one point long. The deck
# then prints no figure.
JUDGE = """
  * JUDGE EVERY STAGE AT ITS BOOST PEAKS FROM CYCLE {fill} ON
  * Datum m is at stage k's Boost peak at m*T + k*T/2, point m*{points} + k*{points}/2.
  let vddv = v(vdd)[0]
  let wrong = 0
  let least = 10
  let k = 1
  dowhile k <= {stages}
    set stage = "$&k"
    let bits = bits$stage
    let swing = 0
    let swing = v(x$stage) - v(xn$stage)
    if length(swing) < length(time)
      let missing = k
      break
    end
    let m = {fill} - floor(k/2)
    dowhile m < {cycles}
      let sign = 2*bits[m] - 1
      let frac = sign*swing[{peak}]/vddv
      if frac < {swing}
        let wrong = wrong + 1
      end
      if frac < least
        let least = frac
      end
      let m = m + 1
    end
    let k = k + 1
  end
  set wrong_bits = "$&wrong"
  set least_swing = "$&least"

  destroy all
  setplot const
"""

SWEEP = """
let errors = -1
let min_swing_frac = 0
let fmax_mhz = 0
let missing = 0
let run = 0

* FREQUENCY SWEEP
dowhile run < {steps}
  let f = {start} + run*{step}
  let per = 1/f
  let tstep = per/{points}
  let tstop = {stop}*per
  let tmax = per/200
  alterparam freq = $&f
  reset
  tran $&tstep $&tstop 0 $&tmax
  linearize

{judge}
  if missing > 0
    break
  end
  if run = 0
    let errors = $wrong_bits
    let min_swing_frac = $least_swing
  end
  if $wrong_bits > 0
    break
  end
  let fmax_mhz = f/1e6
  let run = run + 1
end

* A sweep that ends on no failing step found no largest frequency. It prints its ceiling under a name
* of its own and no fmax_mhz, so the row fails on a missing figure.
if missing > 0
  echo "chain: stage $&missing has no output, so the deck prints no figures"
else
  echo "errors = $&errors"
  echo "min_swing_frac = $&min_swing_frac"
  if run < {steps}
    echo "fmax_mhz = $&fmax_mhz"
  else
    echo "sweep_ceiling_mhz = $&fmax_mhz"
  end
end
"""

LOAD = """
let max_wire_ff = 0
let missing = 0
let run = 0
let per = 1/{freq}
let tstep = per/{points}
let tstop = {stop}*per
let tmax = per/200

* WIRING SWEEP
dowhile run < {steps}
  let wire_ff = {first} + run*{step}
  let wire_f = wire_ff*1e-15
  alterparam wire = $&wire_f
  reset
  tran $&tstep $&tstop 0 $&tmax
  linearize

{judge}
  if missing > 0
    break
  end
  if $wrong_bits > 0
    break
  end
  let max_wire_ff = wire_ff
  let run = run + 1
end

* A chain wrong at the first step prints max_wire_ff = 0. A sweep that ends on no failing step prints
* its ceiling under a name of its own and no max_wire_ff, so the row fails on a missing figure.
if missing > 0
  echo "chain: stage $&missing has no output, so the deck prints no figures"
else
  if run < {steps}
    echo "max_wire_ff = $&max_wire_ff"
  else
    echo "wire_ceiling_ff = $&max_wire_ff"
  end
end
"""

SKEW = """
* SKEW POINTS
* lag holds, for each judged stage, the points by which its Boost clock comes late.
compose internal_share values {internal}
compose external_share values {external}
{lags}

let per = 1/{freq}
let tstep = per/{points}
let tstop = {stop}*per
let tmax = per/200
let missing = 0
let skew_errors = 0
let skew_min_swing_frac = 10
let errors_at = vector({count})*0
let swing_at = vector({count})*0
let point = 0

dowhile point < {count}
  let share = internal_share[point]
  alterparam internal = $&share
  let share = external_share[point]
  alterparam external = $&share
  reset
  tran $&tstep $&tstop 0 $&tmax
  linearize
  set at = "$&point"
  let lag = lag$at

{judge}
  if missing > 0
    break
  end
  let errors_at[point] = $wrong_bits
  let swing_at[point] = $least_swing
  let skew_errors = skew_errors + $wrong_bits
  if $least_swing < skew_min_swing_frac
    let skew_min_swing_frac = $least_swing
  end
  let point = point + 1
end

if missing > 0
  echo "chain: stage $&missing has no output, so the deck prints no figures"
else
{report}
  echo "skew_errors = $&skew_errors"
  echo "skew_min_swing_frac = $&skew_min_swing_frac"
end
"""
