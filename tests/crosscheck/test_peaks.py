import re

import numpy as np
import pytest

from marginsizer import coherent, compression, probes
from marginsizer.errors import InputError
from marginsizer.report import cells_of
from marginsizer.settle import IC_FLOOR_A
from marginsizer.wrdata import read_columns

# The peak VCE of the p1db and startup benches, taken again from the node voltages that the same
# run wrote, each HBT's collector and emitter found from the netlists of the cells that the run
# included rather than from the deck's own list.
VCE_TOLERANCE_V = 1e-3

# vce_peak counts the levels of the p1db sweep up to the ip1db row's limit, each over its last IF
# period. We find that period again from the deck's RF and LO and the record's own stop time.
UP_TO_DBM = -12.0


def node(columns, net, path):
    name = f"v({net})"
    if name not in columns:
        raise InputError(path, f"the record has no {name} column")
    return np.asarray(columns[name])


def vce_by_device(columns, hbts, path):
    return {hbt.path: node(columns, hbt.collector, path) - node(columns, hbt.emitter, path) for hbt in hbts}


def test_startup_peak_from_the_node_voltages(mixer_run):
    value, where = mixer_run.worst("vce_startup_range")
    folder = mixer_run.run_folder("startup", where)
    hbts = probes.hbts((folder / "run.sp").read_text(), netlist=cells_of(folder))
    path = folder / "startup.data"
    columns = read_columns(path)
    peaks = {}
    for name, vce in vce_by_device(columns, hbts, path).items():
        current = f"ic_{name.split('.')[-1][1:]}"
        if current not in columns:
            raise InputError(path, f"the record has no {current} column")
        conducting = np.asarray(columns[current]) > IC_FLOOR_A
        if conducting.any():
            peaks[name] = float(vce[conducting].max())
    largest = max(peaks, key=peaks.get)
    print(f"vce_startup_range at {where}: {value:.4f} V, from the node voltages {peaks[largest]:.4f} V at {largest}")
    assert peaks[largest] == pytest.approx(value, abs=VCE_TOLERANCE_V)


def if_period_s(deck):
    """1 / (f_RF - 2 f_LO) from the deck's last .param of each, as ngspice keeps it."""
    values = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param "):
            values.update((name.lower(), value) for name, value in re.findall(r"(\w+)=(\S+)", line))
    try:
        return 1 / (float(values["rf_hz"]) - 2 * float(values["lo_hz"]))
    except (KeyError, ValueError, ZeroDivisionError):
        raise InputError(deck, "no plain rf_hz and lo_hz, so the IF period is unknown") from None


def last_period(columns, period_s, path):
    """The samples of the last IF period before the record's own stop time."""
    if "tstop" not in columns:
        raise InputError(path, "the record has no tstop column")
    stops = set(columns["tstop"])
    if len(stops) != 1:
        raise InputError(path, "tstop changes between rows")
    stop_s, time_s = stops.pop(), np.asarray(columns["time"])
    step = (time_s[-1] - time_s[0]) / (len(time_s) - 1)
    if abs(time_s[-1] - stop_s) > step / 2:
        raise InputError(path, f"the record ends at {time_s[-1]:g} s, not at its stop time {stop_s:g} s")
    if time_s[0] > stop_s - period_s:
        raise InputError(path, "the record is shorter than one IF period")
    return time_s > stop_s - period_s + step / 2


def sweep_peaks(folder, hbts):
    """Each level's record up to UP_TO_DBM: the peak VCE of each HBT over its last IF period and
    over the whole record."""
    period_s = if_period_s(folder / "run.sp")
    found = {}
    for path in sorted(folder.glob("p1db*.data")):
        columns = read_columns(path)
        levels = set(columns.get("rfdbm", []))
        if len(levels) != 1:
            raise InputError(path, "the record carries no single RF level")
        level = levels.pop()
        if level > UP_TO_DBM:
            continue
        window = last_period(columns, period_s, path)
        found[level] = {name: (float(vce[window].max()), float(vce.max()))
                        for name, vce in vce_by_device(columns, hbts, path).items()}
    if UP_TO_DBM not in found:
        raise InputError(folder, f"no record of the p1db sweep at {UP_TO_DBM:g} dBm")
    return found


