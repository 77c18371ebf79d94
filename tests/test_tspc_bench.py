# ----------------------------------------------------------------------
# test_tspc_bench.py   The tspc deck as the bench fills it
# ----------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tspc_bench  # noqa: E402

CORNER = {"header": Path("/corner/header.spice"), "netlist": Path("/corner/cells.spice"), "dvdd": 1.14}


def control_block(text):
    blocks = re.findall(r"^\.control$(.*?)^\.endc$", text, re.MULTILINE | re.DOTALL)
    assert len(blocks) == 1
    return blocks[0].strip().splitlines()


def cases(text):
    """(raw name, nsel1, nsel0, pulse values, tran step, tran stop) of each case, in order."""
    lines = control_block(text)
    assert len(lines) % 5 == 0
    found = []
    for first in range(0, len(lines), 5):
        nsel1, nsel0, pulse, tran, write = lines[first:first + 5]
        pulse_values = [float(value) for value in pulse.split("= [")[1].rstrip(" ]").split()]
        step, stop = (float(value) for value in tran.split()[1:3])
        found.append((write.split()[1], float(nsel1.split()[-1]), float(nsel0.split()[-1]),
                      pulse_values, step, stop))
    return found


def test_every_clock_and_ratio_has_its_own_transient():
    found = cases(tspc_bench.corner_deck(CORNER))
    assert [name for name, *_ in found] == ["div6_800mhz.raw", "div7_800mhz.raw", "div8_800mhz.raw",
                                            "div6_1500mhz.raw", "div7_1500mhz.raw", "div8_1500mhz.raw"]


def test_ratio_selects_and_record_length():
    found = {name: rest for name, *rest in cases(tspc_bench.corner_deck(CORNER))}
    nsel1, nsel0, pulse, step, stop = found["div7_1500mhz.raw"]
    assert (nsel1, nsel0) == (0.0, 1.14)
    assert tuple(found["div8_800mhz.raw"][:2]) == (1.14, 0.0)
    assert tuple(found["div6_800mhz.raw"][:2]) == (0.0, 0.0)

    # 16 settling clocks, three periods of 7 and four spare clocks
    assert stop == pytest.approx(41 / 1.5e9, rel=1e-6)
    assert step == pytest.approx(1 / 1.5e9 / 20, rel=1e-6)
    assert found["div8_800mhz.raw"][4] == pytest.approx(44 * 1.25e-9, rel=1e-6)


def test_clock_pulse_matches_the_plain_deck():
    low, high, delay, rise, fall, width, period = cases(tspc_bench.corner_deck(CORNER))[0][3]
    assert (low, high) == (0.0, 1.14)
    assert period == pytest.approx(1.25e-9, rel=1e-6)
    assert delay == pytest.approx(period / 2, rel=1e-6)
    assert rise == fall == pytest.approx(period / 8, rel=1e-6)
    assert width == pytest.approx(period / 2 - period / 8, rel=1e-6)


def test_corner_includes_replace_the_hand_run_models():
    text = tspc_bench.corner_deck(CORNER)
    assert ".include /corner/header.spice\n.include /corner/cells.spice\n" in text
    assert ".lib cornerMOSlv.lib" not in text
    assert "../spice/tspc_div678.sp" not in text


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".include ../spice/tspc_div678.sp", ".include tspc_div678.sp"),
    lambda text: text.replace(".endc", ".endc\n.control\n.endc", 1),
    lambda text: re.sub(r"^\.control$.*?^\.endc$\n", "", text, flags=re.MULTILINE | re.DOTALL),
])
def test_garbled_deck_fails(monkeypatch, tmp_path, change):
    deck = tmp_path / "tspc.sp"
    deck.write_text(change(tspc_bench.DECK.read_text()))
    monkeypatch.setattr(tspc_bench, "DECK", deck)
    with pytest.raises(tspc_bench.BenchError):
        tspc_bench.corner_deck(CORNER)
