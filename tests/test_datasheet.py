import re
from pathlib import Path

import numpy as np
import pytest

from tools import datasheet

CASES = Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"

CORNERS = [
    {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 27},
    {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 100, "res": "wcs"},
    {"name": "ff_cold", "process": "ff", "vdd": 1.32, "temp": 0, "res": "bcs"},
]
ROWS = {
    "sndr": {"name": "sndr", "figure": "adc.sndr_db", "min": 41, "unit": "dB"},
    "power": {"name": "power", "figure": "adc.power_mw", "max": 10, "unit": "mW", "corners": ["typ"]},
    "residue_error": {"name": "residue_error", "figure": "residue.error_pct", "max": 0.4, "unit": "%"},
    "dnl": {"name": "dnl", "figure": "model.dnl_lsb", "max": 0.8, "unit": "LSB"},
    "comparator_offset": {"name": "comparator_offset", "figure": "offset.offset_mv", "min": -40, "max": 40,
                          "unit": "mV", "samples": 30, "statistic": "3sigma", "at": {"temp": [0, 100]}},
}
LIMITS = {"corner": CORNERS, "spec": list(ROWS.values()),
          "goal": [{"figure": "model_agreement_db", "value": "abs(spec.model_sndr - spec.sndr_typ)", "max": 1.5}]}


def run(folder=RUN, netlist="extracted"):
    return datasheet.Run(folder, "signoff run signoff/couvra.toml", netlist, netlist)


def data():
    return datasheet.run_data(run(), [corner["name"] for corner in CORNERS])


def test_recorded_value_and_bold_outside():
    assert datasheet.entry(ROWS["residue_error"], "typ", "", data(), run()) == "0.2"
    assert datasheet.entry(ROWS["residue_error"], "ss_hot", "", data(), run()) == "**0.55**"


def test_statistic_ends_in_one_cell():
    cell = datasheet.entry(ROWS["comparator_offset"], "typ", "temp=0, 3sigma of 30 samples", data(), run())
    assert cell == "-14.5 to 21.5"


def test_run_figure_where_signoff_recorded_none():
    assert datasheet.entry(ROWS["sndr"], "ss_hot", "", data(), run()) == "48.1 (run only)"
    assert datasheet.entry(ROWS["sndr"], "typ", "", data(), run()) == "47.5 (run only)"


def test_stopped_run_names_its_reason():
    assert datasheet.entry(ROWS["sndr"], "ff_cold", "", data(), run()) == "**no value** (time step too small)"


def test_bench_missing_from_the_run_is_not_run():
    assert datasheet.entry(ROWS["dnl"], "typ", "", data(), run()) == "not run (no model bench)"
    assert datasheet.entry(ROWS["dnl"], "typ", "", None, run()) == "not run"


def test_value_missing_without_a_reason_fails():
    with pytest.raises(datasheet.DatasheetError, match="offset"):
        datasheet.entry(ROWS["comparator_offset"], "typ", "temp=100, 3sigma of 30 samples", data(), run())
    with pytest.raises(datasheet.DatasheetError, match="residue"):
        datasheet.entry(ROWS["residue_error"], "ss_cold", "", data(), run())


def test_table_rows_and_corners():
    lines = datasheet.results_table(LIMITS, [run(RUN.parent / "no_such_run", "schematic"), run()])
    rows = [line.split(" | ") for line in lines[2:]]
    assert [row[0].strip("| ") for row in rows] == (
        ["sndr"] * 3 + ["power"] + ["residue_error"] * 3 + ["dnl"] * 3 + ["comparator_offset", "model_agreement_db"])
    assert all(row[3] == "not run" for row in rows)
    assert rows[3][2:] == ["typ", "not run", "9.5 |"]
    assert rows[10][2] == "typ, temp=0, 3sigma of 30 samples, in the stage 2 to 6 position"
    assert rows[11][4] == "not run (no value of model_sndr, sndr_typ) |"


def test_mismatch_rows_run_at_the_typical_corner_only():
    assert datasheet.row_corners(ROWS["comparator_offset"], CORNERS) == ["typ"]
    assert datasheet.row_corners(ROWS["residue_error"], CORNERS) == ["typ", "ss_hot", "ff_cold"]
    assert datasheet.conditions({"samples": 2}) == ["sample 1", "sample 2"]
    assert datasheet.run_folder(RUN / "spec/adc", "typ", "sample 2") == RUN / "spec/adc/typ_sample_2"


