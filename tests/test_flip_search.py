import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SIZING = Path(__file__).resolve().parent.parent / "benches" / "sizing"


def load(name):
    spec = importlib.util.spec_from_file_location(name, SIZING / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flip = load("flip_search")


def fake_judge(limit_mhz, judged):
    def judge(mhz):
        judged.append(mhz)
        return mhz <= limit_mhz
    return judge


# SEARCH

def test_search_brackets_the_limit_on_the_grid():
    judged = []
    assert flip.search(fake_judge(231, judged), 150, 400) == (230, 232)
    assert 150 not in judged and 400 not in judged and len(judged) == 7


def test_search_judges_a_bound_when_it_ends_next_to_it():
    judged = []
    assert flip.search(fake_judge(151, judged), 150, 400) == (150, 152)
    assert judged[-1] == 150 and 400 not in judged
    judged = []
    assert flip.search(fake_judge(399, judged), 150, 400) == (398, 400)
    assert judged[-1] == 400 and 150 not in judged


def test_search_takes_a_pass_just_at_the_low_bound():
    assert flip.search(fake_judge(150, []), 150, 400) == (150, 152)


def test_search_takes_a_fail_just_past_the_last_step_below_the_high_bound():
    assert flip.search(fake_judge(398, []), 150, 400) == (398, 400)
    assert flip.search(fake_judge(399.9, []), 150, 400) == (398, 400)


def test_search_stops_on_a_pass_at_the_high_bound():
    with pytest.raises(flip.SearchError, match="high bound 400 MHz passes"):
        flip.search(fake_judge(400, []), 150, 400)


def test_search_stops_on_a_fail_at_the_low_bound():
    with pytest.raises(flip.SearchError, match="low bound 150 MHz fails"):
        flip.search(fake_judge(149.9, []), 150, 400)


def test_grid_ends_at_the_high_bound_and_refuses_falling_bounds():
    assert flip.grid(150, 155) == [150, 152, 154, 155]
    assert flip.grid(150, 154) == [150, 152, 154]
    for low, high in ((400, 150), (150, 150), (0, 150)):
        with pytest.raises(flip.SearchError, match="not two rising positive"):
            flip.grid(low, high)


# VERDICT

def test_verdict_reads_a_pass_and_a_fail():
    assert flip.verdict("flip_ceiling_mhz = 232\n", 232) is True
    assert flip.verdict("flip_fmax_mhz = 0\nflip_least_at_fail = 0.41\n", 234) is False


@pytest.mark.parametrize("output", [
    "",
    "flip_least_at_fail = 0.41\n",
    "flip_ceiling_mhz = 232\nflip_fmax_mhz = 0\n",
    "flip_fmax_mhz = 0\nflip_fmax_mhz = 0\n",
    "flip_ceiling_mhz = 2x2\n",
    "flip_ceiling_mhz = 230\n",
    "flip_fmax_mhz = 232\n",
])
def test_verdict_refuses_a_garbled_run(output):
    with pytest.raises(flip.SearchError):
        flip.verdict(output, 232)


# COMMAND

def test_command_refuses_a_bad_setting_before_any_run():
    result = subprocess.run([sys.executable, str(SIZING / "flip_search.py"), "b2", "--at", "vlh"],
                            capture_output=True, text=True)
    assert result.returncode == 2 and "not NAME=VALUE" in result.stderr and not result.stdout


# ONE STEP OF A SWEEP

def test_runner_steps_sets_the_sweep_and_its_ceiling_test(tmp_path):
    variants = load("variants")
    text = variants.edited(SIZING / "flip_mux2.sp", tmp_path / "deck.sp", None, 232, None, 1)
    assert "\ndowhile run < 1\n" in text and "\nif run < 1\n" in text
    assert "run < 40" not in text and "  let f = 2.32e+08 + run*" in text
    assert (tmp_path / "deck.sp").read_text() == text


def test_runner_steps_refuses_a_deck_without_one_count(tmp_path, monkeypatch, capsys):
    variants = load("variants")
    monkeypatch.setattr(variants, "ROOT", tmp_path)
    deck = tmp_path / "source.sp"
    original = (SIZING / "flip_mux2.sp").read_text()
    for broken in (original.replace("if run < 40", "if run < 39"), original.replace("dowhile run < 40", "")):
        deck.write_text(broken)
        with pytest.raises(SystemExit):
            variants.edited(deck, tmp_path / "deck.sp", None, None, None, 1)
        assert "so --steps cannot set it" in capsys.readouterr().err
        assert not (tmp_path / "deck.sp").exists()
