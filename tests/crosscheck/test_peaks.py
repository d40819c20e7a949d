import numpy as np
import pytest

from marginsizer import probes
from marginsizer.coherent import window
from marginsizer.compression import IF_PERIOD_S, LEVELS_DBM, VCE_PEAK_UP_TO_DBM
from marginsizer.errors import InputError
from marginsizer.settle import IC_FLOOR_A
from marginsizer.wrdata import read_columns

# The peak VCE of the p1db and startup benches, taken again from the node voltages that the same
# run wrote, each HBT's collector and emitter found from the cells' netlists rather than from the
# deck's own list.
VCE_TOLERANCE_V = 1e-3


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
    hbts = probes.hbts((folder / "run.sp").read_text())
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


def test_compression_sweep_peak_from_the_node_voltages(mixer_run):
    value, where = mixer_run.worst("vce_peak_range")
    folder = mixer_run.run_folder("p1db", where)
    hbts = probes.hbts((folder / "run.sp").read_text())
    peaks = {}
    for level in (level for level in LEVELS_DBM if level <= VCE_PEAK_UP_TO_DBM):
        path = folder / f"p1db{level:g}.data"
        columns = read_columns(path)
        for name, vce in vce_by_device(columns, hbts, path).items():
            highest = float(window(columns["time"], vce, IF_PERIOD_S, 1).max())
            peaks[name] = max(peaks.get(name, highest), highest)
    largest = max(peaks, key=peaks.get)
    print(f"vce_peak_range at {where}: {value:.4f} V, from the node voltages {peaks[largest]:.4f} V at {largest}")
    assert peaks[largest] == pytest.approx(value, abs=VCE_TOLERANCE_V)
