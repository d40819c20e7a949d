Design review table
===================

The first review of the plan found fifteen faults, each shown with a failing case by hand calculation or a short ngspice run on the kit's models. The table keeps one row per finding with the fix the plan now carries and what in this project covers it. A row whose part is not built yet names the release that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - An Nx = 1 follower at 2 mA loses 5.4 to 6.8 dB into 50 ohm and compresses near -8 dBm, so conversion_gain fails at slow_hot and ip1db at fast_cold.
     - high
     - Nx = 4 followers at 3 mA or more per side, follower loss and compression in the equations, core current without the followers.
     - The follower loss and compression equations are in marginsizer/mixer.py, held against the RF pair and follower chain by the gain rows of tests/test_checks.py and by hand in tests/test_mixer.py. shm_core has Nx = 4 followers sized for 5.2 mA. On the schematic the cg bench holds conversion_gain and the p1db bench ip1db at every corner and at the supply and temperature ends (doc/mixer.rst, Corner table).
   * - O2
     - The follower's VCE peaks at 1.45 V at 0.175 V of IF swing while the op bench reports 0.97 V.
     - high
     - Row vce_peak over the compression sweep, follower collectors fed from a low-impedance node.
     - The follower collectors share a node fed from VCC through RFC and bypassed by 3.3 pF (doc/mixer.rst, Devices). On the schematic the op bench holds vce_max and the p1db sweep up to -12 dBm holds vce_peak at every condition (doc/mixer.rst, Corner table). tests/test_decks.py holds the VCE list of every deck to the npn13G2 instances of the cells, and tests/crosscheck/test_peaks.py takes the peak of the last sign-off run again from the node voltages that the run wrote, each HBT's terminals found from the netlists.
   * - O3
     - At 94 GHz the RF input is about 69 - j213 ohm per side, so gain referred to pin voltage reads 5.3 dB low and to delivered power 6.3 dB high.
     - high
     - Transducer gain, cross-checked against RF-pair .ac current times 2/pi times R_L times the follower gain, within 1.5 dB.
     - benches/cg.sp and its post-script give transducer gain from the available power of the 100 ohm source (tests/test_coherent.py by hand). tests/crosscheck/test_mixer_benches.py holds the sign-off's figure against the RF pair's .ac current times 2/pi times R_L times the follower gain, less the simulated loss of the quads in converting a 94 GHz tone to the 2 GHz IF, each quad at the swing of its own side: 8.16 against 7.82 dB at typical on the sign-off of commit 45d78ed, within 1.5 dB (doc/mixer.rst, Cross-checks). The equations give transducer gain through the RF pair's input impedance from the kit's model.
   * - O4
     - Adding the quad load to C left C near 3 to 17 fF and Q 6 to 22 dB below I, and the doubled capacitor could pass.
     - medium
     - omega R C = 1 with the drawn series C alone, the fault doubles the series capacitor into Q, each fault's shift is predicted.
     - tests/test_sizing.py (balance and predicted fault shift), tests/test_rc_proof.py and the [[fault]] polyphase_cap_doubled in signoff/polyphase.toml. The I-side shunt case is the [[fault]] polyphase_shunt_doubled there too; it moves the extracted phase by 3 to 4 degrees and is not caught, so it stands on signoff/pending.
   * - O5
     - The tail drain falls to 0.23 V at -40 C against the 0.3 V it needs while every VCE stays at 0.7 to 0.9 V.
     - medium
     - The tool refuses a tail with less than 0.1 V above VDSAT, RF base bias from a VBE replica.
     - marginsizer/mixer.py refuses a candidate on the headroom rules (tests/test_mixer.py: test_tail_margin_limit, test_replica_keeps_the_tail_in_saturation_at_cold), and the stack rows of tests/test_checks.py hold the node table to an .op of the stack with an sg13_hv_nmos mirror within 10 mV. The search refuses such candidates before simulating them (tests/test_search.py).
   * - L1
     - A shorter tail raises current and gain together, a narrower one lowers both, so one shrink cannot fail both rows.
     - high
     - Two patches, a shorter channel for core_current and a channel narrowed to a quarter for conversion_gain.
     - The faults tail_shorter_channel (core_current at 8.3 to 16.0 mA) and tail_narrowed (conversion_gain at -2.7 dB) in signoff/mixer.toml, both caught on the schematic.
   * - L2
     - With the start-up path removed the reference sat at -6 mV at 2 us, and "within 1 % of final" held from t = 0. A d_cosim model that fails to load does the same.
     - high
     - Final value from the operating point with EN high, the bench fails when EN never rises, LO and RF at DC.
     - benches/startup.sp takes the final tail current from the operating point with every enable high at the same corner, and the post-script (marginsizer/settle.py) fails when an enable never rises or the final value carries no current (tests/test_settle.py). A tail that never settles prints the window, which is longer than the 200 ns row, and a record no longer than the row that never settles gives no figure. LO and RF are at DC. The [[fault]] startup_path_removed removes the kick device of the reference's start-up path, and the tail then stays near 1 pA for the whole window while the operating point still finds the full tail current, so spec:startup fails (doc/bias.rst). The d_cosim case comes with the sequencer (second part of release 3).
   * - L3
     - Merged into O4 (4.2 degrees for the I-side shunt capacitor, 5.9 for the Q-side series capacitor).
     - medium
     - As O4.
     - As O4.
   * - L4
     - A beta multiplier's current rose 53 % at ss with low rppd at 85 C, unseen at slow_hot, so a 5 mA tail could reach 7.7 mA.
     - medium
     - core_current, vce_max and pd_current held at -40 C and 85 C and both supply limits at every corner.
     - bias_dist's reference is I = VGS / R with the threshold device near its zero-temperature-coefficient point, so the tail follows 1 / R and hardly moves with temperature: 3.65 to 4.31 mA over every corner at -40 C and 85 C and both supply limits on the schematic of the committed core, against 7 mA. At the crossing of ss with low rppd at 85 C and 3.465 V the core signed at commit c2d5f1e took 5.69 mA and its conversion gain fell to 1.30 dB, below the 2 dB row (doc/mixer.rst, Crossings). The committed core's rppd degeneration makes the gain follow R_L / R_E, and tests/test_crossings.py holds the three crossings that broke the row (fast passives with slow devices at 85 C and 3.465 V or 3.135 V, and fast rppd alone) as a gate.
   * - L5
     - Enabling all legs at once gave the upper quad a VCE of about 2.2 V with a high-impedance base, once every frame.
     - high
     - Sequencer enables base biases before the tail, row vce_startup.
     - bias_dist brings up the reference and LO_Q, then VRFB, LO_I, the followers and an idle current, and only then the tail (doc/bias.rst gives the order and why). Rows vce_startup and vce_startup_range count every HBT above 10 uA: 1.3984 V at worst, in the followers at slow_hot, -40 C and 3.465 V (clean-clone CI run at commit 45d78ed), which leaves 1.6 mV of room (doc/mixer.rst, Start-up peak). tests/crosscheck/test_peaks.py takes the same peak from the node voltages of that run. The sequencer that drives the enables comes in the second part of release 3.
   * - B1
     - A stand-in extracted mixer took 6 s per simulated ns, so a start-up run with the LO on would take 39 minutes.
     - high
     - Windows, steps and run counts fixed per bench, start-up without RF and LO, noise at typical only, minutes from the first timed extracted run.
     - Every mixer bench has its window, step, run count and minutes in signoff/mixer.toml, set from a sign-off held to two cores. The noise bench runs at typical only, with two 10 ns records at a 0.5 ps step, and the p1db bench at four levels. ``.ci/run`` on a clean clone held to two cores took 30 min 25 s at commit 192986e, against 52 min 18 s at commit eccf6df, and doc/timing.rst budgets the extracted shm94 at about 50 minutes on paper. The start-up bench runs 400 ns at a 20 ps step with LO and RF at DC. The cg, ifbw, p1db and noise decks write their stop time into every record, and the post-scripts refuse a record that does not span exactly that window in whole IF periods (tests/test_coherent.py, tests/test_noise.py).
   * - B2
     - The planned sizes gave -2.0 dB of conversion gain at typical before extraction.
     - high
     - Internal emitter resistance, polyphase loss and follower loss in the equations, Nx = 4 followers, trade of R, C and quad size for LO swing.
     - The search sizes the core at the swing that the polyphase gives when loaded by each candidate's quads, and judges it on the cg bench. The committed core's gain on the schematic is in doc/mixer.rst, Corner table, and with the search's wiring allowance of 8.8 fF per node in doc/predicted.md.
   * - B3
     - An unbypassed follower collector resistor left about 1 dB of compression window.
     - high
     - Follower collectors fed from a low-impedance node, or the resistor bypassed by at least 3 pF.
     - RFC and CFC in shm_core: a feed from VCC bypassed by 3.3 pF of cap_cmim, shared by both followers (doc/mixer.rst, Devices).
   * - B4
     - A 12 GHz tone lay only 0.4 to 2.6 dB below the 2 GHz one, so ifbw printed no figure.
     - medium
     - Tones to 24 GHz, capacitance from the model parameters, lower bound printed when no tone crosses.
     - benches/ifbw.sp puts twelve RF tones into one coherent transient, and its post-script prints the highest tone as a lower bound, with f3db_bound = 1, when none falls 3 dB (tests/test_bandwidth.py). The core's bandwidth (doc/mixer.rst, Corner table) is set by the RF side and the IF path together rather than by the load pole (doc/mixer.rst, Sizing). On the core before the committed one, the bench's figure agreed within 3 % with the product of two .ac runs with the LO held static (tests/crosscheck/test_mixer_benches.py, sign-off of commit 192986e).
   * - B5
     - A 50 MHz clock with a 4-cycle wait spends 100 to 120 ns, and a leg sized against the whole 200 ns settles in about 320 ns.
     - medium
     - Budget of (N + 2) T_clk + t_ref + 6.6 tau_leg, request just after an active clock edge, two-pole hand check (N + 4 since the revised review, R3).
     - The budget and its inverse are in marginsizer/startup.py (test_startup_hand_calculation, test_largest_leg_at_50_mhz_and_four_cycles, test_two_pole_leg_settles_to_one_percent), now counting N + 4 edges (R3). The start-up bench places the request just after an active clock edge and the enables at the sequencer's edges, and the tail leg's settling is held against a two-stage hand estimate within 20 % (doc/bias.rst). The sequencer comes in the second part of release 3.

