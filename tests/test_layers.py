from pathlib import Path

import pytest

from pairedrail import layers
from pairedrail.errors import PairedrailError

CASES = Path(__file__).resolve().parent / "cases" / "layers"


def test_ihp_and_lyp_agree_on_every_drawn_layer():
    ihp = layers.from_ihp()
    assert ihp is not None, "ihp-gdsfactory does not import"
    lyp = layers.from_lyp()
    assert set(ihp) == set(lyp) == set(layers.DRAWN)
    for key in layers.DRAWN:
        assert ihp[key] == lyp[key], key


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled.lyp", "cannot read layer properties"),
        ("missing_metal2.lyp", "has no layer Metal2.drawing"),
        ("bad_source.lyp", "Metal1.drawing"),
        ("duplicate_metal1.lyp", "Metal1.drawing"),
    ],
)
def test_bad_lyp_fails(name, message):
    with pytest.raises(PairedrailError, match=message):
        layers.from_lyp(CASES / name)


def test_missing_lyp_fails(tmp_path):
    with pytest.raises(PairedrailError, match="cannot read layer properties"):
        layers.from_lyp(tmp_path / "absent.lyp")
