import math
import re
from dataclasses import dataclass

from . import chain, kit, spice
from .errors import PairedrailError

KINDS = ("clock", "dc")
SINK = "vll"
LABEL = re.compile(r"^[a-z][a-z0-9_]*$")


@dataclass(frozen=True)
class Source:
    label: str  # printed as e_<label>_fj
    element: str  # the voltage source, e.g. VPHI
    node: str  # its positive node; the negative one is ground
    kind: str  # clock or dc


@dataclass(frozen=True)
class Energy:
    credited_fj: float  # per stage and cycle, every source signed
    no_credit_fj: float  # the same with a DC source's net sink counted as zero
    sink_ua: float  # net current into vll per stage, positive when vll sinks


def check_sources(sources):
    sources = list(sources)
    if not sources:
        raise PairedrailError("no source to measure")
    labels = [source.label for source in sources]
    for source in sources:
        if not LABEL.match(source.label):
            raise PairedrailError(f"source label '{source.label}' is not a lower-case word")
        if source.kind not in KINDS:
            raise PairedrailError(f"source '{source.label}' has kind '{source.kind}', not one of {', '.join(KINDS)}")
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        raise PairedrailError(f"source labels repeated: {', '.join(repeated)}")
    return sources


# CONTROL LINES

def control(sources, start, stop):
    """ngspice .control lines, after a transient, that print 'e_<label>_fj = value' for each source.

    The value is the energy that the source delivered from start to stop (seconds), the integral of
    -v(node)*i(element), so charge that flows back into the source counts against it.
    """
    sources = check_sources(sources)
    for name, value in (("start", start), ("stop", stop)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PairedrailError(f"energy window {name} is {value!r}, not a time")
    if not 0 <= start < stop:
        raise PairedrailError(f"energy window from {start} to {stop} s is empty")

    # meas clips a window to the run without a word, so a short run prints no figure
    lines = [
        "let run_end = time[length(time) - 1]",
        f"if run_end < {stop:.9g}*(1 - 1e-9)",
        f'  echo "error: the energy window ends at {stop:.9g} s, after the run"',
        "else",
    ]
    for source in sources:
        label = source.label
        lines += [
            f"  let p_{label} = -v({source.node})*i({source.element.lower()})",
            f"  meas tran e_{label} integ p_{label} from={start:.9g} to={stop:.9g}",
            f"  let e_{label}_fj = e_{label}*1e15",
            f'  echo "e_{label}_fj = $&e_{label}_fj"',
        ]
    return lines + ["end"]


# FIGURES

def read(output, labels, where="the ngspice output"):
    """The e_<label>_fj figure of each label in output; a missing, garbled or repeated one raises."""
    return {label: spice.measure(output, f"e_{label}_fj", where) for label in labels}


def account(energies, kinds, stages, cycles, freq, vll, sink=SINK):
    """Energy per stage and cycle with and without credit for DC sinks, and the sink current per stage.

    energies maps each source's label to the energy it delivered in fJ over the window, kinds maps
    the same labels to clock or dc, and the window holds cycles whole periods of freq.
    """
    # inputs
    missing = sorted(set(kinds) - set(energies))
    if missing:
        raise PairedrailError(f"energy figure missing for {', '.join(missing)}")
    unknown = sorted(set(energies) - set(kinds))
    if unknown:
        raise PairedrailError(f"energy figure of {', '.join(unknown)} has no source kind")
    for label, kind in kinds.items():
        if kind not in KINDS:
            raise PairedrailError(f"source '{label}' has kind '{kind}', not one of {', '.join(KINDS)}")
    for label, value in energies.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PairedrailError(f"energy figure of {label} is {value!r}, not a number")
    if kinds.get(sink) != "dc":
        raise PairedrailError(f"the sink '{sink}' must be one of the DC sources")
    for name, value in (("stages", stages), ("cycles", cycles)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise PairedrailError(f"{name} must be a whole number of at least 1, not {value!r}")
    for name, value in (("frequency", freq), ("vll", vll)):
        if not isinstance(value, (int, float)) or not value > 0:
            raise PairedrailError(f"{name} must be positive, not {value!r}")

    # sums
    credited = sum(energies.values())
    no_credit = sum(
        0.0 if kinds[label] == "dc" and value < 0 else value for label, value in energies.items()
    )
    share = stages * cycles
    sunk = -energies[sink] * 1e-15 / vll  # C over the window
    return Energy(credited / share, no_credit / share, sunk * freq / cycles / stages * 1e6)


# KIT CHAIN

KIT_CELL = "sg13g2_mux2_1"
KIT_PINS = ("A0", "A1", "S")  # the bl_mux2 chain's inputs, A0 chained
KIT_LOAD = "2f"  # on every output
KIT_FREQ = 250e6
KIT_OFFSET = -0.125  # datum m is applied from (m + offset)*T, as in the bl_mux2 chain
KIT_POINTS = 40  # linearized points per period for the output check


def kit_window(fill, cycles):
    """The energy window in periods: each of its cycles holds exactly one datum's change, from fill on."""
    return fill + KIT_OFFSET - 0.5, cycles + KIT_OFFSET - 0.5


def kit_deck(corner="tt"):
    """Eight sg13g2_mux2_1 on the data and select sequences of the bl_mux2 chain, one datum per period.

    Every input of every stage changes at the same moment of its cycle, through a sg13g2_buf_1 on a
    supply of its own, and a ninth mux2 loads the eighth. Only the eight stages' VDD is measured.
    """
    corner = kit.corner(corner)
    stages = chain.plan(chain.FUNCTIONS["mux2"])
    judged = stages[:chain.STAGES]
    start, stop = kit_window(chain.FILL, chain.CYCLES)
    period = 1 / KIT_FREQ
    counted = round(stop - start)

    lines = [
        f"Eight {KIT_CELL} on the bl_mux2 chain's data at {KIT_FREQ / 1e6:g} MHz, {KIT_LOAD[:-1]} fF on every output",
        "* Generated by `pairedrail benches` (pairedrail/energy.py); do not edit.",
        f"* Data of the bl_mux2 chain: A0 of stage 1 seed {chain.SEED}, A1 and S of every stage seed "
        f"{chain.SIDE_SEED}, {chain.CYCLES} cycles.",
        f"* Energy of cycles {chain.FILL} to {chain.CYCLES - 1}, each holding one datum's change.",
    ]
    for k, stage in enumerate(judged, 1):
        counts = ", ".join(f"{pin} {chain.toggles(bits)}" for pin, bits in zip(KIT_PINS, stage.inputs))
        lines.append(f"* stage {k} toggles: {counts}, output {chain.toggles(stage.output)}")
    lines += [
        "",
        f".lib cornerMOSlv.lib {corner.mos_lib}",
        ".include sg13g2_stdcell.spice",
        f".temp {corner.temp:g}",
        "",
        f".param vdd = {corner.vdd:g}",
        f".param per = {period:g}",
        f".param tedge = {chain.EDGE}",
        "",
        "* SUPPLIES",
        "* VVDD feeds the eight measured stages, VVDDX the drivers and the load stage.",
        "VVDD vdd 0 {vdd}",
        "VVDDX vddx 0 {vdd}",
        "",
        "* DRIVERS",
    ]
    for k, stage in enumerate(stages, 1):
        for index, (pin, bits) in enumerate(zip(KIT_PINS, stage.inputs)):
            if index == 0 and k > 1:
                continue
            net = f"{pin.lower()}_{k}"
            lines += [
                f"V{pin}_{k} {net}_ideal 0 pwl(",
                chain.pwl(bits, 1, KIT_OFFSET) + ")",
                f"XB{pin}_{k} {net} {net}_ideal vddx 0 sg13g2_buf_1",
            ]
    lines += ["", "* STAGES"]
    for k in range(1, len(stages) + 1):
        data = "a0_1" if k == 1 else f"d{k - 1}"
        supply = "vdd" if k <= len(judged) else "vddx"
        lines.append(f"X{k} d{k} {data} a1_{k} s_{k} {supply} 0 {KIT_CELL}")
    lines += ["", "* LOADS"]
    lines += [f"CD{k} d{k} 0 {KIT_LOAD}" for k in range(1, len(stages) + 1)]

    # energy, then the last judged stage's output two points before each change
    last = len(judged)
    before = round((1 + KIT_OFFSET) * KIT_POINTS) - 2
    lines += [
        "",
        ".control",
        f"tran {period / KIT_POINTS:g} {chain.CYCLES * period:g} 0 10p",
    ]
    lines += control([Source("vdd", "VVDD", "vdd", "dc")], start * period, stop * period)
    lines += [
        f"let energy_fj = e_vdd_fj/{last}/{counted}",
        'echo "energy_fj = $&energy_fj"',
        "",
        "* OUTPUT CHECK",
        f"linearize d{last}",
        "compose bits values " + " ".join(map(str, judged[-1].output)),
        "let errors = 0",
        f"let m = {chain.FILL}",
        f"dowhile m < {chain.CYCLES}",
        f"  let level = v(d{last})[m*{KIT_POINTS} + {before}] gt {corner.vdd / 2:g}",
        "  if level <> bits[m]",
        "    let errors = errors + 1",
        "  end",
        "  let m = m + 1",
        "end",
        'echo "errors = $&errors"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
