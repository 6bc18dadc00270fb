# ============================================================================
# tests/test_ebufn_drive.py  EBUFN X2 drive bench against a hand calculation
# ============================================================================
import pytest

import figures

CORNER = "run_typ_1p20V_25C"

# One device of the kit at VGS = VDS = 1.2 V, tt: 579 uA for 1.48 um NMOS and
# 473 uA for 2.24 um PMOS. Scaled to the legs of 0.78 um and 1.04 um in all.
HAND = {"nmos_olive_ua": 579 / 1.48 * 0.78, "pmos_olive_ua": 473 / 2.24 * 1.04}


def test_drive_matches_hand_calculation():
    found = figures.read(figures.simulate("signoff/olive.toml", "drive", CORNER), "drive", CORNER, HAND)
    for name, hand in HAND.items():
        assert found[name] == pytest.approx(hand, rel=0.10), name


@pytest.mark.parametrize("text", [
    "",
    "drive run_typ_1p20V_25C: nmos_olive_ua=298.5",
    "drive run_typ_1p20V_25C: pmos_olive_ua=x, nmos_olive_ua=1",
])
def test_missing_figure_fails(text):
    with pytest.raises(figures.FigureError):
        figures.read(text, "drive", CORNER, HAND)
