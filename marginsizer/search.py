import math
import sys
from collections import Counter
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy import optimize

from . import benches, cells, kit, mixer, polyphase, settle, specification
from . import headroom as stack
from .hbt import hbt, hbt_bias, thermal_voltage_v
from .errors import InputError, NonConvergence
from .tomlfile import Document



@dataclass(frozen=True)
class MixerSpec:
    lo: dict
    tail_vdsat_v: float
    density_vce_v: float
    search_runs: int
    seed: int
    search_runs_line: int = None

    @property
    def lo_hz(self):
        return self.lo["lo_hz"]


def read_spec(path):
    document = Document(path)
    spec = MixerSpec(
        tail_vdsat_v=document.number("mixer", "tail_vdsat_v", 0.0, 1.0),
        density_vce_v=document.number("mixer", "density_vce_v", 0.3, 1.5),
        search_runs=document.whole("mixer", "search_runs", 1, 100000),
        seed=document.whole("mixer", "seed", 0, 2 ** 31),
        lo={"lo_dbm": document.number("lo", "power_dbm", -30, 20),
            "lo_hz": document.number("lo", "frequency_ghz", 1, 200) * 1e9,
            "source_ohm": document.number("lo", "source_ohm", 1, 1000)},
        search_runs_line=document.line_of("mixer", "search_runs"),
    )
    document.refuse_unknown(polyphase.INPUT)
    return spec


@dataclass(frozen=True)
class Free:
    name: str
    low: float
    high: float
    integer: bool = False


SPACE = (
    Free("rf_nx", 1, 4, integer=True),
    Free("density_share", 0.4, 1.0),
    Free("emitter_ohm", 4.0, 40.0),
    Free("load_ohm", 100.0, 400.0),
    Free("quad_nx", 1, 2, integer=True),
    Free("follower_nx", 2, 6, integer=True),
    Free("follower_ma", 2.0, 6.0),
    Free("lo_q_bias_v", 2.55, 2.95),
)


@dataclass(frozen=True)
class Row(specification.Limit):
    """A limit that the search scores, with the scale that makes its margin comparable."""

    scale: float = 1.0

    def margin(self, value):
        """Distance inside the limit in units of scale; negative when the row is missed."""
        if not math.isfinite(value):
            return -math.inf
        if self.minimum is not None:
            return (value - self.minimum) / self.scale
        return (self.maximum - value) / self.scale


# Rows of the specification that the search scores, with the figure that stands for each and
# the scale that makes margins comparable.
SCORED = (
    ("conversion_gain", "gain_db", 1.0),
    ("if_bandwidth", "if_bandwidth_ghz", 8.0),
    ("ip1db", "ip1db_dbm", 3.0),
    ("core_current", "core_ma", 1.0),
    ("vce_max", "vce_max_v", 0.1),
)
HEADROOM = ("vce_min", "vce_max", "tail_margin", "follower_density", "vce_startup")

# Each follower's current swings up to twice its rest value, and past the peak-fT density the
# kit's model compresses far sooner than the follower equation (an Nx = 2 follower at 6 mA read
# 3 to 7 dB below it on the p1db bench), so the rest current is held to half of that density per Nx.
FOLLOWER_DENSITY_SHARE = 0.5

# rules that the equations judge alone, before a candidate is simulated
RULES = ("follower_density", "vce_startup")

# At power-up the tail comes on with the loads still at VCC, so the upper quads conduct with
# VCE = VCC - 2 I R_L - LO_Q + VBE(I). The followers, cut off while the 1 nF IF coupling holds their
# emitters, come on again with their collector feed at VCC: VCE = VCC - 2 I R_FC - V_load + VBE(I).
# Each peaks where VT / I = 2 R, at a few tens of uA in the quads and about 0.2 mA in the followers.
# The bias block set LO_Q 40 to 50 mV below its level at slow_hot, -40 C and 3.465 V, and the start-up
# bench read the quads' peak 16 mV above the equation there, so LO_Q is taken that much lower. The
# followers' equation read 19 and 21 mV above the bench there on two cores (and more at the other
# corners), because the tail runs about 10 % low at that condition, so it is taken 19 mV lower.
STARTUP_LO_Q_SHORT_V = 0.065
STARTUP_FOLLOWER_OVER_V = 0.019


