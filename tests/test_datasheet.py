# ----------------------------------------------------------------------
# test_datasheet.py   Datasheet rows, inputs and area rules
# ----------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from gendramclock import datasheet
from gendramclock.datasheet import DatasheetError

CASE = Path(__file__).parent / "cases" / "datasheet_run"
ROOT = Path(__file__).parent.parent
RUN  = "a run written for this test"


def filled(root=CASE):
    found = datasheet.configurations(root, root / "run")
    for configuration in found:
        for row in configuration.rows:
            datasheet.fill(row, configuration)
    return found, {row.name: row for configuration in found for row in configuration.rows}


def copy_case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------
def test_known_row_gives_its_margin_and_source():
    found, rows = filled()
    edge = rows["vco_high_edge"]
    assert edge.worst == 3.5406
    assert datasheet.margin(edge.worst, edge.low, edge.high) == pytest.approx(0.3406)
    assert edge.source == "schematic, extracted div2_quad"
    assert edge.verdict == "met"

    text = "\n".join(datasheet.rows_section(found, datasheet.read_pending(CASE / "signoff" / "pending"), RUN, "run"))
    line = next(line for line in text.splitlines() if line.startswith("vco_high_edge "))
    assert line.split() == ["vco_high_edge", "at", "least", "3.2", "GHz", "3.541", "4.227", "3.541", "+0.3406",
                            "schematic,", "extracted", "div2_quad", "tiny", "vco", "met"]


def test_margin_is_negative_outside_and_takes_the_nearer_edge():
    _, rows = filled()
    bandwidth = rows["loop_bandwidth"]
    assert bandwidth.worst == 3.2
    assert datasheet.margin(bandwidth.worst, bandwidth.low, bandwidth.high) == pytest.approx(0.2)
    assert bandwidth.source == "model, per-cycle pump transfer"
    assert datasheet.margin(21.8547, None, 3) == pytest.approx(-18.8547)
    assert rows["pump_slope"].source == "schematic"


def test_worst_is_found_in_either_order():
    assert datasheet.worst_of([3.2, 4.6], 3.0, 5.0) == 3.2
    assert datasheet.worst_of([4.6, 3.2], 3.0, 5.0) == 3.2
    assert datasheet.worst_of([4.9, 3.2], 3.0, 5.0) == 4.9
    assert datasheet.worst_of([1.0, 2.0], None, 5.0) == 2.0
    assert datasheet.worst_of([2.0, 1.0], None, 5.0) == 2.0
    assert datasheet.worst_of([2.0, 1.0], 0.5, None) == 1.0


def test_pending_row_is_unmet_with_its_reason():
    found, rows = filled()
    text = "\n".join(datasheet.rows_section(found, datasheet.read_pending(CASE / "signoff" / "pending"), RUN, "run"))
    jitter = next(line for line in text.splitlines() if line.startswith("random_jitter "))
    assert jitter.endswith("unmet, note 1")
    assert "1. random_jitter: Pending: the estimate is 13.21 ps against 6 ps, almost all from the ring." in text
    assert "- flow: the stock flow of pll_ctrl is not built yet" in text
    stretch = next(line for line in text.splitlines() if line.startswith("loop_bandwidth_stretch "))
    assert stretch.split()[-1] == "missed"


def test_power_status_names_pll_analog_and_the_sum_with_the_logic():
    row = datasheet.Row(name="power", figure="loop.power_mw", unit="mW", low=None, high=40, corners=["typical"],
                        samples=0, stretch=False, own=False, config="tiny", worst=30.86, verdict="met")
    assert datasheet.power_status(row, 13.70) == ("met by pll_analog alone (30.86 mW); with pll_ctrl's flow figure "
                                                  "the clock generator draws up to 44.6 mW")
    assert datasheet.power_status(row, None) == ("met by pll_analog alone (30.86 mW); pll_ctrl's power is not given "
                                                 "in this run")
    row.verdict = "unmet"
    assert datasheet.power_status(row, 13.70) == "unmet"


