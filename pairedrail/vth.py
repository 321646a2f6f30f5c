import shutil
from dataclasses import dataclass
from pathlib import Path

from . import files, kit, spice, template
from .errors import PairedrailError

BENCH = kit.ROOT / "benches" / "vth.sp"
RUNS = Path("build") / "vth"
SETUP = "vth_setup.sp"
CURVE = "vth_curve.dat"

NMOS, PMOS = 1, -1
DEVICES = {"sg13_lv_nmos": NMOS, "sg13_lv_pmos": PMOS}
WIDTH = 1.0e-6
LENGTH = 0.13e-6
VDS = 0.05
CRITERION = 100e-9  # A per square, so the criterion is 100 nA x W/L
TOLERANCE = 0.05  # cross-check, relative to the criterion
FURTHER = 0.05  # V further into conduction for the rise check
COARSE = 1e-3
FINE = 1e-5
WINDOW = 2e-3
RESOLUTION = 4  # decimals of a volt, so 0.1 mV


@dataclass(frozen=True)
class Search:
    vth: float  # magnitude, V
    extrapolated: float  # at largest gm, V


def polarity_name(polarity):
    if polarity not in (NMOS, PMOS):
        raise PairedrailError(f"polarity must be {NMOS} (NMOS) or {PMOS} (PMOS), not {polarity!r}")
    return "NMOS" if polarity == NMOS else "PMOS"


def target(criterion):
    return criterion * WIDTH / LENGTH


def setup(device, polarity, criterion, corner, vsb, search, gate=0.0, kit_name=kit.KIT):
    """The text of vth_setup.sp for one run of the bench."""
    polarity_name(polarity)
    library = kit.mos_lib(kit=kit_name)
    return "\n".join(
        [
            f"* {device}, polarity {polarity}, corner {corner.name}",
            f".lib {library} {corner.mos_lib}",
            f".temp {corner.temp:g}",
            f".param polarity={polarity} vds={VDS:g} vsb={vsb:.6f} vdd={corner.vdd:g}",
            f".param target={target(criterion):.6e} search={1 if search else 0}",
            f".param coarse={COARSE:g} fine={FINE:g} window={WINDOW:g}",
            f".param gate={gate:.6f} further={FURTHER:g}",
            ".subckt dut d g s b",
            f"Xdevice d g s b {device} w={WIDTH:g} l={LENGTH:g}",
            ".ends",
            "",
        ]
    )


# SEARCH

def search(device, polarity, criterion, corner, folder, vsb=0.0, kit_name=kit.KIT):
    """The gate voltage magnitude at which device, biased with polarity, carries criterion x W/L."""
    text = setup(device, polarity, criterion, corner, vsb, True, kit_name=kit_name)
    where = f"{device} as {polarity_name(polarity)} in {folder}"
    try:
        output = spice.run(BENCH, folder, {SETUP: text})
    except PairedrailError as error:
        raise PairedrailError(f"search of {where} ({corner.name}, Vsb {vsb:.4f} V): {error}") from error
    vth = spice.measure(output, "vgate", where)
    curve = read_curve(Path(folder) / CURVE, polarity)
    return Search(vth, extrapolated(curve))