def spec_rows(limits=None):
    """The scored rows with the limits of the specification, and the headroom rules."""
    spec = limits if isinstance(limits, specification.Specification) else specification.Specification(limits)
    scored = {}
    for name, figure, scale in SCORED:
        limit = spec.limit(name)
        if (limit.minimum is None) == (limit.maximum is None):
            raise InputError(spec.path, f"[[spec]] row {name} needs exactly one of min and max",
                             spec.limit_lines[name])
        scored[name] = Row(name, figure, limit.minimum, limit.maximum, scale)
    startup = spec.limit("vce_startup")
    if startup.maximum is None:
        raise InputError(spec.path, "[[spec]] row vce_startup needs a max", spec.limit_lines["vce_startup"])
    return (scored["conversion_gain"], scored["if_bandwidth"], scored["ip1db"], scored["core_current"],
            Row("vce_min", "vce_min_v", minimum=stack.VCE_MIN_V, scale=0.1), scored["vce_max"],
            Row("tail_margin", "tail_margin_v", minimum=stack.TAIL_MARGIN_V, scale=0.05),
            Row("follower_density", "follower_share", maximum=FOLLOWER_DENSITY_SHARE, scale=0.1),
            Row("vce_startup", "vce_startup_v", maximum=startup.maximum, scale=0.1))


# figures whose equation is the slow one, worked out last
EQUATIONS_ONLY = ("ip1db_dbm",)

# the conditions at which each simulated row is judged: every crossing of the operating range,
# the corners alone, or the corner of highest gain, where the compression sweep runs
SCOPE = {"if_bandwidth": "corners", "ip1db": "sweep"}

# The equations need the LO swing of every candidate they rank, and it moves by less than 10 %
# over these quad currents and 4 % over these LO_Q levels, so the iq bench runs only at these
# anchors for each quad size, and the swing in between is interpolated.
SWING_QUAD_MA = (0.5, 1.0, 1.75)
SWING_LO_Q_V = (2.6, 2.9)

# key of a corner's own gain correction among the offsets, apart from the correction of its family
OWN_GAIN = "own_gain_db"

# score of a candidate that could not be simulated, in units of row margin
FLOOR = 100.0

# a candidate that breaks the headroom rules ranks below every candidate that keeps them
REFUSED = 1000.0


def to_core(vector, base=None, space=SPACE):
    values = {}
    for free, value in zip(space, vector):
        value = min(max(float(value), free.low), free.high)
        values[free.name] = int(round(value)) if free.integer else round(value, 3)
    return replace(base or mixer.Core(), **values)


def from_core(core, space=SPACE):
    return np.array([float(getattr(core, free.name)) for free in space])


def turn_on_peak_v(card, top_v, feed_ohm, largest_ma, vdd):
    """Largest VCE (V) of a pair of devices that come on into a shared feed of feed_ohm from vdd,
    their bases at top_v: vdd - 2 I feed_ohm - top_v + VBE(I), for I from the start-up bench's
    floor of a conducting device to largest_ma."""
    floor_ma = settle.IC_FLOOR_A * 1e3
    vt = thermal_voltage_v(card.temp_c)
    knee_ma = card.nf * vt / (2 * feed_ohm) * 1e3
    currents = {floor_ma, largest_ma, min(max(knee_ma, floor_ma), largest_ma)}
    return max(vdd - 2 * current * 1e-3 * feed_ohm - top_v + hbt_bias(card, current, 1.4).vbe_v
               for current in currents)