def test_bandwidth_rows_carry_the_held_offset_sentence():
    found, _ = filled()
    text = "\n".join(datasheet.rows_section(found, {}, RUN, "run"))
    assert "Under a phase offset held for a microsecond the pump delivers less charge per cycle" in text


def test_release_run_says_why_pending_rows_fail():
    found, rows = filled()
    text = "\n".join(datasheet.rows_section(found, {}, RUN, "run"))
    assert "release check" not in text
    for configuration in found:
        configuration.report["release"] = True
    text = "\n".join(datasheet.rows_section(found, {}, RUN, "run"))
    assert "The run was a release check (signoff run --release), which admits no open row" in text


def test_corner_without_a_figure_is_not_measured():
    found, rows = filled()
    phase = rows["static_phase_error"]
    assert phase.values == {"typical": 0.24}
    assert phase.from_log == ["typical"]
    assert phase.worst is None
    text = "\n".join(datasheet.rows_section(found, {}, RUN, "run"))
    line = next(line for line in text.splitlines() if line.startswith("static_phase_error "))
    assert line.split()[5:11] == ["not", "measured", "0.24", "not", "measured", "schematic,"]
    assert "No figure was given at slow_hot" in text


def test_sample_without_a_figure_leaves_the_worst_of_the_others_and_their_count():
    found, rows = filled()
    spacing = rows["iq_spacing_error"]
    assert spacing.values == {"slow_hot": 4.25}
    assert spacing.given == {"slow_hot": 2}
    assert spacing.worst == 4.25
    assert spacing.verdict == "unmet"
    duty = rows["duty_cycle_low"]
    assert duty.values == {"slow_hot": 49.1}
    assert duty.verdict == "not judged"

    text = "\n".join(datasheet.rows_section(found, datasheet.read_pending(CASE / "signoff" / "pending"), RUN, "run"))
    line = next(line for line in text.splitlines() if line.startswith("iq_spacing_error "))
    assert line.split()[5:15] == ["4.25", "(2", "of", "3", "samples)", "4.25", "(2", "of", "3", "samples)"]
    assert line.split()[15] == "-1.25"
    assert line.endswith("unmet, note 3")
    assert "3. iq_spacing_error: Pending: the spacing reaches 4.25 deg at sample 3 of this test's run." in text
    line = next(line for line in text.splitlines() if line.startswith("duty_cycle_low "))
    assert line.split()[5:15] == ["49.1", "(2", "of", "3", "samples)", "49.1", "(2", "of", "3", "samples)"]
    assert line.endswith("not judged")


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name", ["run/tiny/spec/values.csv", "run/tiny/report.json", "signoff/tiny.limits.toml"])
def test_missing_input_fails(tmp_path, name):
    case = copy_case(tmp_path)
    (case / name).unlink()
    with pytest.raises(DatasheetError, match="is missing"):
        filled(case)


def test_garbled_value_fails(tmp_path):
    case = copy_case(tmp_path)
    values = case / "run/tiny/spec/values.csv"
    values.write_text(values.read_text().replace("4.2271", "4.22.71"))
    with pytest.raises(DatasheetError, match="not a number"):
        filled(case)


