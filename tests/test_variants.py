import importlib.util
import itertools
import subprocess
import sys

import pytest

from pairedrail import cells, kit
from pairedrail.errors import PairedrailError

SCRIPT = kit.ROOT / "benches" / "sizing" / "write_variants.py"


def load_writer():
    spec = importlib.util.spec_from_file_location("write_variants", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_variants(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_check_lists_an_altered_device_and_a_missing_file(tmp_path):
    copy = tmp_path.resolve() / "variants"
    copy.mkdir()
    assert write_variants("--folder", copy).returncode == 0
    altered = copy / "o_shh6" / "bl_mux2_b.spice"
    lines = altered.read_text().splitlines(keepends=True)
    number = next(k for k, line in enumerate(lines) if line.startswith("XP7 "))
    lines[number] = lines[number].replace("w=0.60u", "w=0.65u")
    altered.write_text("".join(lines))
    (copy / "first_guess" / "bl_buf_a.spice").unlink()

    result = write_variants("--check", "--folder", copy)
    assert result.returncode == 1
    listed = [line for line in result.stdout.splitlines() if line.startswith("differs:")]
    assert listed == [f"differs: {copy / 'first_guess' / 'bl_buf_a.spice'}", f"differs: {altered}"]


def test_unknown_variant_writes_nothing(tmp_path):
    result = write_variants("r19", "nosuch", "--folder", tmp_path)
    assert result.returncode == 2 and "no variant nosuch" in result.stderr
    assert list(tmp_path.iterdir()) == []
    result = write_variants("r19", "--folder", tmp_path / "absent")
    assert result.returncode == 2 and "does not exist" in result.stderr
    assert list(tmp_path.iterdir()) == []


# signoff's rebuilt check compares the committed folders with those that make build writes
def test_writer_writes_each_master_once_and_then_nothing(tmp_path):
    result = write_variants("r19", "--folder", tmp_path)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in (tmp_path / "r19").iterdir())
    assert written == [f"{master}_{phase}.spice" for master in ("bl_buf", "bl_mux2", "bl_nand2") for phase in "ab"]
    assert "wrote 0 of 6 files" in write_variants("r19", "--folder", tmp_path).stdout


def test_terms_follow_the_definitions():
    writer = load_writer()
    for name, rails in writer.TERMS.items():
        function = cells.function(name)
        true_pins = [pin for pin in function.inputs if not pin.endswith("_N")]
        for bits in itertools.product((0, 1), repeat=len(true_pins)):
            values = dict(zip(true_pins, bits))
            level = {**values, **{function.complement[pin]: 1 - bit for pin, bit in values.items()}}
            for rail, terms in rails.items():
                up = any(all(level[gate] == 0 for gate in term) for term in terms["up"])
                down = any(all(level[gate] == 1 for gate in term) for term in terms["down"])
                assert (up, down) == ((True, False) if function.evaluate(rail, values) else (False, True)), (name, rail, bits)


def test_shared_header_drain_changes_the_headers_only():
    writer = load_writer()
    diffusion = "as=0.204p ad=0.114p ps=1.88u pd=0.98u"
    assert writer.shared_drain((600, 130)) == diffusion
    base = writer.variant_files("b2")
    for path, text in writer.variant_files("b2_hdrain").items():
        lines, plain = text.splitlines(), base[path.parent.parent / "b2" / path.name].splitlines()
        headers = [k for k, line in enumerate(plain) if line.startswith("XP") and line.split()[2] in ("PHI", "PHIB")
                   and line.split()[1] in ("X", "X_N")]
        assert len(headers) == 12
        assert [k for k, line in enumerate(lines) if line.endswith(diffusion)] == headers
        assert [line.removesuffix(f" {diffusion}") for line in lines[2:]] == plain[2:]


@pytest.mark.parametrize("change, message", [
    ({"p_order": "13"}, "p_order '13' is not 12 or 21"),
    ({"form": "nosuch"}, "no stage form 'nosuch'"),
    ({"p_chains": 0}, "p_chains 0 is outside 1 to 26"),
    ({"boost_n_copies": 27}, "boost_n_copies 27 is outside 1 to 26"),
    ({"headers": 4}, "only the banks form draws headers"),
    ({"boost_p_stack": 2}, "only the first form draws stacked Boost devices"),
    ({"p_width": 600}, "no stage parameter p_width"),
    ({"p_data": (605, 130)}, "off the 10 nm steps"),
    ({"bl_mux2": {"form": "banks", "headers": 6, "header_nmos": (500, 130)}}, "needs chains with their own"),
    ({"bl_mux2": {"form": "banks", "headers": 6, "shared_banks": True}}, "need a header bank and a footer bank"),
    ({"base": "nosuch"}, "its base nosuch is no variant"),
    ({"bl_mux2": {"form": "banks", "shared_header_drain": True}}, "only the class form draws shared_header_drain"),
    ({"shared_header_drain": "yes"}, "shared_header_drain 'yes' is neither True nor False"),
])
def test_table_entries_the_writers_cannot_draw_fail(monkeypatch, change, message):
    writer = load_writer()
    monkeypatch.setitem(writer.VARIANTS, "bad", {"base": "b2", **change})
    with pytest.raises(PairedrailError) as caught:
        writer.variant_files("bad")
    assert str(caught.value).startswith("variant bad") and message in str(caught.value)
