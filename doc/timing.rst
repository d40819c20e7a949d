Run times of the polyphase sign-off
===================================

The mixer's CI budget is planned from the times that the polyphase network takes on its extracted netlist. All figures below come from commit 41c9b76 on an 8-core machine, with the venv of ``.ci/run`` active and the layout built by ``make build``. The times are wall-clock seconds of a single run, so they vary by a few tens of percent from run to run.

Sign-off
--------

``signoff run signoff/polyphase.toml`` took 23.7 s and ended with SIGNOFF PASS. The report (build/signoff/polyphase/report.json) splits it as follows.

.. list-table::
   :header-rows: 1

   * - Check
     - Seconds
     - Work
   * - drc
     - 12.9
     - the kit's KLayout deck on one 236 um2 cell
   * - lvs
     - 0.8
     - Magic extraction and netgen
   * - pex
     - 1.6
     - Magic rc extraction, 26 fF and 34 resistors of wiring
   * - spec
     - 7.2
     - 3 corner runs, 12 supply and temperature runs and 40 mismatch runs of the iq bench
   * - faults
     - 9.7
     - the doubled capacitor: patch, rebuild, extraction and the phase_error runs

Benches on the extracted netlist
--------------------------------

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - Seconds
   * - ``signoff extract signoff/polyphase.toml lo_polyphase``
     - 1 extraction
     - 2.3
   * - ``signoff sim signoff/polyphase.toml iq``
     - 3 corners, 12 range runs, 40 samples
     - 6.8
   * - ``signoff sim signoff/polyphase.toml iq --samples 300`` (``make mc``)
     - 3 corners, 12 range runs, 300 samples
     - 22.7

The iq bench is a single-point .ac analysis, so every run is well under a second and the run count sets the time. The mixer's transient benches cost about 6 s per simulated ns each, and they dominate its budget, not the polyphase.

Mixer core on the schematic
---------------------------

The clean-clone run of ``.ci/run`` at commit bd85796 on an 8-core machine took 16 min 21 s and 33 min of CPU in all. The 433 tests took 5 min 8 s, past the 5 minutes budgeted for them, mostly in the cross-checks of tests/test_crosscheck.py and the simulated trial of tests/test_search.py. ``signoff run signoff/polyphase.toml`` took under a minute. ``signoff run signoff/mixer.toml`` spent 15 s in drc, 570 s in spec and 14 s in faults, and the noise bench's single run of about 10 minutes on one core set the length of spec.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Seconds per run on the schematic
     - Runs in signoff/mixer.toml
     - minutes set
   * - op
     - .op of lo_polyphase and shm_core
     - about 1
     - 3 corners and 12 supply and temperature runs
     - 1
   * - cg
     - .tran, 1.5 ns at 0.25 ps
     - about 6
     - 3 corners and 12 supply and temperature runs, and each tail fault's 3 or 12
     - 1
   * - ifbw
     - .tran, 1.5 ns at 0.25 ps, twelve RF tones
     - about 5
     - 3 corners
     - 1
   * - p1db
     - six .tran runs of 1.5 ns at 0.25 ps in one deck
     - about 35
     - 3 corners with and 3 without lo_dbm named, and 12 supply and temperature runs
     - 2
   * - noise
     - two .tran runs of 21 ns at 0.25 ps with about 90 noise sources
     - about 600
     - typical only
     - 15

Each figure is one ngspice run on one thread. On a 2-core machine the same work (33 min of CPU, with the noise run alone taking 10 min of one core) should take about 20 to 25 minutes; it has not been run on one. The extracted core of release 4 runs at about 6 s per simulated ns (design review, B1) against about 4 s on the schematic, which would bring the transient benches to about 1.5 times their time, and CI to about 30 to 35 minutes on 2 cores with the core's own DRC, LVS and extraction. That stays under 60 minutes, with room that the bias block and sequencer of release 3 will use. At commit ac24b58 signoff ran the p1db deck 30 times (42 min of CPU for the whole CI run), because conditions that name lo_dbm = 0 and conditions that leave it at the deck's own 0 dBm are separate runs. The own row vce_peak_range now names lo_dbm = 0 like ip1db_range, which saved 12 of those runs. The locked vce_peak row names no lo_dbm, so its three runs stay apart from ip1db's. If CI must shrink further, the noise bench can record 10 ns instead of 20, at about 0.7 dB of scatter.
