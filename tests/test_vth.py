import shutil
from pathlib import Path

import pytest
import yaml

from pairedrail import cli, kit, spice, vth
from pairedrail.errors import PairedrailError

CASES = Path(__file__).parent / "cases" / "vth"
TT = kit.corner("tt")
NMOS_DEVICE, PMOS_DEVICE = "sg13_lv_nmos", "sg13_lv_pmos"
TARGET = vth.target(vth.CRITERION)


@pytest.fixture
def workspace(tmp_path, monkeypatch):
    """A folder holding a copy of the reduced template, made the working folder."""
    shutil.copyfile(CASES / "template.yaml", tmp_path / "template.yaml")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def command(*arguments):
    return cli.main(["vth", "--template", "template.yaml", *arguments])


def single_error_line(capsys):
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    return lines[0]


# WHOLE COMMAND AT TT

def test_plan_values_at_tt(workspace, capsys):
    before = yaml.safe_load((CASES / "template.yaml").read_text())
    assert command("--corner", "tt") == 0
    text = (workspace / "template.yaml").read_text()
    data = yaml.safe_load(text)
    tt = data["corners"]["tt"]

    assert tt["vth_n"] == pytest.approx(0.453, abs=3e-3)
    assert tt["vth_p"] == pytest.approx(0.451, abs=3e-3)
    assert tt["vth_n_body"] > tt["vth_n"] and tt["vth_p_body"] > tt["vth_p"]
    assert tt["vth"] == pytest.approx((tt["vth_n"] + tt["vth_p"]) / 2, abs=0.5e-4)
    assert tt["vlh"] == pytest.approx((1.2 + tt["vth"]) / 2, abs=0.5e-4)
    assert tt["vll"] == pytest.approx((1.2 - tt["vth"]) / 2, abs=0.5e-4)

    # everything else kept
    assert text.startswith("# Reduced template.yaml")
    assert data["corners"]["ss"] == before["corners"]["ss"]
    for key in ("kit", "site", "tracks"):
        assert data[key] == before[key]
    for key in ("process", "vdd", "temp", "mos_lib"):
        assert tt[key] == before["corners"]["tt"][key]

    printed = capsys.readouterr().out
    assert f"vll {tt['vll']:.4f} V" in printed and "extrapolated at largest gm" in printed
    assert (workspace / "build" / "vth" / "tt" / NMOS_DEVICE / ".spiceinit").is_file()


# CROSS-CHECK CASES THAT MUST FAIL

def test_doubled_criterion_fails_the_crosscheck(tmp_path):
    doubled = vth.search(NMOS_DEVICE, vth.NMOS, 2 * vth.CRITERION, TT, tmp_path / "search")
    with pytest.raises(PairedrailError, match="percent from"):
        vth.crosscheck(NMOS_DEVICE, vth.NMOS, vth.CRITERION, TT, vth.volts(doubled.vth), tmp_path / "check")


def test_pmos_with_nmos_polarity_fails(tmp_path):
    with pytest.raises(PairedrailError, match="search of sg13_lv_pmos as NMOS.*out of interval"):
        vth.search(PMOS_DEVICE, vth.NMOS, vth.CRITERION, TT, tmp_path / "search")
    with pytest.raises(PairedrailError, match="sg13_lv_pmos as NMOS"):
        vth.crosscheck(PMOS_DEVICE, vth.NMOS, vth.CRITERION, TT, 0.4507, tmp_path / "check")


def test_nmos_with_pmos_polarity_fails(tmp_path):
    with pytest.raises(PairedrailError, match="sg13_lv_nmos as PMOS"):
        vth.crosscheck(NMOS_DEVICE, vth.PMOS, vth.CRITERION, TT, 0.4532, tmp_path / "check")


# JUDGEMENT OF ONE CROSS-CHECK

@pytest.mark.parametrize("polarity", [vth.NMOS, vth.PMOS])
@pytest.mark.parametrize(
    "ratio, passes", [(1.0, True), (1.049, True), (0.951, True), (1.051, False), (0.949, False)]
)
def test_judge_tolerance(polarity, ratio, passes):
    current = polarity * ratio * TARGET
    faults = vth.judge(polarity, vth.CRITERION, polarity * 0.45, polarity * 0.05, current, 2 * current)
    assert (faults == []) is passes, faults


@pytest.mark.parametrize("polarity", [vth.NMOS, vth.PMOS])
def test_judge_polarity(polarity):
    gate, drain, current = polarity * 0.45, polarity * 0.05, polarity * TARGET

    def faults(*values):
        return " / ".join(vth.judge(polarity, vth.CRITERION, *values))

    assert faults(gate, drain, current, 2 * current) == ""
    assert "gate is not" in faults(-gate, drain, current, 2 * current)
    assert "drain is not" in faults(gate, -drain, current, 2 * current)
    assert "does not flow" in faults(gate, drain, -current, -2 * current)
    assert "does not rise" in faults(gate, drain, current, current)
    assert "does not rise" in faults(gate, drain, current, 0.5 * current)