def test_report_from_another_run_fails(tmp_path):
    case = copy_case(tmp_path)
    report = json.loads((case / "run/tiny/report.json").read_text())
    report["figures"]["spec.vco_high_edge"] = 3.6
    (case / "run/tiny/report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="not from one run"):
        filled(case)


def test_run_must_be_named():
    with pytest.raises(DatasheetError, match="must be named"):
        datasheet.render(CASE, CASE / "run", " ", "python3", "/nonexistent")


def test_missing_supply_noise_says_not_measured(tmp_path):
    text = "\n".join(datasheet.supply_section(tmp_path / "supply_noise.csv"))
    assert "The supply-noise sensitivity has not been measured yet, so no figure is given" in text
    assert "=====" not in text.split("\n", 3)[3]


def test_supply_noise_figures():
    text = "\n".join(datasheet.supply_section(CASE / "supply_noise.csv"))
    assert "a supply bench written for this test" in text
    rows = [line.split("  ") for line in text.splitlines() if line.startswith(("AVDD", "DVDD"))]
    rows = [[cell.strip() for cell in row if cell.strip()] for row in rows]
    assert ["AVDD", "12.5"] in rows
    assert ["AVDD", "1", "-61.5", "0.42"] + ["not measured"] * 3 in rows
    assert ["DVDD", "10", "-70.25"] + ["not measured"] * 4 in rows


def test_supply_noise_bound_is_not_a_figure():
    lines = datasheet.supply_section(CASE / "supply_noise.csv")
    row = next(line for line in lines if line.startswith("DVDD    100"))
    assert "below -88.5" in row
    assert row.count("not measured") == 4


@pytest.mark.parametrize("change", [("# generated by", "# written by"), ("dBc", "dB"), ("-61.5", "nan")])
def test_garbled_supply_noise_fails(tmp_path, change):
    path = tmp_path / "supply_noise.csv"
    path.write_text((CASE / "supply_noise.csv").read_text().replace(*change))
    with pytest.raises(DatasheetError):
        datasheet.supply_section(path)


# ----------------------------------------------------------------------
# Design tables and area
# ----------------------------------------------------------------------
def test_step_lengths():
    assert datasheet.cycles("6 x (8 + 32)") == 240
    assert datasheet.cycles("at least 32") == 32
    with pytest.raises(DatasheetError):
        datasheet.cycles("32 - 4")


def test_port_table_covers_the_analog_top():
    text = "\n".join(datasheet.design_section(ROOT, []))
    assert "band5 to band0" in text
    assert "16.78" in text


def test_footprints_of_known_devices(tmp_path):
    (tmp_path / "top.sp").write_text(
        ".subckt top a b\n"
        "x1 a b a a sg13_hv_pmos w=2u l=1u ng=2\n"
        "x2 a b b rppd w=1u l=10u   $ a comment\n"
        "x3 a b c d npn13G2\n+ Nx=2\n"
        "xsub a b inner k=3\n"
        ".ends\n"
        ".subckt inner a b k=1\n"
        "xc a b cap_cmim w={2u*k} l=10u\n"
        "xw a b cparasitic c=2f\n"
        ".ends\n")
    margins = {"sg13_hv_pmos": (1.24e-6, 1.24e-6, 0.0), "rppd": (0.4e-6, 1.22e-6, 0.0),
               "npn13G2": (0.0, 0.0, 47.64e-12), "cap_cmim": (1.2e-6, 1.2e-6, 0.0)}
    sums = datasheet.block_area("top", datasheet.read_subcircuits(tmp_path), margins)
    # diffusion 2 x 1 + 2 x 0.34 + 0.38 um long and 1 um wide
    assert sums["MOS"] * 1e12 == pytest.approx((3.06 + 1.24) * (1.0 + 1.24))
    assert sums["resistors"] * 1e12 == pytest.approx(1.4 * 11.22)
    assert sums["npn13G2"] * 1e12 == pytest.approx(2 * 47.64)
    assert sums["cap_cmim"] * 1e12 == pytest.approx(7.2 * 11.2)


def test_unknown_device_has_no_area(tmp_path):
    (tmp_path / "top.sp").write_text(".subckt top a b\nx1 a b sg13_hv_varactor w=1u l=1u\n.ends\n")
    with pytest.raises(DatasheetError, match="no footprint rule"):
        datasheet.block_area("top", datasheet.read_subcircuits(tmp_path), {})


def test_half_mode_rows_are_own_rows_with_the_mode_prefixes():
    def row(name, own):
        return datasheet.Row(name=name, figure="model.x", unit="", low=None, high=1.0, corners=["typical"],
                             samples=0, stretch=False, own=own, config="gendramclock")

    assert datasheet.half_mode(row("half_loop_bandwidth", True))
    assert datasheet.half_mode(row("phase_sel_runts", True))
    assert datasheet.half_mode(row("rz_switch", True))
    assert not datasheet.half_mode(row("half_loop_bandwidth", False))
    assert not datasheet.half_mode(row("loop_bandwidth", True))
    assert not datasheet.half_mode(row("vco_halfspan", True))