def read_curve(path, polarity):
    """Gate voltage magnitudes and currents of the coarse sweep."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PairedrailError(f"cannot read the sweep {path}: {error}") from error
    curve = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            gate, current = (float(field) for field in fields)
        except ValueError as error:
            message = f"{path}:{number}: expected a gate voltage and a current, got '{line}'"
            raise PairedrailError(message) from error
        curve.append((polarity * gate, current))
    if len(curve) < 3:
        raise PairedrailError(f"{path}: {len(curve)} sweep points, at least 3 needed")
    return curve


def extrapolated(curve):
    """Threshold by linear extrapolation of Id-Vg at the largest gm."""
    best = None
    for (gate, current), (gate_next, current_next) in zip(curve, curve[1:]):
        step = gate_next - gate
        if step <= 0:
            raise PairedrailError(f"sweep not increasing at {gate:.6f} V")
        gm = (current_next - current) / step
        if best is None or gm > best[0]:
            best = (gm, (gate + gate_next) / 2, (current + current_next) / 2)
    if best is None:
        raise PairedrailError("a sweep of at least two points is needed")
    gm, gate, current = best
    if gm <= 0:
        raise PairedrailError("the current never rises along the sweep")
    # less Vds/2, the usual correction for an extrapolation in the linear region
    return gate - current / gm - VDS / 2


# CROSS-CHECK

def judge(polarity, criterion, gate, drain, current, current_next):
    """Faults of one cross-check: voltages from the source, current from drain to source."""
    expected = target(criterion)
    name = polarity_name(polarity)
    above = "above" if polarity == NMOS else "below"
    flow = "drain to source" if polarity == NMOS else "source to drain"
    faults = []
    if gate * polarity <= 0:
        faults.append(f"the gate is not {above} the source for an {name} ({gate:+.4f} V)")
    if drain * polarity <= 0:
        faults.append(f"the drain is not {above} the source for an {name} ({drain:+.4f} V)")
    if current * polarity <= 0:
        faults.append(f"the current does not flow {flow} ({current:+.4e} A drain to source)")
    error = abs(current) / expected - 1
    if abs(error) > TOLERANCE:
        faults.append(
            f"Id {abs(current) * 1e9:.1f} nA is {error * 100:+.1f} percent from {expected * 1e9:.1f} nA"
            f" (limit {TOLERANCE * 100:.0f} percent)"
        )
    if current_next * polarity <= current * polarity:
        faults.append(f"Id does not rise {FURTHER * 1e3:.0f} mV further into conduction")
    return faults


def crosscheck(device, polarity, criterion, corner, gate, folder, vsb=0.0, kit_name=kit.KIT):
    """Id at the gate voltage magnitude gate; raises unless it meets criterion with the right polarity."""
    text = setup(device, polarity, criterion, corner, vsb, False, gate=gate, kit_name=kit_name)
    output = spice.run(BENCH, folder, {SETUP: text})
    where = f"{device} as {polarity_name(polarity)} in {folder}"
    names = ("check_vg", "check_vd", "check_id", "next_id")
    gate_v, drain_v, current, current_next = (spice.measure(output, name, where) for name in names)
    faults = judge(polarity, criterion, gate_v, drain_v, current, current_next)
    if faults:
        raise PairedrailError(
            f"cross-check of {device} as {polarity_name(polarity)} at {gate:.4f} V"
            f" (Vsb {vsb:.4f} V, {corner.name}): {'; '.join(faults)}"
        )
    return abs(current)


# SUPPLIES

def volts(value):
    return round(value, RESOLUTION)


def supplies(vdd, vth_n, vth_p):
    """Vth, vlh and vll from the two no-bias thresholds."""
    vth = volts((vth_n + vth_p) / 2)
    # vll is rounded and vlh taken as VDD - vll, so the supplies stay symmetric about VDD/2
    vll = volts((vdd - vth) / 2)
    vlh = volts(vdd - vll)
    return vth, vlh, vll


def measure_corner(corner, folder, kit_name=kit.KIT, criterion=CRITERION):
    """Thresholds and supplies of one corner, each threshold cross-checked."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # no body bias
    plain = {}
    for device, polarity in DEVICES.items():
        plain[device] = search(device, polarity, criterion, corner, folder / device, kit_name=kit_name)
    vth_n, vth_p = (volts(plain[device].vth) for device in DEVICES)
    vth, vlh, vll = supplies(corner.vdd, vth_n, vth_p)

    # body bias of the Logic devices
    body = {}
    for device, polarity in DEVICES.items():
        run_folder = folder / f"{device}_vsb"
        found = search(device, polarity, criterion, corner, run_folder, vsb=vll, kit_name=kit_name)
        body[device] = volts(found.vth)

    # cross-check of every reported threshold
    currents = {}
    for device, polarity in DEVICES.items():
        for suffix, gate, vsb in (("", volts(plain[device].vth), 0.0), ("_vsb", body[device], vll)):
            run_folder = folder / f"{device}{suffix}_check"
            currents[device + suffix] = crosscheck(
                device, polarity, criterion, corner, gate, run_folder, vsb=vsb, kit_name=kit_name
            )

    result = {
        "vth_n": vth_n,
        "vth_p": vth_p,
        "vth_n_body": body["sg13_lv_nmos"],
        "vth_p_body": body["sg13_lv_pmos"],
        "vth": vth,
        "vlh": vlh,
        "vll": vll,
    }
    extrapolated_at = {device: volts(plain[device].extrapolated) for device in DEVICES}
    return result, extrapolated_at, currents