def test_judge_rejects_an_unknown_polarity():
    with pytest.raises(PairedrailError, match="polarity"):
        vth.judge(0, vth.CRITERION, 0.45, 0.05, TARGET, 2 * TARGET)


# SUPPLIES AND EXTRAPOLATION

@pytest.mark.parametrize("vth_n, vth_p", [(0.4532, 0.4507), (0.4507, 0.4532), (0.40, 0.50), (0.50, 0.40)])
def test_supplies_follow_the_formula(vth_n, vth_p):
    threshold, vlh, vll = vth.supplies(1.2, vth_n, vth_p)
    assert threshold == pytest.approx((vth_n + vth_p) / 2, abs=0.5e-4)
    assert vlh == pytest.approx((1.2 + threshold) / 2, abs=0.5e-4)
    assert vll == pytest.approx((1.2 - threshold) / 2, abs=0.5e-4)
    assert vlh + vll == pytest.approx(1.2, abs=1e-9)
    assert vth.supplies(1.2, vth_p, vth_n) == (threshold, vlh, vll)


def test_supplies_of_unequal_thresholds():
    assert vth.supplies(1.2, 0.40, 0.50) == (0.45, 0.825, 0.375)


def line(gate_from, gate_to, slope, offset, step=0.01):
    count = round((gate_to - gate_from) / step)
    return [(gate_from + k * step, offset + slope * k * step) for k in range(count + 1)]


@pytest.mark.parametrize("steep_first", [True, False])
def test_extrapolation_takes_the_largest_gm(steep_first):
    # two straight pieces, gm 2e-5 and 1e-5 S; the steep one extrapolates to 0.4 V
    if steep_first:
        curve = line(0.40, 0.60, 2e-5, 0.0) + line(0.61, 0.80, 1e-5, 4e-6 + 1e-7)
        expected = 0.40
    else:
        curve = line(0.40, 0.60, 1e-5, 0.0) + line(0.61, 0.80, 2e-5, 2e-6 + 2e-7)
        expected = 0.61 - (2e-6 + 2e-7) / 2e-5
    assert vth.extrapolated(curve) == pytest.approx(expected - vth.VDS / 2, abs=1e-9)


def test_extrapolation_of_a_falling_curve_fails():
    with pytest.raises(PairedrailError, match="never rises"):
        vth.extrapolated(line(0.0, 1.0, -1e-6, 1e-5))


def test_extrapolation_of_one_point_fails():
    with pytest.raises(PairedrailError, match="at least two points"):
        vth.extrapolated([(0.5, 1e-6)])


def test_garbled_curve_fails():
    with pytest.raises(PairedrailError, match="expected a gate voltage"):
        vth.read_curve(CASES / "garbled_curve.dat", vth.NMOS)
    with pytest.raises(PairedrailError, match="cannot read"):
        vth.read_curve(CASES / "no_such_curve.dat", vth.NMOS)


# TEMPLATE WRITING

def test_rewrite_keeps_the_file(workspace):
    text, data = vth.read_template("template.yaml", [TT])
    vth.write_template("template.yaml", text, data, {})
    assert (workspace / "template.yaml").read_text() == text


def test_results_follow_the_corner_keys(workspace):
    text, data = vth.read_template("template.yaml", [TT])
    results = {
        "vth_n": 0.5, "vth_p": 0.4, "vth_n_body": 0.55, "vth_p_body": 0.45, "vth": 0.45, "vlh": 0.825, "vll": 0.375
    }
    vth.write_template("template.yaml", text, data, {"tt": results})
    written = yaml.safe_load((workspace / "template.yaml").read_text())["corners"]["tt"]
    assert list(written) == ["process", "vdd", "temp", "mos_lib", *results]
    assert {key: written[key] for key in results} == results
    assert [path.name for path in workspace.iterdir()] == ["template.yaml"]


# BAD INPUT: CLEAR ERROR, NOTHING WRITTEN

def assert_nothing_written(workspace):
    assert (workspace / "template.yaml").read_bytes() == (CASES / "template.yaml").read_bytes()
    assert not (workspace / "build").exists()
    assert [path.name for path in workspace.iterdir()] == ["template.yaml"]


def test_unknown_corner(workspace, capsys):
    assert command("--corner", "tt", "--corner", "xx") == 2
    assert "unknown corner 'xx'" in single_error_line(capsys)
    assert_nothing_written(workspace)


def test_nokit(workspace, capsys):
    assert command("--corner", "tt", "--kit", "nokit") == 2
    assert "kit 'nokit' not found" in single_error_line(capsys)
    assert_nothing_written(workspace)


