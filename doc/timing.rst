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
