import json

import pytest

from marginsizer.errors import InputError, SimulationError
from marginsizer.report import SignoffRun, deck_of, header_of, printed, subcircuit_of

VALUES = """row,where,value,unit,netlist
base_hold,typical temp=85 vdd=3.465,417.66,ohm,schematic
base_hold,typical temp=-40 vdd=3.135,285.5,ohm,schematic
vce_peak,typical,1.0849,V,schematic
"""


def signed(tmp_path, report=None, values=VALUES, verdict="OPEN"):
    folder = tmp_path / "mixer"
    (folder / "spec").mkdir(parents=True)
    text = json.dumps({"name": "mixer", "verdict": verdict, "checks": {}}) if report is None else report
    (folder / "report.json").write_text(text)
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    return tmp_path


def test_values_by_row_and_condition(tmp_path):
    run = SignoffRun("mixer", signed(tmp_path))
    assert run.value("base_hold", "typical temp=85 vdd=3.465") == 417.66
    assert run.value("base_hold", "typical temp=-40 vdd=3.135") == 285.5
    assert run.value("vce_peak", "typical") == 1.0849


def test_run_folder_of_a_condition(tmp_path):
    root = signed(tmp_path)
    folder = root / "mixer" / "spec" / "pd" / "typical_temp_85_vdd_3.465"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("pd\n.end\n")
    assert SignoffRun("mixer", root).run_folder("pd", "typical temp=85 vdd=3.465") == folder
    with pytest.raises(InputError, match="no run of the pd bench"):
        SignoffRun("mixer", root).run_folder("pd", "typical temp=-40 vdd=3.465")


@pytest.mark.parametrize("row, where, message", [
    ("hbt_off", "typical", "no row hbt_off"),
    ("base_hold", "typical", "has no value at 'typical'"),
])
def test_a_missing_row_or_condition_fails(tmp_path, row, where, message):
    with pytest.raises(InputError, match=message):
        SignoffRun("mixer", signed(tmp_path)).value(row, where)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(InputError, match="no sign-off report"):
        SignoffRun("mixer", tmp_path)


@pytest.mark.parametrize("report, message", [
    ("{not json", "not valid JSON"),
    (json.dumps({"name": "polyphase", "verdict": "PASS"}), "is not the report of mixer"),
    (json.dumps({"name": "mixer", "verdict": "FAIL"}), "verdict 'FAIL'"),
    (json.dumps({"name": "mixer"}), "verdict None"),
])
def test_a_garbled_or_failed_report_fails(tmp_path, report, message):
    with pytest.raises(InputError, match=message):
        SignoffRun("mixer", signed(tmp_path, report=report))


@pytest.mark.parametrize("values, message", [
    (None, "left no table of values"),
    ("", "header is not"),
    ("row,where,value,unit,netlist\nbase_hold,typical,abc,ohm,schematic\n", "'abc' is not a number"),
    ("row,where,value,unit,netlist\nbase_hold,typical,1.0,ohm\n", "4 fields under a header of 5"),
    ("row,where,value,unit,netlist\nbase_hold,typical,1.0,ohm,schematic\nbase_hold,typical,2.0,ohm,schematic\n",
     "given twice"),
])
def test_a_missing_or_garbled_table_fails(tmp_path, values, message):
    with pytest.raises(InputError, match=message):
        SignoffRun("mixer", signed(tmp_path, values=values))


def test_a_report_of_either_verdict_is_read(tmp_path):
    assert SignoffRun("mixer", signed(tmp_path, verdict="PASS")).value("vce_peak", "typical") == 1.0849


@pytest.mark.parametrize("values", [VALUES, VALUES.replace("417.66", "185.0").replace("285.5", "417.66")])
def test_worst_condition_in_either_order(tmp_path, values):
    run = SignoffRun("mixer", signed(tmp_path, values=values))
    assert run.worst("base_hold")[0] == 417.66
    assert run.worst("base_hold", highest=False)[0] in (285.5, 185.0)
    with pytest.raises(InputError, match="no row hbt_off"):
        run.worst("hbt_off")


DECK = """* run at tt, 3.3 V, 27 C
.lib /models/cornerMOShv.lib mos_tt
.option seed=1
.temp 27
.param vdd=3.3
.include cells.spice
Vcc vcc 0 {vdd}
.control
op
print ivdd_ua
.endc
.param vdd=3.3
.end
"""


def run_folder(tmp_path, deck=DECK):
    folder = tmp_path / "pd" / "typical"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text("* cells\n")
    return folder


def test_deck_of_a_run_with_its_control_replaced(tmp_path):
    folder = run_folder(tmp_path)
    deck = deck_of(folder, ".control\nop\nprint hold\n.endc\n", "Ihold 0 vcc dc 0\n")
    assert "print ivdd_ua" not in deck
    assert "Ihold 0 vcc dc 0\n.control\nop\nprint hold\n.endc\n.param vdd=3.3\n.end\n" in deck
    assert f".include {(folder / 'cells.spice').resolve()}\n" in deck
    assert header_of(folder) == ".lib /models/cornerMOShv.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=3.3\n"


def test_a_run_deck_without_its_control_fails(tmp_path):
    with pytest.raises(InputError, match="no .control block"):
        deck_of(run_folder(tmp_path, DECK.replace(".control\n", "")), ".control\nop\n.endc\n")