def test_empty_pdk_root(workspace, monkeypatch, capsys, tmp_path_factory):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path_factory.mktemp("empty")))
    assert command("--corner", "tt") == 2
    assert "kit 'ihp-sg13g2' not found" in single_error_line(capsys)
    assert_nothing_written(workspace)


def test_missing_model_files(workspace, monkeypatch, capsys, tmp_path_factory):
    root = tmp_path_factory.mktemp("pdk")
    (root / kit.KIT / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert command("--corner", "tt") == 2
    assert "kit file missing" in single_error_line(capsys)
    assert_nothing_written(workspace)


def test_missing_template(workspace, capsys):
    (workspace / "template.yaml").unlink()
    assert command("--corner", "tt") == 2
    assert "run make template first" in single_error_line(capsys)
    assert list(workspace.iterdir()) == []


def test_garbled_template(workspace, capsys):
    shutil.copyfile(CASES / "garbled.yaml", workspace / "template.yaml")
    assert command("--corner", "tt") == 2
    assert "cannot read template template.yaml" in single_error_line(capsys)
    assert (workspace / "template.yaml").read_bytes() == (CASES / "garbled.yaml").read_bytes()
    assert not (workspace / "build").exists()


@pytest.mark.parametrize(
    "corner, old, new, message",
    [
        ("ss", "vdd: 1.08", "vdd: 1.2", "has vdd 1.2, the kit table 1.08"),
        ("tt", "process: tt", "process: ff", "has process ff, the kit table tt"),
    ],
)
def test_template_of_another_corner_table(workspace, capsys, corner, old, new, message):
    text = (CASES / "template.yaml").read_text().replace(old, new)
    (workspace / "template.yaml").write_text(text)
    assert command("--corner", corner) == 2
    assert message in single_error_line(capsys)
    assert (workspace / "template.yaml").read_text() == text


@pytest.mark.parametrize("key", ["process", "vdd", "temp", "mos_lib"])
def test_template_corner_without_a_key(workspace, capsys, key):
    case = CASES / f"no_{key}.yaml"
    shutil.copyfile(case, workspace / "template.yaml")
    assert command("--corner", "tt") == 2
    assert f"corner 'tt' has no {key}" in single_error_line(capsys)
    assert (workspace / "template.yaml").read_bytes() == case.read_bytes()
    assert not (workspace / "build").exists()


def test_ngspice_failure_writes_nothing(workspace, monkeypatch, capsys):
    monkeypatch.setattr(vth, "BENCH", CASES / "broken_bench.sp")
    assert command("--corner", "tt") == 2
    assert "unknown subckt" in single_error_line(capsys)
    assert (workspace / "template.yaml").read_bytes() == (CASES / "template.yaml").read_bytes()


# NGSPICE RUNNER

def test_runner_returns_values(tmp_path):
    output = spice.run(CASES / "resistor.sp", tmp_path)
    assert spice.measure(output, "half") == pytest.approx(0.5)
    assert (tmp_path / ".spiceinit").read_text() == spice.SPICEINIT.read_text()
    assert (tmp_path / spice.LOG).read_text() == output


def test_runner_missing_measurement(tmp_path):
    output = spice.run(CASES / "resistor.sp", tmp_path)
    with pytest.raises(PairedrailError, match="'quarter' missing"):
        spice.measure(output, "quarter")


def test_runner_repeated_measurement():
    with pytest.raises(PairedrailError, match="printed 2 times"):
        spice.measure("half = 0.5\nhalf = 0.4\n", "half")


def test_runner_error_line(tmp_path):
    with pytest.raises(PairedrailError, match="no such variable"):
        spice.run(CASES / "error_line.sp", tmp_path)


def test_runner_nonzero_exit(tmp_path):
    with pytest.raises(PairedrailError, match="unknown subckt"):
        spice.run(CASES / "broken_bench.sp", tmp_path, {vth.SETUP: "* empty\n"})


def fake_ngspice(folder, monkeypatch, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def test_runner_exit_status_without_message(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, "exit 3")
    with pytest.raises(PairedrailError, match="exit status 3"):
        spice.run(CASES / "resistor.sp", tmp_path / "run")


def test_runner_crash(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, "kill -SEGV $$")
    with pytest.raises(PairedrailError, match="crashed"):
        spice.run(CASES / "resistor.sp", tmp_path / "run")


def test_runner_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PairedrailError, match="ngspice not found"):
        spice.run(CASES / "resistor.sp", tmp_path / "run")


def test_runner_missing_deck(tmp_path):
    with pytest.raises(PairedrailError, match="deck not found"):
        spice.run(CASES / "no_such_deck.sp", tmp_path)


def test_runner_time_out(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, "exec /bin/sleep 5")
    with pytest.raises(PairedrailError, match="timed out after 0.5 s"):
        spice.run(CASES / "resistor.sp", tmp_path / "run", timeout=0.5)
