from .inputs import nonnegative, positive, whole

# time constants for a two-pole leg to settle to 1 %
SETTLE_TIME_CONSTANTS = 6.6

# clock edges before the tail enable besides the wait: two of synchronisation, one into the first
# state and one from the reference to the base biases
EDGES = 4

# the sequencer's wait and clock of the plan
WAIT_CYCLES = 4
CLOCK_MHZ = 50.0


def sequencer_ns(wait_cycles, clock_mhz):
    """(N + 4) T_clk (ns): every clock edge from a request just after an edge to the tail enable."""
    return (whole("wait cycles N", wait_cycles) + EDGES) * 1e3 / positive("clock (MHz)", clock_mhz)


def reference_to_tail_ns(wait_cycles=WAIT_CYCLES, clock_mhz=CLOCK_MHZ):
    """(N + 1) T_clk (ns): from the reference enable, on the third edge, to the tail enable."""
    return (whole("wait cycles N", wait_cycles) + EDGES - 3) * 1e3 / positive("clock (MHz)", clock_mhz)


def startup_ns(wait_cycles, clock_mhz, t_ref_ns, tau_leg_ns):
    """Start-up time (ns): (N + 4) T_clk + t_ref + 6.6 tau_leg."""
    return (sequencer_ns(wait_cycles, clock_mhz) + nonnegative("t_ref (ns)", t_ref_ns)
            + SETTLE_TIME_CONSTANTS * nonnegative("tau_leg (ns)", tau_leg_ns))


def largest_tau_leg_ns(budget_ns, wait_cycles, clock_mhz, t_ref_ns):
    """Largest leg time constant (ns) that still settles within the start-up budget."""
    left = (positive("budget (ns)", budget_ns) - sequencer_ns(wait_cycles, clock_mhz)
            - nonnegative("t_ref (ns)", t_ref_ns))
    if left <= 0:
        raise ValueError(f"the sequencer and the reference spend the whole {budget_ns:g} ns budget")
    return left / SETTLE_TIME_CONSTANTS