@lru_cache(maxsize=8192)
def startup_vce_v(core, corner):
    """Start-up VCE peaks (V) of the upper quads and the followers, from the node budget."""
    lo_q = core.lo_q_bias_v + corner.vdd - stack.NOMINAL_VDD_V - STARTUP_LO_Q_SHORT_V
    load = stack.headroom(core, corner).node("IF load nodes")
    return {"upper quad": turn_on_peak_v(hbt(core.quad_nx, corner), lo_q, core.load_ohm, core.quad_ma, corner.vdd),
            "follower": turn_on_peak_v(hbt(core.follower_nx, corner), load, cells.follower_feed_ohm(core),
                                       core.follower_ma, corner.vdd) - STARTUP_FOLLOWER_OVER_V}


def headroom_figures(core, corner, tail_vdsat_v):
    """Figures of the headroom rows, from the node budget alone."""
    budget = stack.headroom(core, corner)
    lowest, highest = min(budget.vce.values()), max(budget.vce.values())

    # a saturated stack is refused on vce_min, and the start-up law holds in forward-active operation only
    startup = highest if lowest <= 0 else max(startup_vce_v(core, corner).values())
    return {
        "vce_min_v": lowest,
        "vce_max_v": highest,
        "tail_margin_v": budget.tail_vds_v - tail_vdsat_v,
        "follower_share": core.follower_ma / (core.follower_nx * core.density_ma),
        "vce_startup_v": startup,
    }


def rf_input(core, corner, rf_hz):
    return mixer.rf_input_ohm(core, corner, rf_hz, cells.block_f(), cells.BASE_FEED_OHM)


def predicted_figures(core, corner, lo_peak_v, tail_vdsat_v, compression=True, rf_hz=94e9):
    """Figures of the rows from the equations at a swing of lo_peak_v per side at the quad bases.
    Compression is the slow one, so it can be left out."""
    input_ohm = rf_input(core, corner, rf_hz)
    figures = mixer.predict(core, corner, lo_peak_v, input_ohm, compression=False)
    result = dict(headroom_figures(core, corner, tail_vdsat_v), gain_db=figures["transducer_gain_db"],
                  if_bandwidth_ghz=figures["if_pole_ghz"], core_ma=core.tail_ma,
                  switched_gain_db=figures["gain_at_loads_db"] - figures["switching_loss_db"])
    if compression:
        result["ip1db_dbm"] = compression_dbm(core, corner, result["switched_gain_db"], input_ohm)
    return result


# The polish and every corrected design come back to the same points, and compression is the
# slow equation, so each answer is kept.
@lru_cache(maxsize=4096)
def compression_dbm(core, corner, switched_gain_db, input_ohm):
    return mixer.compression_figures(core, corner, switched_gain_db, input_ohm)["ip1db_dbm"]


# unit of a margin, by the ending of its figure's name
UNITS = {"db": "dB", "dbm": "dB", "ghz": "GHz", "ma": "mA", "v": "V"}


def margin_text(worst, rows):
    """A worst margin in its row's own unit, as the search's lines and the summary of size print it."""
    row = next((row for row in rows if row.name == worst.row), None)
    if row is None or not math.isfinite(worst.margin):
        return f"{worst.margin:+.3f}"
    return f"{worst.margin * row.scale:+.3f} {UNITS.get(row.figure.rsplit('_', 1)[-1], '')}".rstrip()


@dataclass(frozen=True)
class Worst:
    margin: float
    row: str
    corner: str


def worst(figures_by_corner, rows, offsets=None):
    """Smallest margin over every row and corner, each figure moved by its offset where given."""
    found = None
    for corner, figures in figures_by_corner.items():
        for row in rows:
            if row.figure not in figures:
                raise InputError("figures", f"no {row.figure} at {corner}")
            shift = (offsets or {}).get(corner, {}).get(row.figure, 0.0)
            margin = row.margin(figures[row.figure] + shift)
            if found is None or margin < found.margin:
                found = Worst(margin, row.name, corner)
    if found is None:
        raise InputError("figures", "no corner to judge")
    return found