def test_compression_sweep_peak_from_the_node_voltages(mixer_run):
    value, where = mixer_run.worst("vce_peak_range")
    folder = mixer_run.run_folder("p1db", where)
    hbts = probes.hbts((folder / "run.sp").read_text(), netlist=cells_of(folder))
    found = sweep_peaks(folder, hbts)
    peaks = {(level, name): last for level, devices in found.items() for name, (last, _) in devices.items()}
    settling = {(level, name): whole for level, devices in found.items() for name, (_, whole) in devices.items()}
    largest, highest = max(peaks, key=peaks.get), max(settling, key=settling.get)
    print(f"vce_peak_range at {where}: {value:.4f} V, from the node voltages {peaks[largest]:.4f} V at "
          f"{largest[1]} ({largest[0]:g} dBm); with the settling {settling[highest]:.4f} V at {highest[1]} "
          f"({highest[0]:g} dBm)")
    assert peaks[largest] == pytest.approx(value, abs=VCE_TOLERANCE_V)


def test_a_window_that_reaches_into_the_settling_is_caught(mixer_run, monkeypatch):
    # the post-script's own reading again, once as it stands and once over the whole record
    value, where = mixer_run.worst("vce_peak_range")
    folder = mixer_run.run_folder("p1db", where)
    hbts = probes.hbts((folder / "run.sp").read_text(), netlist=cells_of(folder))
    own = max(last for devices in sweep_peaks(folder, hbts).values() for last, _ in devices.values())
    assert compression.p1db_figures(folder).vce_peak_v == pytest.approx(own, abs=VCE_TOLERANCE_V)

    def whole_record(time_s, values, period_s, periods):
        return coherent.window(time_s, values, period_s, 3 * periods)

    monkeypatch.setattr(compression, "window", whole_record)
    planted = compression.p1db_figures(folder).vce_peak_v
    print(f"vce_peak at {where} over the whole record {planted:.4f} V, over the last IF period {own:.4f} V")
    assert planted > own + VCE_TOLERANCE_V


def record(path, stop_s=1.5e-9, end_s=1.5e-9, spike_s=None):
    time_s = np.linspace(0, end_s, round(end_s / 0.25e-12) + 1)
    vce = np.where(np.isclose(time_s, spike_s, atol=1e-16), 1.5, 1.0) if spike_s is not None else np.ones_like(time_s)
    columns = {"time": list(time_s), "tstop": [stop_s] * len(time_s), "vce": list(vce)}
    return columns, vce, path


@pytest.mark.parametrize("spike_s, counted", [(1.0e-9, False), (1.00025e-9, True), (1.5e-9, True), (0.99975e-9, False)])
def test_last_period_either_side_of_its_start(tmp_path, spike_s, counted):
    columns, vce, path = record(tmp_path / "p1db-12.data", spike_s=spike_s)
    window = last_period(columns, 0.5e-9, path)
    assert window.sum() == 2000
    assert bool(vce[window].max() == 1.5) == counted


@pytest.mark.parametrize("stop_s, end_s, message", [
    (1.5e-9, 1.25e-9, "not at its stop time"),
    (1.0e-9, 1.5e-9, "not at its stop time"),
    (0.4e-9, 0.4e-9, "shorter than one IF period"),
])
def test_a_record_cut_short_or_too_short_fails(tmp_path, stop_s, end_s, message):
    columns, _, path = record(tmp_path / "p1db-12.data", stop_s, end_s)
    with pytest.raises(InputError, match=message):
        last_period(columns, 0.5e-9, path)


def test_a_record_without_one_stop_time_fails(tmp_path):
    columns, _, path = record(tmp_path / "p1db-12.data")
    columns["tstop"][7] = 2e-9
    with pytest.raises(InputError, match="tstop changes"):
        last_period(columns, 0.5e-9, path)
    del columns["tstop"]
    with pytest.raises(InputError, match="no tstop column"):
        last_period(columns, 0.5e-9, path)


@pytest.mark.parametrize("params, period_s", [
    (".param lo_dbm=0 rf_dbm=-30 lo_hz=46e9 rf_hz=94e9\n", 0.5e-9),
    (".param lo_hz=46e9 rf_hz=94e9\n.param rf_hz=93e9\n", 1e-9),
    (".param lo_hz=46e9\n", None),
    (".param lo_hz=46e9 rf_hz={2*lo_hz+2e9}\n", None),
])
def test_if_period_from_the_deck(tmp_path, params, period_s):
    deck = tmp_path / "run.sp"
    deck.write_text("p1db\n" + params + ".end\n")
    if period_s is None:
        with pytest.raises(InputError, match="IF period is unknown"):
            if_period_s(deck)
    else:
        assert if_period_s(deck) == pytest.approx(period_s)
