LO polyphase network
====================

``lo_polyphase`` splits the 46 GHz LO into I and Q for the two switching quads. It is one RC-CR stage per side. The I output is the low-pass branch (series rppd, shunt cap_cmim to VSS) and feeds the lower quad, and the Q output is the high-pass branch (series cap_cmim, shunt rppd to VBQ) and feeds the upper quad. The I bases take their DC bias through the series resistors from LOP and LON, and the Q bases take theirs from VBQ.

Sizing
------

With equal loads on both outputs the ratio of I to Q is 1 / (j omega R C) at every frequency, so the two branches stay exactly 90 degrees apart and their amplitudes are equal at omega R C = 1. C is therefore the drawn series capacitor alone. The quad bases load I and Q alike and scale them together, so they do not enter the balance. ``marginsizer size`` picks R in the range of the specification input for the largest loaded swing, sets C from omega R C = 1, and turns both into PCell sizes with the kit's formulas (rppd sheet and head resistance, cap_cmim area and edge capacitance). The equations give about 12 % less swing at 50 ohm and at 200 ohm than at the optimum near 100 ohm.

.. list-table::
   :header-rows: 1

   * - Device
     - Branch
     - Size
   * - RIP, RIN
     - I series
     - rppd, w = 4 um, l = 1.28 um (100 ohm)
   * - CIP, CIN
     - I shunt
     - cap_cmim, 4.74 um x 4.74 um (34.6 fF)
   * - CQP, CQN
     - Q series
     - cap_cmim, 4.74 um x 4.74 um
   * - RQP, RQN
     - Q shunt
     - rppd, w = 4 um, l = 1.28 um

The predicted table (doc/predicted.md) compares the equations with .ac runs of the schematic, and tests/test_rc_proof.py holds the balance frequency of both the schematic and the extracted netlist to the prediction within 10 % at every corner. The schematic balances within 0.3 % of the prediction. The extracted netlist balances 7 to 8 % lower (42.6, 36.0 and 51.0 GHz at typical, slow_hot and fast_cold, from predict.simulate_balance on build/extracted/lo_polyphase.spice at commit 0d5ce71), because the wiring adds capacitance to both branches. That costs amplitude balance (0.77 dB at typical) but not phase, and the tool does not yet size for it.

Capacitor size
~~~~~~~~~~~~~~

The kit's cap_cmim model gives 7 to 75 um as its valid range of w and l, while the four capacitors are drawn at 4.74 um (34.6 fF), which the kit's DRC allows (1.14 um at least). The smallest square inside that range holds 74.6 fF, which balances at 46 GHz with R = 46 ohm, and there the equations give 0.102 V of loaded swing against 0.123 V at 100 ohm, 1.6 dB less LO at the quads. We keep the smaller capacitors and hold what a 20 % error in their capacitance would do. benches/polyphase_cap_error.py draws every cap_cmim of lo_polyphase 20 % smaller and 20 % larger, runs the iq bench at the three corners, and judges the committed core through each network on the search's benches at all 26 conditions, on the schematic and without the wiring allowance (``.venv/bin/python benches/polyphase_cap_error.py`` on the tree of commit 45d78ed).

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.8 C
     - C as drawn
     - 1.2 C
   * - phase error, worst corner
     - 0.41 deg
     - 0.33 deg
     - 0.29 deg
   * - loaded swing per side, least
     - 112.4 mV
     - 110.9 mV
     - 99.5 mV
   * - conversion_gain, least
     - 3.39 dB
     - 3.58 dB
     - 3.47 dB
   * - if_bandwidth, least
     - 10.26 GHz
     - 10.26 GHz
     - 10.26 GHz
   * - ip1db, least
     - -11.62 dBm
     - -11.55 dBm
     - -11.54 dBm

The balance moves with 1 / C, so the swing at slow_hot falls by 10 % with 20 % more capacitance, but every row keeps its margin, and the rows of the operating point do not move at all. A model error of that size in the small capacitors costs the conversion gain 0.2 dB at most.

Layout
------

layout/lo_polyphase.py draws the network from the sizes file with the SG13_dev PCells. The eight devices sit in a 3 x 3 ring with an empty centre, resistors and capacitors alternating, and each P/N pair point-symmetric about the centre. The P half is drawn once and turned by 180 degrees for the N half, so every wire of one side has an identical twin. Each capacitor sits in the corner of its slot nearest the centre, so a larger capacitor grows outward and nothing else moves. That is what lets a single device take its own size, as the planted faults do. The cap_cmim top plate is TopMetal1 and the bottom plate is Metal5. Magic charges about 9 ohm per Via1 to Via4 cut, so the via arrays are dense. Ports are labelled on metal in the top cell.

The kit's PCell library writes preprocessed copies of its modules to the temp folder under fixed names (bondpad_code_pre.py and the like) and deletes them once loaded, so two KLayout runs that start together can lose each other's files and find no SG13_dev PCells. The signoff faults of the mixer build three copies side by side, so ``make layout`` gives each KLayout run a temp folder of its own.

Results
-------

From ``signoff run signoff/polyphase.toml`` at commit 41c9b76 (SIGNOFF PASS), on the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - phase_error
     - at most 5 deg
     - 0.76 deg
     - slow_hot
   * - phase_error_mc
     - at most 5 deg
     - 0.99 deg
     - typical, 40 samples
   * - phase_error_range
     - at most 5 deg
     - 0.83 deg
     - slow_hot at 85 C and 3.135 V
   * - lo_swing (stretch)
     - none
     - 121 mV
     - slow_hot

The cell is 16.0 um x 14.8 um (236 um2) with 26 fF of wiring capacitance. ``make mc SAMPLES=300`` at the same commit gave at most 1.58 deg (sigma 0.33 deg).

The corner crossings of the operating range were run once on the extracted netlist with ``make crossings`` at commit 9334131, outside CI. Every crossing holds the phase limit with a wide margin.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase error (deg)
     - Amplitude error (dB)
     - Swing (mV)
   * - ss, wcs passives and HBT, -40 C, 3.135 V
     - 0.80
     - 2.18
     - 128
   * - ff, bcs passives and HBT, 85 C, 3.135 V
     - 0.37
     - 0.85
     - 140
   * - wcs passives with ff and bcs devices, 27 C
     - 0.73
     - 2.21
     - 128
   * - bcs passives with ss and wcs devices, 27 C
     - 0.31
     - 0.82
     - 138

The doubled series capacitor into Q+ is the project's planted fault and is caught by phase_error at 6.6 to 7.1 deg. Doubling the shunt capacitor on I+ moves the extracted phase to only 3.0, 3.5 and 4.1 deg at slow_hot, typical and fast_cold (the planted copy of the former tests/test_faults.py at commit cc7cd2b, its iq runs read directly), so it stays under the limit. It is the [[fault]] polyphase_shunt_doubled of signoff/polyphase.toml, which signoff plants and judges itself, and it stands on signoff/pending as a fault that is not caught, so the polyphase's sign-off ends SIGNOFF OPEN.

The loaded swing at the quad bases is 121 to 144 mV per side for 0 dBm of LO, against the 0.2 V that the plan's gain estimates assume. Closing that gap belongs to the mixer core (second review, case 2).