@dataclass
class Trial:
    core: mixer.Core
    worst: Worst
    simulated: bool
    simulations: int
    predicted: dict = None
    figures: dict = None

    @property
    def meets(self):
        return self.simulated and self.worst.margin >= 0


class BudgetSpent(Exception):
    pass


@dataclass
class Evaluator:
    """Scores candidates by simulation of the core as drawn, refusing by the predicted headroom
    first, within a count of runs.

    The LO swing at each corner comes from the iq bench with the polyphase loaded by the
    candidate's own quads. A simulated candidate runs the op and cg benches at every crossing of
    the operating range, the ifbw bench at each corner, and the p1db bench at the corner of
    highest gain. Only a candidate whose own circuit ngspice cannot
    solve is refused for its simulation; any other failure (no ngspice, a missing bench or model,
    an unreadable result) stops the search.
    """

    corners: list
    workdir: Path
    budget: int
    lo: dict = None
    tail_vdsat_v: float = 0.2
    polyphase: str = None
    rows: tuple = None
    progress: bool = False
    wiring_f: float = cells.WIRING_ALLOWANCE_F
    simulations: int = 0
    trials: list = field(default_factory=list)
    cache: dict = field(default_factory=dict)
    swings: dict = field(default_factory=dict)

    def __post_init__(self):
        self.corners = [kit.corner(corner) for corner in self.corners]
        self.range = kit.operating_range(self.corners) + list(kit.CROSSINGS)
        self.rows = self.rows or spec_rows()
        self.lo = dict(self.lo or {"lo_dbm": 0.0, "lo_hz": 46e9, "source_ohm": 100.0})
        self.rf_hz = benches.rf_conditions(self.lo["lo_hz"])["rf_hz"]
        if self.polyphase is None:
            self.polyphase = Path("cells/lo_polyphase.spice").read_text()

    @property
    def runs_per_trial(self):
        return 2 * len(self.range) + len(self.corners) + 1

    @property
    def runs_to_judge(self):
        """Runs that judging a first core takes: the LO swing at each anchor and corner, and the core itself."""
        return len(self.corners) * len(SWING_QUAD_MA) * len(SWING_LO_Q_V) + self.runs_per_trial

    def spend(self, runs):
        if self.simulations + runs > self.budget:
            raise BudgetSpent()
        self.simulations += runs

    def anchor_swing_v(self, load):
        """LO swing per side (V) at the quad bases at each corner, the polyphase loaded by quads
        of the given size, current and bias levels."""
        key = tuple(sorted(load.items()))
        if key not in self.swings:
            self.spend(len(self.corners))
            folder = Path(self.workdir) / f"swing{len(self.swings):02d}"
            found = benches.simulate_iq(self.polyphase, self.corners, folder, conditions=dict(self.lo, **load))
            self.swings[key] = {name: result.swing_mv / 1e3 for name, result in found.items()}
        return self.swings[key]

    def swing_v(self, core):
        """LO swing per side (V) at the quad bases at each corner for the core's quads,
        interpolated in their current and LO_Q level between anchors of the iq bench."""
        load = benches.quad_load(core)
        swings = {}
        for corner in self.corners:
            levels = []
            for level in SWING_LO_Q_V:
                anchors = [self.anchor_swing_v(dict(load, quad_ma=current, lo_q=level))[corner.name]
                           for current in SWING_QUAD_MA]
                levels.append(np.interp(core.quad_ma, SWING_QUAD_MA, anchors))
            swings[corner.name] = float(np.interp(core.lo_q_bias_v, SWING_LO_Q_V, levels))
        return swings

    def predicted(self, core, compression=True):
        swing = self.swing_v(core)
        return {corner.name: predicted_figures(core, corner, swing[corner.name], self.tail_vdsat_v, compression,
                                               self.rf_hz) for corner in self.corners}

    def compression(self, core, corner, switched_gain_db, offsets=None):
        """Input compression (dBm) from the equations. The followers' share is referred to the
        input through the gain, so where a simulation has corrected the gain, the corrected gain
        is used."""
        shift = 0.0 if offsets is None else offsets[corner.name][OWN_GAIN]
        return compression_dbm(core, corner, switched_gain_db + shift, rf_input(core, corner, self.rf_hz))

    def family(self, condition):
        """The corner whose equations stand for a condition: the one of the same HBT section."""
        found = [corner for corner in self.corners if corner.hbt == condition.hbt]
        if len(found) != 1:
            raise InputError("search", f"{condition.name}: no single corner with HBT section {condition.hbt}")
        return found[0]

    def corrections(self, trial):
        """Simulated less predicted, for every figure of a simulated trial and condition where both
        exist. The equations give the gain at the three corners only, so each corner's gain is
        corrected to the least gain simulated in its family (every condition of its HBT section),
        while compression is predicted again at the corner's own simulated gain."""
        offsets = {}
        for name, predicted in trial.predicted.items():
            simulated = trial.figures[name]
            offsets[name] = {figure: simulated[figure] - predicted[figure] for figure in
                             (row.figure for row in self.rows) if figure in simulated and figure in predicted}
        for corner in self.corners:
            found = offsets[corner.name]
            found[OWN_GAIN] = found["gain_db"]
            found["gain_db"] = min(trial.figures[condition.name]["gain_db"] for condition in self.range
                                   if self.family(condition) == corner) - trial.predicted[corner.name]["gain_db"]
            if "ip1db_dbm" in found:
                found["ip1db_dbm"] = trial.figures[corner.name]["ip1db_dbm"] - self.compression(
                    trial.core, corner, trial.predicted[corner.name]["switched_gain_db"], offsets)
        return offsets

    def headroom(self, core):
        """Headroom figures and the tail current at every crossing of the operating range."""
        return {corner.name: dict(headroom_figures(core, corner, self.tail_vdsat_v), core_ma=core.tail_ma)
                for corner in self.range}

    def scope(self, row, figures):
        """Names of the conditions at which a row is judged."""
        where = SCOPE.get(row.name, "range")
        if where == "corners":
            return [corner.name for corner in self.corners]
        if where == "sweep":
            names = [name for name, values in figures.items() if row.figure in values]
            if len(names) != 1:
                raise InputError("search", f"{row.figure} must come from exactly one corner, not {names}")
            return names
        return [corner.name for corner in self.range]

    def judge(self, figures, offsets=None):
        """Smallest margin over every row, each where it is judged."""
        found = [worst({name: figures[name] for name in self.scope(row, figures)}, [row], offsets)
                 for row in self.rows if row.name not in RULES]
        return min(found, key=lambda item: item.margin)

    def evaluate(self, core):
        if core in self.cache:
            return self.cache[core]
        budget = self.headroom(core)
        found = worst(budget, [row for row in self.rows if row.name in HEADROOM])
        if found.margin < 0:
            return self.record(Trial(core, found, False, self.simulations, budget))
        predicted = budget
        for name, figures in self.predicted(core).items():
            predicted[name].update(figures)
        self.spend(self.runs_per_trial)
        folder = Path(self.workdir) / f"trial{len(self.trials):04d}"
        try:
            simulated = simulate_candidate(core, self, folder)
        except NonConvergence as error:
            trial = Trial(core, Worst(-math.inf, "simulation", str(error)), False, self.simulations, predicted)
        else:
            trial = Trial(core, self.judge(simulated), True, self.simulations, predicted, simulated)
        return self.record(trial)

    def record(self, trial):
        self.trials.append(trial)
        self.cache[trial.core] = trial
        if self.progress:
            state = "meets" if trial.meets else "simulated" if trial.simulated else "refused"
            where = trial.worst.corner.splitlines()[0][:80]
            sizes = " ".join(f"{free.name}={getattr(trial.core, free.name)}" for free in SPACE)
            print(f"trial {len(self.trials):3d}  runs {self.simulations:4d}  {state:9s}  worst "
                  f"{margin_text(trial.worst, self.rows)} ({trial.worst.row} at {where})  {sizes}",
                  file=sys.stderr, flush=True)
        return trial

    def first_meeting(self):
        return next((trial for trial in self.trials if trial.meets), None)