Second review
-------------

A second review read the plan and the specification without simulating. Each case was run or reasoned through here, and its status is given below. The rules for parts that are not built yet are listed with the release that builds them, and those parts stay on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 40

   * - Case
     - What was found here
     - Status
     - Rule for the part that covers it
   * - 1
     - Held for the plan. The kit's standard cells run at 1.2 V, and a 1.2 V high level leaves an sg13_hv_pmos switch with its source at 3.3 V with 2.1 V of gate drive when it should be off. An ideal d_cosim bridge swinging to 3.3 V hides this.
     - not built yet (second part of release 3); bias_dist's enables are 3.3 V inputs that each drive an own inverter
     - The sequencer is a laid-out cell of shm94 and of its sign-off, with a 1.2 V supply port and level shifters to 3.3 V that have a defined off state. The startup and pd benches drive the bias block through those shifters.
   * - 2
     - Held. The iq bench now loads the polyphase with the core's own Nx = 2 quads, whose swing per side is in doc/predicted.md on the schematic and in rows lo_swing and lo_swing_range on the extracted layout (doc/mixer.rst, Corner table). The search takes each candidate's swing from that bench and judges the gain on the cg bench through the polyphase.
     - fixed: lo_swing is a measured row of signoff/mixer.toml with no limit
     - As revised review R5: conversion_gain judges whether the swing suffices.
   * - 3
     - Held for the plan. The I bases take their DC through the series resistors from LOP and LON, so a DC path on the shared LO line reaches every pixel's lower quad.
     - not built yet (release 4)
     - shm94 puts series cap_cmim DC blocks on LOP and LON ahead of lo_polyphase, feeds the lower quad bias through a resistor at the polyphase input, states the DC condition of every RF and LO port, and has one bench with a DC-grounded LO source.
   * - 4
     - Held for the plan. Gain, compression, start-up and dynamic VCE rows run only at 3.3 V. For the polyphase the iq bench now also runs at both supply limits and at -40 C and 85 C (row phase_error_range).
     - fixed for the polyphase and the mixer on the schematic
     - signoff/mixer.toml holds conversion_gain_range, ip1db_range, vce_peak_range, startup_range and vce_startup_range at both supply limits and both temperature ends at every corner, so the wcs HBT also runs at -40 C.
   * - 5
     - Held for the plan. With only REQ and CLK, flip-flops can power up with the tail and follower legs on and the base biases off, and simulators start from zero, so neither bench shows it.
     - fixed in the sequencer (second part of release 3), see the sequencer's rows below
     - A reset input or power-on reset forces every enable off without a clock, and the RTL is tested from random initial states without initial blocks.

