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

Mixer with its bias block on the schematic
------------------------------------------

The clean-clone run of ``.ci/run`` at commit 0140448 on an 8-core machine took 44 min 10 s and 112 min of CPU in all. The 492 tests took 19 min 15 s, almost four times the 5 minutes budgeted for them. The cross-checks of tests/test_crosscheck.py and the simulated trial of tests/test_search.py run the benches, and every transient with bias_dist in it costs about 3.5 times what it did with the earlier ideal stand-in. The run at commit 20ae291 took 48 min 36 s and 128 min of CPU, with the tests at 20 min 3 s and the mixer's spec at 1527 s. ``signoff run signoff/polyphase.toml`` took under a minute. ``signoff run signoff/mixer.toml`` spent 17 s in drc, 1292 s in spec and 99 s in faults, and the noise bench's single run of 20 minutes on one core set the length of spec. The run at commit b3b0ac2 took 40 min 32 s, with the tests at 18 min 15 s, the mixer's spec at 1154 s and its faults at 85 s, while ``make crossings`` and a few cg and op runs of the crossings study shared the machine for about 5 minutes of it.

The bias block adds about 70 sg13_hv_nmos and sg13_hv_pmos instances to every bench. They only hold DC in the RF benches, but ngspice evaluates each of them at every time step: one cg run at typical took 14.9 s with bias_dist against 4.9 s with the stand-in, with the same 6008 time points and 18.4 thousand iterations, and 10.7 s of it went into loading the devices. ``.options bypass=1`` saved nothing. The noise bench therefore records 10 ns after its 1 ns of settling instead of 20 ns, which leaves 35 FFT bins in the 0.5 to 4 GHz band instead of 70.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Seconds per run on the schematic
     - Runs in signoff/mixer.toml
     - minutes set
   * - op
     - .op of lo_polyphase, shm_core and bias_dist
     - about 2
     - 3 corners and 12 supply and temperature runs
     - 1
   * - cg
     - .tran, 1.5 ns at 0.25 ps
     - about 15
     - 3 corners and 12 supply and temperature runs, and each tail fault's 3 or 12
     - 2
   * - ifbw
     - .tran, 1.5 ns at 0.25 ps, twelve RF tones
     - about 15
     - 3 corners
     - 2
   * - p1db
     - six .tran runs of 1.5 ns at 0.25 ps in one deck
     - about 100
     - 3 corners with and 3 without lo_dbm named, and 12 supply and temperature runs
     - 6
   * - startup
     - .op with the enables high, then .tran of 400 ns at 20 ps from power-down
     - about 30
     - 3 corners and 12 supply and temperature runs, and the fault's 3
     - 3
   * - pd
     - .op with every enable low
     - about 2
     - 3 corners and 12 supply and temperature runs
     - 1
   * - noise
     - two .tran runs of 11 ns at 0.25 ps with about 90 noise sources
     - about 1200
     - typical only
     - 30

Each figure is one ngspice run on one thread, timed by hand from single runs or read from the run folders' times. On a 2-core machine the same work (112 min of CPU) would take about an hour, at the plan's 60-minute budget before the core's extraction of release 4 adds its share; it has not been run on one. The tests are the largest single part, and their time has not been cut yet.
