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
     - The follower loss and compression equations are in marginsizer/mixer.py, held against the RF pair and follower chain by the gain rows of tests/test_checks.py and by hand in tests/test_mixer.py (test_follower_loss_hand_calculation, test_follower_clips_where_its_current_runs_out, test_input_compression_takes_the_lower_limit). The search sizes the follower (marginsizer/search.py). The cg and p1db benches come in release 2.
   * - O2
     - The follower's VCE peaks at 1.45 V at 0.175 V of IF swing while the op bench reports 0.97 V.
     - high
     - Row vce_peak over the compression sweep, follower collectors fed from a low-impedance node.
     - Release 2 (p1db bench, vce_peak row).
   * - O3
     - At 94 GHz the RF input is about 69 - j213 ohm per side, so gain referred to pin voltage reads 5.3 dB low and to delivered power 6.3 dB high.
     - high
     - Transducer gain, cross-checked against RF-pair .ac current times 2/pi times R_L times the follower gain, within 1.5 dB.
     - The voltage gain with the model's gm and emitter resistance is held within 1.5 dB of an RF pair and follower chain at every corner (gain rows of tests/test_checks.py). The gain with gm = Ic/VT misses by 1.86 dB at slow_hot and is a listed miss there. Transducer gain and its cross-check come with the cg bench in release 2.
   * - O4
     - Adding the quad load to C left C near 3 to 17 fF and Q 6 to 22 dB below I, and the doubled capacitor could pass.
     - medium
     - omega R C = 1 with the drawn series C alone, the fault doubles the series capacitor into Q, each fault's shift is predicted.
     - tests/test_sizing.py (balance and predicted fault shift), tests/test_rc_proof.py, the [[fault]] polyphase_cap_doubled in signoff/polyphase.toml, and the shunt case in tests/test_faults.py.
   * - O5
     - The tail drain falls to 0.23 V at -40 C against the 0.3 V it needs while every VCE stays at 0.7 to 0.9 V.
     - medium
     - The tool refuses a tail with less than 0.1 V above VDSAT, RF base bias from a VBE replica.
     - marginsizer/mixer.py refuses a candidate on the headroom rules (tests/test_mixer.py: test_tail_margin_limit, test_replica_keeps_the_tail_in_saturation_at_cold), and the stack rows of tests/test_checks.py hold the node table to an .op of the stack with an sg13_hv_nmos mirror within 10 mV. The search refuses such candidates before simulating them (tests/test_search.py).
   * - L1
     - A shorter tail raises current and gain together, a narrower one lowers both, so one shrink cannot fail both rows.
     - high
     - Two patches, a shorter channel for core_current and a channel narrowed to a quarter for conversion_gain.
     - Release 2 (fault tail_shrunk).
   * - L2
     - With the start-up path removed the reference sat at -6 mV at 2 us, and "within 1 % of final" held from t = 0. A d_cosim model that fails to load does the same.
     - high
     - Final value from the operating point with EN high, the bench fails when EN never rises, LO and RF at DC.
     - Release 3 (startup bench, fault startup_path_removed).
   * - L3
     - Merged into O4 (4.2 degrees for the I-side shunt capacitor, 5.9 for the Q-side series capacitor).
     - medium
     - As O4.
     - As O4.
   * - L4
     - A beta multiplier's current rose 53 % at ss with low rppd at 85 C, unseen at slow_hot, so a 5 mA tail could reach 7.7 mA.
     - medium
     - core_current, vce_max and pd_current held at -40 C and 85 C and both supply limits at every corner.
     - Release 3 (bias block). The rows already carry these conditions in the locked specification.
   * - L5
     - Enabling all legs at once gave the upper quad a VCE of about 2.2 V with a high-impedance base, once every frame.
     - high
     - Sequencer enables base biases before the tail, row vce_startup.
     - Release 3 (sequencer and startup bench).
   * - B1
     - A stand-in extracted mixer took 6 s per simulated ns, so a start-up run with the LO on would take 39 minutes.
     - high
     - Windows, steps and run counts fixed per bench, start-up without RF and LO, noise at typical only, minutes from the first timed extracted run.
     - doc/timing.rst for the polyphase. The mixer benches come in releases 2 to 4.
   * - B2
     - The planned sizes gave -2.0 dB of conversion gain at typical before extraction.
     - high
     - Internal emitter resistance, polyphase loss and follower loss in the equations, Nx = 4 followers, trade of R, C and quad size for LO swing.
     - The polyphase loss (tests/test_sizing.py), internal emitter resistance (test_emitter_resistance_from_the_model), switching loss against the LO swing (switching rows of tests/test_checks.py, with the 46 GHz row at slow_hot a listed miss of 1.82 dB) and follower loss are equations with checks. doc/predicted.md shows the core that marginsizer size picks and its margins. The full mixer comes in release 2.
   * - B3
     - An unbypassed follower collector resistor left about 1 dB of compression window.
     - high
     - Follower collectors fed from a low-impedance node, or the resistor bypassed by at least 3 pF.
     - Release 2.
   * - B4
     - A 12 GHz tone lay only 0.4 to 2.6 dB below the 2 GHz one, so ifbw printed no figure.
     - medium
     - Tones to 24 GHz, capacitance from the model parameters, lower bound printed when no tone crosses.
     - The IF pole from the model's capacitances and substrate network is held within 10 % of an .ac of the load node (IF pole rows of tests/test_checks.py, test_quad_collector_capacitance_by_hand). The ifbw bench comes in release 2.
   * - B5
     - A 50 MHz clock with a 4-cycle wait spends 100 to 120 ns, and a leg sized against the whole 200 ns settles in about 320 ns.
     - medium
     - Budget of (N + 2) T_clk + t_ref + 6.6 tau_leg, request just after an active clock edge, two-pole hand check.
     - The budget and its inverse are in marginsizer/mixer.py (test_startup_hand_calculation, test_largest_leg_at_50_mhz_and_four_cycles, test_two_pole_leg_settles_to_one_percent). The sequencer and the startup bench come in release 3.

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
     - not built yet (release 3)
     - The sequencer is a laid-out cell of shm94 and of its sign-off, with a 1.2 V supply port and level shifters to 3.3 V that have a defined off state. The startup and pd benches drive the bias block through those shifters.
   * - 2
     - Held in part. With the plan's load of 2.6 mS and 32 fF per output the equations give 123 mV per side at 0 dBm, as the case says (tests/test_sizing.py). The iq bench with the real quad load (two npn13G2 bases at 1.25 mA) gives 151 mV at typical, 132 mV at slow_hot and 144 mV at fast_cold on the schematic (doc/predicted.md), and 139, 121 and 144 mV on the extracted layout (doc/polyphase.rst), still well short of the 0.2 V the gain estimates assume. R alone does not recover it, because the equations give about 12 % less swing at 50 ohm and at 200 ohm than at 100 ohm. The mixer core that marginsizer size picks meets its rows at 0.2 V, not at the swing the polyphase gives today.
     - still open, measured by the iq bench as the stretch row lo_swing
     - The mixer core sets a minimum swing from its gain budget and holds the loaded swing to it as a row of the mixer's configuration, reaching it by tuning out the base capacitance or by matching the LO input (release 2).
   * - 3
     - Held for the plan. The I bases take their DC through the series resistors from LOP and LON, so a DC path on the shared LO line reaches every pixel's lower quad.
     - not built yet (release 4)
     - shm94 puts series cap_cmim DC blocks on LOP and LON ahead of lo_polyphase, feeds the lower quad bias through a resistor at the polyphase input, states the DC condition of every RF and LO port, and has one bench with a DC-grounded LO source.
   * - 4
     - Held for the plan. Gain, compression, start-up and dynamic VCE rows run only at 3.3 V. For the polyphase the iq bench now also runs at both supply limits and at -40 C and 85 C (row phase_error_range).
     - fixed for the polyphase, not built yet for the mixer (release 2)
     - The mixer's configuration adds rows for gain, compression, startup, vce_peak and vce_startup at 3.135 V and 3.465 V and at -40 C and 85 C, including the wcs HBT at -40 C.
   * - 5
     - Held for the plan. With only REQ and CLK, flip-flops can power up with the tail and follower legs on and the base biases off, and simulators start from zero, so neither bench shows it.
     - not built yet (release 3)
     - A reset input or power-on reset forces every enable off without a clock, and the RTL is tested from random initial states without initial blocks.
