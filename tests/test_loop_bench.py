# ----------------------------------------------------------------------
# test_loop_bench.py   Plain loop decks as the bench fills them
# ----------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_bench  # noqa: E402
from gendramclock import tuning  # noqa: E402

CORNER = {"header": Path("/corner/header.spice"), "netlist": Path("/corner/cells.spice")}
CHOICE = {"band": 25, "icp_code": 18}
DECKS  = (loop_bench.TRANSISTOR_DECK, loop_bench.SETTLING_DECK)


def ports(text, name):
    match = re.search(rf"^\.subckt {name}\b(.*?)^(?!\+)", text, re.MULTILINE | re.DOTALL)
    return match.group(1).replace("+", " ").split()


def filled(name, **extra):
    values = loop_bench.run_values(CHOICE, -0.05, (9.8e-9, 8.5e-9), 120e-9, 6.25e-12)
    values.update(extra)
    return loop_bench.fill(name, CORNER, values)


# ----------------------------------------------------------------------
# Shared wiring
# ----------------------------------------------------------------------
def test_fitted_clock_path_has_transistor_ports():
    transistor = ports((ROOT / "spice/clock_path.sp").read_text(), "clock_path")
    fitted = ports((ROOT / "benches/behavioural/clock_path_behav.sp").read_text(), "clock_path")
    assert fitted == transistor
    bits = [port for port in transistor if port.startswith("band")]
    assert len(bits) == loop_bench.band_bits() and 1 << len(bits) == tuning.BANDS


@pytest.mark.parametrize("name", DECKS)
def test_both_decks_wire_through_pll_analog(name):
    text = filled(name, **({"vco_f0": 3.2e9, "vco_k1": 0.14, "vco_k2": 0.0, "vco_kcm": 0.05,
                            "div_td": 4e-10, "div_tr": 1.5e-10, "vco_cm0": 1.557} if name == loop_bench.SETTLING_DECK else {}))
    assert re.search(r"^xpll .*", text, re.MULTILINE)
    assert f".include {CORNER['header']}" in text and f".include {CORNER['netlist']}" in text
    assert not re.search(r"^\.lib |^\.temp |^\.include (?!/)", text, re.MULTILINE)
    assert re.search(r"^\.param band\s+= 25$", text, re.MULTILINE)
    assert re.search(r"^\.param vctrl_p0\s+= 1.525$", text, re.MULTILINE)
    assert ("clock_path_behav.sp" in text) == (name == loop_bench.SETTLING_DECK)


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------
def test_unknown_parameter_raises():
    with pytest.raises(loop_bench.LoopError, match="no parameter"):
        filled(loop_bench.TRANSISTOR_DECK, vco_f0=3.2e9)


def test_band_width_mismatch_raises(monkeypatch):
    monkeypatch.setattr(tuning, "BANDS", tuning.BANDS * 2)
    with pytest.raises(loop_bench.LoopError, match="band pins"):
        filled(loop_bench.TRANSISTOR_DECK)
