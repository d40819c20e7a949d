from pathlib import Path

from . import bias, cells, kit, netlist, probes, simulate
from .bandwidth import ifbw_figures
from .coherent import cg_figures
from .compression import p1db_figures
from .errors import InputError
from .iq import figures_from_file

IQ = "benches/iq.sp"
IFBW = "benches/ifbw.sp"
BALANCE = "benches/balance.sp"
OP = "benches/op.sp"
CG = "benches/cg.sp"
P1DB = "benches/p1db.sp"
QUAD_LOAD = "benches/quad_load.spice"
WIRING_FILE = "wiring.spice"

# the benches that the search runs on a candidate, which share one wiring allowance
SEARCHED = (OP, CG, IFBW, P1DB)


def core_instance(bench):
    """The instance of shm_core in a bench deck and the bench nets on its ports."""
    placed = probes.instances(simulate.bench_body(bench))
    if "shm_core" not in placed:
        raise InputError(bench, "places no shm_core")
    return placed["shm_core"]
IF_HZ = 2e9


def lo_conditions(spec):
    """Parameters of the iq and cg benches that carry the LO of the specification input."""
    return {"lo_dbm": spec.power_dbm, "lo_hz": spec.frequency_hz, "source_ohm": spec.source_ohm}


def rf_conditions(lo_hz):
    """The RF tone that mixes down to the 2 GHz IF at twice the LO."""
    return {"rf_hz": 2 * lo_hz + IF_HZ}


def quad_load(core):
    """Parameters of the iq bench that load the polyphase with a core's own quads at their bias."""
    return {"quad_nx": core.quad_nx, "quad_ma": round(core.quad_ma, 6), "lo_i": core.lo_i_bias_v,
            "lo_q": core.lo_q_bias_v}


def simulate_iq(subckt_text, corners, workdir, bench=None, conditions=None):
    """iq bench on a netlist at each corner; returns the quadrature figures by corner name."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cell_file = workdir / "cell.spice"
    cell_file.write_text(subckt_text)
    runs = simulate.run_bench("iq", bench or IQ, [QUAD_LOAD, cell_file], corners, workdir, conditions)
    return {name: figures_from_file(run.folder / "iq.data") for name, run in runs.items()}


def mixer_files(core, polyphase_text, folder, wiring_f=cells.WIRING_ALLOWANCE_F):
    """The netlists a mixer bench includes for a candidate core: the bias block sized for it, the
    polyphase and the core as the tool would draw it, and the wiring allowance on the bench's side."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    instance, ports = core_instance(OP)
    texts = {
        folder / "bias_dist.spice": netlist.subcircuit(bias.bias_dist(core, folder / "threshold"), "candidate"),
        folder / "lo_polyphase.spice": polyphase_text,
        folder / "shm_core.spice": netlist.subcircuit(cells.shm_core(core, {}), "candidate"),
    }
    if wiring_f > 0:
        texts[folder / WIRING_FILE] = netlist.wiring_allowance("shm_core", instance, ports, wiring_f)
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)


def op_figures(files, corners, workdir):
    runs = simulate.run_bench("op", OP, files, corners, workdir)
    needed = ("core_ma", "total_ma", "tail_margin_v", "vce_max_v", "vce_min_v")
    found = {}
    for name, run in runs.items():
        missing = [figure for figure in needed if figure not in run.figures]
        if missing:
            raise InputError(run.folder / "op.log", f"the op bench printed no {', '.join(missing)}")
        found[name] = {figure: run.figures[figure] for figure in needed}
    return found


def cg_gains(files, corners, workdir, conditions):
    """Conversion gain (dB) of the cg bench at each corner."""
    runs = simulate.run_bench("cg", CG, files, corners, workdir, conditions)
    return {name: cg_figures(run.folder / "cg.data").gain_db for name, run in runs.items()}


def ip1db(files, corner, workdir, conditions):
    """The p1db bench's 1 dB point at one corner."""
    run = simulate.run_bench("p1db", P1DB, files, [corner], workdir, conditions)[kit.corner(corner).name]
    return p1db_figures(run.folder).point


def ifbw(files, corners, workdir, conditions):
    """The ifbw bench's figures at each corner."""
    runs = simulate.run_bench("ifbw", IFBW, files, corners, workdir, conditions)
    return {name: ifbw_figures(run.folder / "ifbw.data") for name, run in runs.items()}