def simulate_candidate(core, evaluator, folder):
    """Figures of a candidate by condition: op and cg at every crossing of the operating range, the
    IF bandwidth at each corner, and the p1db bench at the corner of highest gain. The
    equations predict the IF bandwidth as the pole of a load node, which the ifbw bench's offset
    corrects; where no tone falls 3 dB, the highest tone is taken, a lower bound."""
    files = benches.mixer_files(core, evaluator.polyphase, Path(folder) / "cells", evaluator.wiring_f)
    conditions = dict(evaluator.lo, **benches.rf_conditions(evaluator.lo["lo_hz"]))
    figures = benches.op_figures(files, evaluator.range, Path(folder) / "op")
    gains = benches.cg_gains(files, evaluator.range, Path(folder) / "cg", conditions)
    for name, gain in gains.items():
        figures[name]["gain_db"] = gain
    for name, found in benches.ifbw(files, evaluator.corners, Path(folder) / "ifbw", evaluator.lo).items():
        figures[name]["if_bandwidth_ghz"] = found.f3db_ghz

    highest = max(evaluator.corners, key=lambda corner: gains[corner.name])
    figures[highest.name]["ip1db_dbm"] = benches.ip1db(files, highest, Path(folder) / "p1db", conditions).dbm
    return figures


def integer_choices(space=SPACE):
    choices = [[]]
    for free in space:
        if free.integer:
            choices = [choice + [value] for choice in choices for value in range(int(free.low), int(free.high) + 1)]
    return choices