@pytest.mark.parametrize("model, transistors", [(46.1, 47.9), (47.9, 46.1)])
def test_goal_is_the_distance_either_way(model, transistors):
    values = {("model_sndr", "typ", ""): [model], ("sndr_typ", "typ", ""): [transistors]}
    assert datasheet.goal_entry(LIMITS["goal"][0], (values, {}, [])) == "**1.8**"
    values[("model_sndr", "typ", "")] = [transistors - 1.2]
    assert datasheet.goal_entry(LIMITS["goal"][0], (values, {}, [])) == "1.2"


def test_goal_of_another_form_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.goal_entry({"figure": "x", "value": "spec.a / spec.b"}, None)


def test_netlist_of_each_run():
    assert datasheet.mdac_netlist(RUN / "spec/adc/typ/cells.spice") == "extracted"
    assert datasheet.mdac_netlist(CASES / "datasheet_cells_schematic.spice") == "schematic"
    assert datasheet.mdac_netlist(CASES / "datasheet_cells_bias.spice") is None
    datasheet.check_netlist(run())
    with pytest.raises(datasheet.DatasheetError, match="not schematic"):
        datasheet.check_netlist(run(netlist="schematic"))


def test_power_by_block():
    blocks = {label: (supply, reference) for label, supply, reference in
              datasheet.read_power(CASES / "datasheet_power.log")}
    assert len(blocks) == 17
    assert blocks["Stage 1 MDAC"] == pytest.approx((2.0, 0.02))
    assert blocks["Stage 2 MDAC"] == pytest.approx((0.5, 0.0))
    assert blocks["Stage 1 comparators"] == pytest.approx((0.5, 0.0))
    assert blocks["Reference ladder, with every charge drawn from its taps"] == pytest.approx((0.0, 0.012))
    assert sum(supply + reference for supply, reference in blocks.values()) == pytest.approx(9.532)


def test_power_table_adds_up():
    blocks = datasheet.read_power(CASES / "datasheet_power.log")
    record = {"command": "signoff sim", "source": "a clone", "date": "2026-12-21", "cpu_minutes": 3.25}
    lines = datasheet.power_table(blocks, 9.5, "the run", record)
    assert lines[-3] == "| Total | 9.500 | 0.032 | 9.532 | 100 % |"
    assert "| Stage 1 MDAC | 2.000 | 0.020 | 2.020 | 21.2 % |" in lines
    assert "9.532 mW, against 9.500 mW" in lines[-1]
    assert "3.2 CPU minutes" in lines[-1]


@pytest.mark.parametrize("name, words", [
    ("datasheet_power_missing.log", "vdd_flash"),
    ("datasheet_power_unknown.log", "vdd_spare"),
    ("datasheet_power_bias_off.log", "bias generator"),
    ("datasheet_power_nan.log", "not finite"),
    ("no_such_power.log", "missing"),
])
def test_bad_power_log_fails(name, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_power(CASES / name)


def test_power_record_needs_every_key(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"command": "x", "source": "y", "date": "z"}')
    with pytest.raises(datasheet.DatasheetError, match="cpu_minutes"):
        datasheet.power_record(path)


def sine_hits(levels, amplitude):
    """Expected hits of each code for a sine of the given amplitude across transition levels."""
    edges = np.concatenate(([-amplitude], levels, [amplitude]))
    return 65536 * np.diff(np.arccos(-edges / amplitude)) / np.pi


@pytest.mark.parametrize("shift", [0.25, -0.25])
def test_moved_transition_gives_known_dnl_and_inl(shift):
    levels = np.arange(1, 256) - 128.0
    levels[99] += shift
    codes, dnl, inl = datasheet.linearity(sine_hits(levels, 134.0))
    assert codes[0] == 1 and codes[-1] == 254
    assert dnl[codes == 99][0] == pytest.approx(shift, abs=1e-9)
    assert dnl[codes == 100][0] == pytest.approx(-shift, abs=1e-9)
    assert inl[codes == 99][0] == pytest.approx(shift, abs=1e-9)
    assert np.max(np.abs(np.delete(dnl, [98, 99]))) < 1e-9
    assert inl[-1] == pytest.approx(0, abs=1e-9)


def test_histogram_file():
    codes, dnl, inl = datasheet.read_linearity(CASES / "datasheet_histogram.txt")
    assert len(codes) == 254
    assert np.all(np.isfinite(dnl)) and np.all(np.isfinite(inl))


@pytest.mark.parametrize("name", ["datasheet_histogram_garbled.txt", "datasheet_histogram_no_ends.txt",
                                  "no_such_histogram.txt"])
def test_bad_histogram_fails(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_linearity(CASES / name)


@pytest.mark.parametrize("order", [["typ", "ss_hot"], ["ss_hot", "typ"]])
def test_worst_corner_either_order(order):
    values = {("dnl", "typ", ""): [0.31], ("dnl", "ss_hot", ""): [0.52]}
    assert datasheet.worst_corner(values, "dnl", order) == "ss_hot"
    values[("dnl", "typ", "")] = [0.61]
    assert datasheet.worst_corner(values, "dnl", order) == "typ"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_corner(values, "dnl", ["ff_cold"])


def test_printed_figures_last_one_counts():
    figures = datasheet.printed_figures(RUN / "spec/adc/typ/post.log")
    assert figures == {"sndr_db": 47.5, "sfdr_db": 53.4, "power_mw": 9.5}


def test_generated_part_is_replaced():
    text = (CASES / "datasheet_doc.md").read_text()
    new = datasheet.replace_part(text, "results", ["new line"])
    assert "old line" not in new
    assert new.count("new line") == 1
    assert new.endswith("<!-- end of generated results -->\n\nMore text.\n")


def test_markers_missing_or_doubled_fail():
    text = (CASES / "datasheet_doc.md").read_text()
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.replace_part(text, "power", ["x"])
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.replace_part(text + text, "results", ["x"])


def test_report_without_items_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"spec": {"items": [], "notes": []}, "goals": {"items": []}}}')
    with pytest.raises(datasheet.DatasheetError, match="no row"):
        datasheet.read_report(path)
    path.write_text('{"checks": ')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(path)