# TEMPLATE

def read_template(path, corners):
    """Text and tree of the template, whose corners must hold every key of the kit's table with its value."""
    path = Path(path)
    if not path.is_file():
        raise PairedrailError(f"{path} not found; run make template first")
    text, data = template.load(path)
    if not isinstance(data.get("corners"), dict):
        raise PairedrailError(f"{path} has no corners table; run make template first")
    for corner in corners:
        entry = data["corners"].get(corner.name)
        if not isinstance(entry, dict):
            raise PairedrailError(f"{path} has no corner '{corner.name}'; run make template first")
        for key in template.CORNER_KEYS:
            expected = getattr(corner, key)
            if key not in entry:
                raise PairedrailError(
                    f"{path} corner '{corner.name}' has no {key}, the kit table {expected}; run make template first"
                )
            if entry[key] != expected:
                raise PairedrailError(
                    f"{path} corner '{corner.name}' has {key} {entry[key]}, the kit table {expected};"
                    " run make template first"
                )
    return text, data


def write_template(path, text, data, results):
    """Write results into corners.<corner>, keeping the rest of the file and its opening comments."""
    path = Path(path)
    for name, values in results.items():
        entry = data["corners"][name]
        kept = {key: value for key, value in entry.items() if key not in values}
        entry.clear()
        entry.update(kept)
        entry.update(values)
    header = []
    for line in text.splitlines():
        if not line.startswith("#"):
            break
        header.append(line)
    files.replace(path, "".join(line + "\n" for line in header) + template.dump(data))


# COMMAND

def report(corner, result, extrapolated_at, currents):
    print(f"corner {corner.name}: {corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C, {corner.mos_lib}")
    print(f"  {'device':<14}{'Vth (V)':>9}{'at Vsb = vll (V)':>19}{'extrapolated at largest gm (V)':>33}")
    for device, key in (("sg13_lv_nmos", "vth_n"), ("sg13_lv_pmos", "vth_p")):
        biased = result[key + "_body"]
        print(f"  {device:<14}{result[key]:>9.4f}{biased:>19.4f}{extrapolated_at[device]:>33.4f}")
    print(f"  Vth {result['vth']:.4f} V, vlh {result['vlh']:.4f} V, vll {result['vll']:.4f} V")
    expected = target(CRITERION) * 1e9
    checked = ", ".join(f"{name} {current * 1e9:.1f}" for name, current in currents.items())
    print(f"  Id at each reported Vth (nA, {expected:.1f} within {TOLERANCE * 100:.0f} percent): {checked}")


def run(args):
    names = list(dict.fromkeys(args.corner))
    corners = [kit.corner(name) for name in names]
    kit.mos_lib(kit=args.kit)
    kit.kit_file("libs.tech", "ngspice", "osdi", "psp103.osdi", kit=args.kit)
    text, data = read_template(args.template, corners)

    results = {}
    for corner in corners:
        result, extrapolated_at, currents = measure_corner(corner, RUNS / corner.name, kit_name=args.kit)
        report(corner, result, extrapolated_at, currents)
        results[corner.name] = result

    write_template(args.template, text, data, results)
    print(f"wrote {args.template} (corners {', '.join(names)})")
    return 0