class Designer:
    """Sizes from the equations alone, one choice of device counts at a time.

    Each choice is tried at a few seeded continuous points and the best is polished by
    Nelder-Mead, so the work is a count of equation evaluations. Compression, the slow
    equation, is only worked out for a candidate whose other rows beat the best so far,
    because it can only lower the score. A candidate that breaks the headroom rules ranks
    below every one that keeps them.
    """

    def __init__(self, evaluator, start, samples=8, polish=30, seed=0, space=SPACE):
        self.evaluator = evaluator
        self.start = start
        self.rows = evaluator.rows
        self.headroom_rows = [row for row in self.rows if row.name in HEADROOM]
        self.fast_rows = [row for row in self.rows if row.figure not in EQUATIONS_ONLY]
        self.samples = samples
        self.polish = polish
        self.seed = seed
        self.space = space
        self.continuous = [index for index, free in enumerate(space) if not free.integer]
        self.integer = [index for index, free in enumerate(space) if free.integer]

    def score(self, core, offsets=None, excluded=(), floor=-math.inf):
        if core in excluded:
            return -math.inf
        # the evaluator refuses by the rules as the equations give them, so the designer does too,
        # and the corrected headroom counts in the score below
        refused = worst(self.evaluator.headroom(core), self.headroom_rows)
        if refused.margin < 0:
            return refused.margin - REFUSED
        figures = self.evaluator.predicted(core, compression=False)
        found = worst(figures, self.fast_rows, offsets)
        if found.margin < 0 or found.margin <= floor:
            return found.margin
        for corner in self.evaluator.corners:
            values = figures[corner.name]
            values["ip1db_dbm"] = self.evaluator.compression(core, corner, values["switched_gain_db"], offsets)
        return worst(figures, self.rows, offsets).margin

    def core(self, choice, values):
        vector = from_core(self.start, self.space)
        vector[self.integer] = choice
        vector[self.continuous] = values
        return to_core(vector, self.start, self.space)

    def design(self, choice, offsets=None, excluded=(), polish=True):
        """Best predicted (score, core) for one choice of device counts."""
        generator = np.random.default_rng([self.seed, *choice])
        low = np.array([self.space[index].low for index in self.continuous])
        high = np.array([self.space[index].high for index in self.continuous])
        origin = from_core(self.start, self.space)[self.continuous]
        points = [origin] + [low + generator.random(len(self.continuous)) * (high - low)
                             for _ in range(self.samples)]
        best_score, best_point = -math.inf, origin
        for point in points:
            value = self.score(self.core(choice, point), offsets, excluded, best_score)
            if value > best_score:
                best_score, best_point = value, point
        if not polish:
            return best_score, self.core(choice, best_point)
        result = optimize.minimize(lambda values: -self.score(self.core(choice, values), offsets, excluded),
                                   best_point, method="Nelder-Mead",
                                   options={"maxfev": self.polish, "xatol": 1e-3})
        polished = self.core(choice, result.x)
        value = self.score(polished, offsets, excluded)
        if value >= best_score:
            return value, polished
        return best_score, self.core(choice, best_point)

    def best(self):
        """Best predicted core over every choice of device counts."""
        score, core = max((self.design(choice) for choice in integer_choices(self.space)),
                          key=lambda item: item[0])
        if score == -math.inf:
            raise InputError("search", "the equations solved no candidate")
        return core


