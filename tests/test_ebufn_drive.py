# ============================================================================
# tests/test_ebufn_drive.py  EBUFN X2 drive bench against a hand calculation
# ============================================================================
import re
import shutil
import subprocess

import pytest

from olive import rules

# One device of the kit at VGS = VDS = 1.2 V, tt: 579 uA for 1.48 um NMOS and
# 473 uA for 2.24 um PMOS. Scaled to the legs of 0.78 um and 1.04 um in all.
HAND = {"nmos_olive_ua": 579 / 1.48 * 0.78, "pmos_olive_ua": 473 / 2.24 * 1.04}


def figures(text):
    found = {}
    for name in HAND:
        match = re.search(rf"\b{name}=(-?[0-9.]+(?:e-?\d+)?)", text)
        if not match:
            raise ValueError(f"drive bench printed no {name}")
        found[name] = float(match.group(1))
    return found


def test_drive_matches_hand_calculation():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run(["signoff", "sim", "signoff/olive.toml", "drive", "--schematic",
                             "--corner", "run_typ_1p20V_25C"],
                            cwd=rules.ROOT, capture_output=True, text=True, timeout=600)
    found = figures(result.stdout + result.stderr)
    for name, hand in HAND.items():
        assert found[name] == pytest.approx(hand, rel=0.10), name


@pytest.mark.parametrize("text", ["", "drive run_typ: nmos_olive_ua=298.5", "pmos_olive_ua=x nmos_olive_ua=1"])
def test_missing_figure_fails(text):
    with pytest.raises(ValueError):
        figures(text)
