The power-down sequencer
========================

The sequencer raises shm94's three enables in order when the pixel's power request rises, and drops them in the reverse order when it falls. It is a small digital block on VDD12, clocked by the 50 MHz array clock, synthesised and laid out with ORFS on the kit's standard cells and signed off as a block of its own. In the pixel tile it sits beside shm94, and its outputs go into shm94's level shifters.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk
     - in
     - array clock, 50 MHz
   * - rst_n
     - in
     - array reset, asynchronous, active low
   * - por_n
     - in
     - supply-good from shm94, asynchronous, active low
   * - req
     - in
     - pixel power request, asynchronous to clk
   * - en_ref
     - out
     - enables the reference and LO_Q
   * - en_base
     - out
     - enables the base biases and the followers
   * - en_tail
     - out
     - enables the tail

Every output comes straight from a flip-flop, so the enables never glitch.

Operation
---------

req passes two synchroniser flip-flops. The synchronised request then moves a six-bit thermometer code one step on every clock edge, up while it is high and down while it is low. en_ref is the code's first bit, en_base its second and en_tail its last, so the four steps in between are the wait of N = 4 edges before the tail.

.. list-table::
   :header-rows: 1

   * - Step
     - Code
     - en_ref
     - en_base
     - en_tail
   * - 0 (off)
     - 000000
     - 0
     - 0
     - 0
   * - 1
     - 000001
     - 1
     - 0
     - 0
   * - 2
     - 000011
     - 1
     - 1
     - 0
   * - 3 to 5 (wait)
     - 000111 to 011111
     - 1
     - 1
     - 0
   * - 6 (on)
     - 111111
     - 1
     - 1
     - 1

The code can only move by one step per edge, so a request that falls during power-up, or rises again during power-down, turns the sequence round and walks back through every step in between. Because of the synchroniser, the code still climbs two steps after the request falls. For example, a request that falls just after en_base has risen (step 2) takes the code to step 4 before it comes down again, so en_base falls on the fifth edge after the request and en_ref on the sixth.

Edge count
~~~~~~~~~~

With the request placed just after a clock edge (edge 0), the enables rise at these edges:

.. list-table::
   :header-rows: 1

   * - Edge
     - What happens
   * - 1
     - first synchroniser stage takes req
   * - 2
     - second synchroniser stage, the request is seen
   * - 3
     - en_ref rises (step 1)
   * - 4
     - en_base rises (step 2)
   * - 8
     - en_tail rises (step 6)

That is N + 4 = 8 edges, or 160 ns at 50 MHz, as the design review's R3 counts it. The testbench places the request 1 ns after an edge and sees en_tail rise 159.0 ns later. Power-down is the mirror image: en_tail falls on the third edge after the request falls, en_base four edges later on the seventh, and en_ref on the eighth.

Resets
~~~~~~

rst_n and por_n are combined in one AND gate. Its output clears the two flip-flops of a reset synchroniser at once, and their output clears the request synchroniser and the code, so all three enables fall within a few gate delays of either reset, whether the clock runs or not. No state can therefore survive a power cycle, whatever the flip-flops powered up in. The reset synchroniser lets go on the second edge after both resets are high. With req already high at the release, en_ref rises on the fifth edge after it.

Clock gating
~~~~~~~~~~~~

The code's six flip-flops are clocked through the kit's sg13g2_lgcp_1, which is instantiated by name in the RTL. Its enable is the synchronised request OR the code's first bit, so the gate closes once the code is back at step 0 with no request and opens on the edge after the request is seen, with no edge lost. In power-down only the four synchroniser flip-flops, the gate's latch and three clock buffers see the clock.