def test_a_run_deck_without_its_corner_fails(tmp_path):
    with pytest.raises(InputError, match="no model sections or temperature"):
        header_of(run_folder(tmp_path, DECK.replace(".temp 27\n", "")))


def test_a_run_without_its_cells_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "cells.spice").unlink()
    with pytest.raises(InputError, match="no cells file"):
        deck_of(folder, ".control\nop\n.endc\n")


def test_printed_figures_of_a_run(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27\ncore_ma = 4.88\ncore_ma = 4.9\n")
    (folder / "post.log").write_text("small_signal_gain_db = 7.3073\n")
    assert printed(folder, "core_ma") == 4.9
    assert printed(folder, "small_signal_gain_db") == 7.3073
    with pytest.raises(InputError, match="printed no total_ma"):
        printed(folder, "total_ma")


@pytest.mark.parametrize("log, text", [
    ("post.log", "ip1db_bound = 0\nip1db_bound = 1.0.0\n"),
    ("post.log", "ip1db_bound = 1.0.0\nip1db_bound = 0\n"),
    ("run.log", "core_ma = 4.88\ncore_ma = nan\n"),
    ("run.log", "core_ma = nan\ncore_ma = 4.88\n"),
    ("run.log", "core_ma = 4.88\ncore_ma = inf\n"),
])
def test_a_garbled_printed_figure_fails(tmp_path, log, text):
    folder = run_folder(tmp_path)
    (folder / log).write_text(text)
    name = text.split(" ", 1)[0]
    with pytest.raises(SimulationError, match="cannot read the figure"):
        printed(folder, name)


def test_a_figure_past_the_range_of_a_float_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text("core_ma = 4.88\ncore_ma = 1e999\n")
    with pytest.raises(InputError, match="core_ma = inf, not a finite number"):
        printed(folder, "core_ma")


def test_a_garbled_line_in_either_log_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text("small_signal_gain_db = 7.3073\n")
    (folder / "post.log").write_text("small_signal_gain_db = 7.3.073\n")
    with pytest.raises(SimulationError, match="post.log:1"):
        printed(folder, "small_signal_gain_db")
    (folder / "run.log").write_text("small_signal_gain_db = x\n")
    (folder / "post.log").write_text("small_signal_gain_db = 7.3073\n")
    with pytest.raises(SimulationError, match="run.log:1"):
        printed(folder, "small_signal_gain_db")


@pytest.mark.parametrize("values", ["1.2 nan 1.37", "nan 1.2 1.37", "1.2 1.37 nan", "1.2 inf 1.37", "-inf 1.2 1.37"])
def test_a_value_that_is_not_finite_fails_in_any_order(tmp_path, values):
    rows = "".join(f"vce_peak_range,typical vdd={vdd},{value},V,schematic\n"
                   for vdd, value in zip(("3.135", "3.3", "3.465"), values.split()))
    with pytest.raises(InputError, match="is not a finite number"):
        SignoffRun("mixer", signed(tmp_path, values="row,where,value,unit,netlist\n" + rows))


@pytest.mark.parametrize("values", ["1.2 1.37 1.3", "1.37 1.2 1.3", "1.3 1.2 1.37"])
def test_worst_of_three_in_any_order(tmp_path, values):
    rows = "".join(f"vce_peak_range,typical vdd={vdd},{value},V,schematic\n"
                   for vdd, value in zip(("3.135", "3.3", "3.465"), values.split()))
    run = SignoffRun("mixer", signed(tmp_path, values="row,where,value,unit,netlist\n" + rows))
    assert run.worst("vce_peak_range")[0] == 1.37
    assert run.worst("vce_peak_range", highest=False)[0] == 1.2


CELLS = """* cells of a run
.subckt lo_polyphase LOP LON IP IN QP QN VBQ VSS
R1 LOP IP 100
.ends lo_polyphase

.subckt shm_core RFP RFN VCC VSS
XQRP c1 bp e1 VSS npn13G2 nx=1
.ends shm_core
"""


def test_one_subcircuit_of_the_run_cells(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "cells.spice").write_text(CELLS)
    assert subcircuit_of(folder, "shm_core") == (".subckt shm_core RFP RFN VCC VSS\n"
                                                 "XQRP c1 bp e1 VSS npn13G2 nx=1\n.ends shm_core\n")
    assert subcircuit_of(folder, "lo_polyphase").startswith(".subckt lo_polyphase LOP")


@pytest.mark.parametrize("cells, message", [
    (None, "no cells file"),
    (CELLS.replace("shm_core", "nokit_core"), "0 definitions of shm_core"),
    (CELLS + CELLS[CELLS.index(".subckt shm_core"):], "2 definitions of shm_core"),
    (CELLS.replace(".ends shm_core\n", ""), "has no .ends"),
    (CELLS.replace(".ends shm_core", ".ends lo_polyphase"), "ends as lo_polyphase"),
])
def test_a_missing_or_unended_subcircuit_fails(tmp_path, cells, message):
    folder = run_folder(tmp_path)
    if cells is None:
        (folder / "cells.spice").unlink()
    else:
        (folder / "cells.spice").write_text(cells)
    with pytest.raises(InputError, match=message):
        subcircuit_of(folder, "shm_core")
