import importlib.util
import pytest

from pairedrail import kit

SIZING = kit.ROOT / "benches" / "sizing"


def load():
    spec = importlib.util.spec_from_file_location("b2_probes", SIZING / "b2_probes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


probes = load()


@pytest.mark.parametrize("name", sorted(probes.PROBES))
@pytest.mark.parametrize("master", probes.MASTERS)
def test_committed_probes_are_the_writer_s(name, master):
    base = (probes.VARIANTS / "b2" / f"{master}.spice").read_text()
    written = probes.probe(name, master, base)
    assert (probes.VARIANTS / name / f"{master}.spice").read_text() == written
    assert written.splitlines()[1].startswith(f"* Written by benches/sizing/b2_probes.py ({probes.COMMAND})")
    assert sum(line.startswith("* Written by") for line in written.splitlines()) == 1


def test_shared_drain_halves_the_two_finger_drain():
    line = "XP3 X PHI XU1A2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1"
    (header,) = probes.shared_drain([line] * probes.HEADERS, "test")[:1]
    assert header == line + " as=0.204p ad=0.114p ps=1.88u pd=0.98u"


def test_plain_pair_moves_each_source_to_the_clock():
    lines = ["XN13 X X_N BNXA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
             "XN14 BNXA PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1"]
    with pytest.raises(probes.ProbeError, match="1 Boost series devices, not 6"):
        probes.plain_pair(lines, "test")
    base = (probes.VARIANTS / "b2" / "bl_mux2_a.spice").read_text().splitlines()
    body = base[[line.startswith(".subckt") for line in base].index(True):]
    plain = probes.plain_pair(body, "test")
    assert len(plain) == len(body) - 6
    assert sum(" X X_N PHIB VSS " in line or " X_N X PHIB VSS " in line for line in plain) == 6
    assert not any("BNX" in line for line in plain)


@pytest.mark.parametrize("name, garble", [
    ("b2_hdrain", lambda text: text.replace("XP3 X PHI", "XP3 X VDD")),
    ("b2_bnplain", lambda text: text.replace("XN14 BNXA PHI PHIB", "XN14 BNXA VDD PHIB")),
    ("b2_bnplain", lambda text: text.replace("XN13 X X_N BNXA", "XN13 X X_N BNXQ")),
    ("b2_hdrain", lambda text: text.replace("* bl_mux2_a:", "* another:")),
])
def test_a_changed_base_fails(name, garble):
    base = (probes.VARIANTS / "b2" / "bl_mux2_a.spice").read_text()
    with pytest.raises(probes.ProbeError):
        probes.probe(name, "bl_mux2_a", garble(base))