The clock tree is built without insertion delay (CTS's ``-no_insertion_delay``). Balanced against the gate's branch, it had gained five delay buffers on the free clock that ran through power-down, and the idle power fell from 24.2 uW to 18.5 uW without them (both from ``signoff run signoff/sequencer.toml --record`` on this change's files in a scratch clone, before and after the change of the clock tree).

Implementation
--------------

``make sequencer`` runs the ORFS flow from the RTL into build/sequencer/flow, with the slow and fast corners in one session and a fixed seed (OR_SEED = 17). The die is 100 by 100 um, because the platform's power ring on TopMetal1 and TopMetal2 takes a 20 um margin around the core, and the rows are filled with plain fill cells since decap cells break rule M1.b. Port budgets are set again once the clock tree is built, as the sign-off's timing check asks.

The SDC gives the clock its 20 ns period, 0.2 ns of setup and 0.05 ns of hold uncertainty, 5 % derates, sg13g2_buf_4 as the driver of every input and 10 fF on every output. Outputs are budgeted 4 ns against the registers' mean clock arrival. req, rst_n and por_n have no phase to clk, so each is bounded by a 10 ns set_max_delay to the first stage of its synchroniser, with the hold check cut. These are the only two exceptions.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells after synthesis, buffers and ties aside
     - 19 (60 planned): 10 flip-flops, the clock gate, 8 gates
   * - placed cells
     - 37, with clock, hold and port buffers
   * - cell area
     - 807.4 um2
   * - core
     - 59.5 by 56.7 um, 3375 um2, 23.9 % used
   * - die
     - 100 by 100 um
   * - wire length
     - 840 um on Metal2 and Metal3

Timing
~~~~~~

Worst slack at each of the kit's Liberty corners, from ``signoff run signoff/sequencer.toml --record`` on this change's files in a scratch clone, before they were committed. The worst setup path at every corner is the recovery of the reset synchroniser from por_n, bounded by the 10 ns maximum delay, and the worst hold path is en_tail's output hold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
     - Mean clock arrival (ns)
   * - slow_1p08V_125C
     - 9.492
     - 0.347
     - 0.498
   * - typ_1p20V_25C
     - 9.691
     - 0.196
     - 0.309
   * - fast_1p32V_m40C
     - 9.793
     - 0.114
     - 0.206

Clock skew is 0.40 ns and the port registers lie within 0.16 ns of the mean arrival at the slow corner, against the 0.4 ns allowed. Clock slew at typical is 40 ps.

Verification
------------

The testbench is written in SystemVerilog and checks itself. A reference model in the bench counts steps from the release of reset and the request as sampled at each edge, and the enables must equal its figure at every falling clock edge, take one step of the order at a time and never leave the order en_ref, en_base, en_tail. signoff runs it under Verilator, and ``make sequencer-icarus`` runs the same bench under Icarus with the kit's Verilog model of the clock gate.

.. list-table::
   :header-rows: 1

   * - Run
     - What it checks
   * - +test=order
     - the edge count of power-up from a request placed just after an edge (3, 4 and 8 edges) and the reverse order of power-down (3, 7 and 8 edges)
   * - +test=toggle
     - a request that falls at every step of power-up and one that rises at every step of power-down, a request held for one edge and one that falls between two edges
   * - +test=reset
     - rst_n and por_n each asserted at every step, up and down, with the clock high and low: all enables low 0.5 ns later with no edge, low while held, en_ref on the fifth edge after release; both resets overlapping
   * - +test=clock
     - the clock stopped at every step of power-up, high and low, for ten periods with req toggled: no enable moves, and either reset still clears them all
   * - +test=random +seed=1
     - 4000 cycles of random requests and resets against the model
   * - +test=idle
     - 2000 cycles off with no request, the power workload

A watchdog ends a run that hangs after 50,000 periods. The six runs simulate about 150 us together and take well under a second once built.

Sign-off
--------

``signoff run signoff/sequencer.toml --record`` on this change's files in a scratch clone, held to two cores, gave SIGNOFF PASS with 27 checks passed. The plain run after the flow was run again there passed all 28 with the record check, every figure equal to the recorded one. So did ``make sequencer`` and ``make sequencer-signoff`` at commit 298bfb6 on two cores (SIGNOFF PASS, 28 passed), so every figure below is also that run's. A sign-off takes about 1.5 to 1.8 minutes on two cores.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - bench
     - six runs pass
   * - gatesim
     - every run passes on the synthesised and on the final netlist, from three random starts and from all ones
   * - coverage
     - 100 % of lines (14) and branches (7)
   * - mutants
     - 30 of 30 caught and 20 of 20 in control logic; the three proved equivalent each hold the clock gate open, and the lost resets of all three registers are caught
   * - equiv, rtl
     - all 10 registers' next states, clocks and resets proved against the synthesised netlist and the RTL
   * - crossings
     - req through its two-stage synchroniser, rst_n and por_n into the reset synchroniser only
   * - timing
     - met at the three corners, see above
   * - power
     - 18.5 uW at typical with the clock running and no request (15.4 uA from VDD12), of which 6.9 uW is the clock tree
   * - ir
     - 0.063 mV of static drop
   * - drc, lvs
     - no marker from the kit's deck, 752 instances, 43 nets and 9 ports compared with no fault

In power-down each synchroniser flip-flop costs 2.6 to 3.2 uW and each of the three free clock buffers 1.7 to 2.0 uW, while the six gated flip-flops cost only their leakage. The figure is from the power check's idle workload with zero-delay activity. The current of the final netlist in the kit's SPICE models, with the clock running, comes with the power-down bench.