Revised review
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - ID
     - Failing case
     - Severity
     - Covered by
   * - R1
     - With the tail off, pulling the bases to 0 V left the upper quad at VCE 2.36 V with no current.
     - high
     - bias_dist holds VRFB, LO_I and LO_Q at VSS through its pull-downs in power-down (row base_hold, 470 ohm at most), and benches/pd.sp prints the largest VCB of any HBT (row vcb_off, 3.465 V at most, against 3.8 V) and the largest collector current (row hbt_off; doc/bias.rst, Rows). tests/crosscheck/test_power_down.py holds each against a second estimate on the deck of the last sign-off run where its row is worst: the hold resistance against 10 uA forced into VRFB, LO_I and LO_Q (within 20 %, and a pull-down wired off its port reads 56 kohm), the VCB from the node voltages of each HBT's terminals in the netlists, and the collector current of each HBT simulated alone at its power-down terminal voltages (within 10 %). The start-up bench starts from the power-down operating point, and vce_startup counts a device only above 10 uA of collector current.
   * - R2
     - The supply order can bypass the level shifters and the sequence.
     - high
     - Release 3 (level shifters with a VDD12-present sense, VCC-good reset, supply-order bench).
   * - R3
     - The start-up budget is one or two clock cycles short, (N + 2) against (N + 4).
     - medium
     - marginsizer/startup.py counts N + 4 edges, which leaves tau_leg about 6 ns at 50 MHz with N = 4. The start-up bench raises EN_TAIL at 160 ns, and the tail settles within the 200 ns of rows startup and startup_range (doc/bias.rst, Rows).
   * - R4
     - Power-down current misses the clocked sequencer.
     - low
     - Release 3 (pd_current over a short transient on both supplies).
   * - R5
     - A loaded-swing limit taken from the gain budget moves with the budget.
     - low
     - lo_swing is a measured row without a limit in signoff/mixer.toml, and ``marginsizer size`` exits with 1 and prints each unmet row with its figure when the best core misses (tests/test_sizing.py).

Sequencer
---------

The sequencer of the second part of release 3 covers these two findings in its own sign-off, ``signoff run signoff/sequencer.toml`` (The power-down sequencer, Sign-off).

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Finding
     - Rule
     - Covered by
   * - Second review, case 5
     - Power-up from arbitrary flip-flop states must end with every enable off, without a clock.
     - rst_n and por_n clear every flip-flop through the reset synchroniser. The bench's +test=reset asserts each reset at every step, up and down, and finds all enables low 0.5 ns later with no clock edge, and +test=clock does the same with the clock stopped. The gatesim check runs every bench run on the synthesised and the final netlist from three random starts and from all ones. Of the mutants, the lost resets of the reset synchroniser, the request synchroniser and the code are all caught.
   * - R3
     - The tail is enabled N + 4 edges after a request placed just after an edge, 160 ns at 50 MHz.
     - The bench's +test=order places the request 1 ns after an edge and requires en_ref on the third edge, en_base on the fourth and en_tail on the eighth (159.0 ns after the request), and the reverse order on power-down. In the other runs the reference model holds the bench to the same count.
