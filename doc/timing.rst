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

The clean-clone run of ``.ci/run`` at commit 6564cda on an 8-core machine took 4 min 21 s in all: 2 min 0 s for the 383 tests, and the two sign-off runs after them. ``signoff run signoff/mixer.toml`` spent 12 s in drc, 24 s in spec and 17 s in faults.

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
     - 2

The cg figure is one ngspice run on one thread, timed alone. On the extracted core, at about 6 s per simulated ns (design review, B1), a cg run of 1.5 ns will take about 9 s, so its minutes will be set again from the first timed extracted run in release 4.