TRIES_PER_CHOICE = 3


def warm_search(evaluator, start, rounds=200, seed=0, space=SPACE):
    """Search from the equations, stopping at the first candidate that meets every row.

    The equations size each choice of device counts, and the choices are simulated in the
    order of their predicted margin. After each simulation every choice is ranked again with
    the equations corrected by what it showed, and a choice that was simulated itself keeps the
    corrections of its own last simulation. A choice that has been tried TRIES_PER_CHOICE times
    is set aside, since its corrected designs by then only move between its rows at the edge
    of what it can reach.
    """
    designer = Designer(evaluator, start, seed=seed, space=space)
    polished = set()
    excluded = set()
    own = {}
    tries = Counter()
    latest = None
    try:
        # choices are ranked from their sample points, and only the one picked is polished
        ranked = {tuple(choice): designer.design(choice, polish=False) for choice in integer_choices(space)}
        for _ in range(rounds):
            choice = max(ranked, key=lambda key: ranked[key][0])
            if ranked[choice][0] == -math.inf:
                break
            if choice not in polished:
                ranked[choice] = designer.design(list(choice), own.get(choice, latest), frozenset(excluded))
                polished.add(choice)
                continue
            core = ranked[choice][1]
            trial = evaluator.evaluate(core)
            if trial.meets:
                break
            excluded.add(core)
            tries[choice] += 1
            if tries[choice] >= TRIES_PER_CHOICE:
                ranked[choice] = (-math.inf, core)
            if trial.simulated:
                own[choice] = latest = evaluator.corrections(trial)
                polished = set(own)
                for key in ranked:
                    if key not in own:
                        ranked[key] = designer.design(list(key), latest, frozenset(excluded), polish=False)
            if tries[choice] < TRIES_PER_CHOICE:
                ranked[choice] = designer.design(list(choice), own.get(choice, latest), frozenset(excluded))
    except BudgetSpent:
        pass
    return evaluator.first_meeting()


def random_search(evaluator, seed, start=None, trials=2000, space=SPACE):
    """Seeded optuna TPE search from random sizes, stopping at the first candidate that meets every row."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    start = start or mixer.Core()
    study = optuna.create_study(direction="maximize", sampler=optuna.samplers.TPESampler(seed=seed))

    def objective(trial):
        vector = [trial.suggest_int(free.name, int(free.low), int(free.high)) if free.integer
                  else trial.suggest_float(free.name, free.low, free.high) for free in space]
        result = evaluator.evaluate(to_core(vector, start, space))
        if result.meets:
            trial.study.stop()
        return max(result.worst.margin, -FLOOR)

    try:
        study.optimize(objective, n_trials=trials, catch=())
    except BudgetSpent:
        pass
    return evaluator.first_meeting()