def test_spec_only_report_reads_and_missing_goals_fail(tmp_path):
    path = tmp_path / "report.json"
    item = '{"name": "sndr", "status": "pass"}'
    path.write_text('{"not_run": ["goals"], "checks": {"spec": {"items": [%s], "notes": []}}}' % item)
    items, _ = datasheet.read_report(path)
    assert list(items) == ["sndr"]
    path.write_text('{"not_run": [], "checks": {"spec": {"items": [%s], "notes": []}}}' % item)
    with pytest.raises(datasheet.DatasheetError, match="goals"):
        datasheet.read_report(path)


def test_residue_figure_from_a_known_file(tmp_path):
    datasheet.draw_residue(CASES / "residue_known.txt", tmp_path / "residue.png")
    assert (tmp_path / "residue.png").stat().st_size > 0
    with pytest.raises(datasheet.DatasheetError, match="residue_garbled"):
        datasheet.draw_residue(CASES / "residue_garbled.txt", tmp_path / "garbled.png")


def test_loop_figure_from_a_known_file(tmp_path):
    datasheet.draw_loop(CASES / "margin_dm_a.txt", tmp_path / "loop.png")
    with pytest.raises(datasheet.DatasheetError, match="margin_dm_garbled"):
        datasheet.draw_loop(CASES / "margin_dm_garbled.txt", tmp_path / "garbled.png")


def instances(text, subckt=None):
    """Instance lines of a subcircuit, or of the top level, as lists of words."""
    lines, inside = [], None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1]
        elif words[0].lower() == ".ends":
            inside = None
        elif words[0].lower().startswith("x") and inside == subckt:
            lines.append(words)
    return lines


def common_supplies(words):
    """Supply and reference nodes of the power deck renamed to the converter's."""
    renamed = []
    for word in words:
        word = re.sub(r"^vdd_\w+$|^vdd[ac]$", "vdd", word)
        word = re.sub(r"^(refp|refn)_\w+$", r"\1", word)
        renamed.append("vss" if word == "0" else word)
    return renamed


def test_power_deck_is_the_converter():
    root = Path(__file__).parent.parent
    deck = (root / "benches/power_split.sp").read_text()
    converter = instances((root / "spice/couvra_adc.sp").read_text(), "couvra_adc")
    top = [common_supplies(words) for words in instances(deck)]
    top = [words[:-3] + words[-2:] if words[-1] == "power_stage" else words for words in top]
    top = [[("couvra_stage" if word == "power_stage" else word) for word in words] for words in top]
    assert top == converter
    supplies = [word for words in instances(deck) for word in words if word.startswith("vdd_")]
    assert len(supplies) == len(set(supplies)) == 16

    # the mdac on the stage's first supply, its comparators on the second
    own = {"couvra_mdac": "vdda", "couvra_comparator": "vddc"}
    stage = instances((root / "spice/couvra_stage.sp").read_text(), "couvra_stage")
    stage = [[own[words[-1]] if word == "vdd" else word for word in words] for words in stage]
    assert instances(deck, "power_stage") == stage
