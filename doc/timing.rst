Run times
=========

CI must finish within 60 minutes on a machine of two cores. We hold it to 45 minutes on the schematic, so that the extracted shm94 of release 4 and the sequencer's flow of release 3 still fit. Every figure below comes from ``.ci/run`` in a clean clone with an empty HOME, its processes held to two cores by ``taskset -c 0,1`` on an 8-core machine whose other cores ran other work, unless a line says otherwise. signoff takes its job count from the cores it is given, and ``make test`` and ``make crosscheck`` give pytest one worker per core that ``nproc`` reports, so both follow the taskset.

CI phases
---------

.ci/run prints the minutes of each phase. The run at commit eccf6df is the one measured before the changes of the CI budget, and the run at commit 192986e the one after them. The run at commit 50203c3 has the core of the doubled wiring allowance, the gates at the fast-rppd crossings and the cross-checks of the test repairs, and it was started as a background job of a non-interactive shell (``nohup``), so its Ctrl-C test ran with SIGINT ignored by the shell.

.. list-table::
   :header-rows: 1

   * - Phase
     - eccf6df
     - 192986e
     - 50203c3
     - Work
   * - ``make venv``
     - about 0.6 min
     - 0 min 36 s
     - 0 min 42 s
     - pip into a new .venv from constraints.txt
   * - ``make extract``
     - about 0.2 min
     - 0 min 9 s
     - 0 min 8 s
     - netlists, the layout of lo_polyphase and its extraction
   * - ``make test``
     - 17 min 27 s
     - 2 min 1 s
     - 4 min 20 s
     - 655 tests on one process, then 649 and 780 on two workers
   * - ``make signoff``, polyphase
     - under 1 min
     - under 1 min
     - under 1 min
     - drc 15 s, spec 26 s, faults 12 s
   * - ``make signoff``, mixer
     - about 33.5 min (spec 1883 s, faults 108 s)
     - about 23.5 min (spec 1319 s, faults 108 s)
     - about 30 min (spec 1645 s, faults 136 s)
     - drc 29 s, then every bench at every condition, and the three faults
   * - ``make crosscheck``
     - 12 s (the six cross-checks of the power-down and peak figures)
     - 3 min 12 s
     - 4 min 30 s
     - 15 and then 43 cross-checks on the figures of the sign-off
   * - whole run
     - 52 min 18 s, 88 min of CPU
     - 30 min 25 s, 56 min of CPU
     - 40 min 5 s, the sum of its phases
     -

At eccf6df .ci/run did not yet time its phases, so the minutes of that run are pytest's own and those that signoff reports for each check, and the rest is the difference to the whole.

What changed
------------

The tests were 17 of the 52 minutes. The cross-checks of the mixer's benches ran those benches again (cg, ifbw, p1db, op and pd) after or before signoff ran them. They now sit in tests/crosscheck and run after ``make signoff``: each reads its bench figure from build/signoff/mixer/report.json, spec/values.csv and the run folder of the condition it needs, and simulates only its second estimate. A missing report, row, condition or printed figure fails the cross-check (tests/test_report.py). The simulated trial of the search (about 200 s of one core) moved to ``make trial``, outside CI, and a test with the benches standing in holds the same trial's run counts and conditions. pytest runs on pytest-xdist with one worker per core, and each worker runs its ngspice runs one at a time.

The p1db bench ran six levels at every condition. Its 1 dB point lies between -11.5 dBm and -8.5 dBm over the corners and the supply and temperature ends, so the levels -30, -12, -9 and -6 dBm bracket it with the same neighbours as before, and the peak VCE up to -12 dBm is taken at -30 and -12 dBm. Every ip1db and vce_peak figure of the sign-off at 192986e equals the one at eccf6df to the last printed digit, and a run of the bench costs 70 s on two cores, two thirds of the six-level deck.

The noise bench stepped at 0.25 ps and took 20 minutes of one core. At 0.5 ps it takes 8 minutes, and nf_dsb moved from 13.36 dB to 13.65 dB, within the spread of its 35-bin mean (doc/mixer.rst, Noise). Records of 6 ns instead of 10 ns moved it by 0.3 and 1.1 dB and were not taken.

Benches on two cores
--------------------

Seconds of one run are the median over the run folders of ``signoff run signoff/mixer.toml`` at commit 192986e held to two cores (``taskset -c 2,3``, 24 min 11 s for the whole sign-off), from the time each deck was written to the time its last file was.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Seconds per run
     - Runs
     - Minutes of CPU
     - minutes set
   * - iq
     - .ac at 46 GHz
     - 0.5
     - 55 (3 corners, 12 ends, 40 samples)
     - 0.5
     - 1
   * - op, pd
     - .op
     - 0.6
     - 15 and 12
     - 0.2
     - 1
   * - cg
     - .tran, 1.5 ns at 0.25 ps
     - 16.4
     - 18
     - 4.9
     - 1
   * - ifbw
     - .tran, 1.5 ns at 0.25 ps, twelve RF tones
     - 17.3
     - 3
     - 0.9
     - 1
   * - p1db
     - four .tran runs of 1.5 ns at 0.25 ps in one deck
     - 69.7
     - 18
     - 20.7
     - 4
   * - startup
     - .op with the enables high, then .tran of 400 ns at 20 ps from power-down
     - 35.7
     - 15
     - 9.2
     - 2
   * - noise
     - two .tran runs of 11 ns at 0.5 ps with about 90 noise sources
     - 479
     - 1
     - 8.0
     - 20

The cg and p1db benches each run three times more than their rows need. The locked rows conversion_gain and ip1db name the LO and RF levels in ``at``, and lo2_leakage and vce_peak do not, so signoff runs the same deck at each corner once with the levels named and once without. Those six runs cost about 4.3 minutes of CPU. Each bench's minutes is the time-out of one of its runs, about three times the longest run above.

Budget for the extracted mixer
------------------------------

The sign-off's benches take 44 minutes of CPU on the schematic, so about 22 minutes on two cores. A cg run costs 10.9 s per simulated ns and a p1db run 11.6 s. In the design review (B1) a stand-in extracted mixer with an ideal bias took about 6 s per simulated ns, against 3.3 s for the schematic core with the earlier stand-in bias (4.9 s for a cg run, as the previous version of this page recorded it), so extraction raises the core's share by about 1.8 times. Of today's 10.9 s per ns, bias_dist's 70 MOS devices take about 7.6 s, and they only hold DC. With the core's share 1.8 times larger and bias_dist's 1.2 times larger once its wiring is extracted, an extracted shm94 costs about 15 s per simulated ns, 1.38 times today.

.. list-table::
   :header-rows: 1

   * - Part
     - Today on two cores
     - Extracted shm94, on paper
   * - venv, extraction, unit tests, polyphase sign-off
     - 3.8 min
     - 5 min, with shm94's DRC, LVS and extraction
   * - mixer benches
     - 22 min
     - 31 min (1.38 times)
   * - mixer faults
     - 1.8 min
     - 2.5 min, and about 3 min for the five layout faults
   * - cross-checks
     - 3.2 min
     - 4 min
   * - sequencer flow and its sign-off (release 3)
     - 3.5 min, measured outside .ci/run (Sequencer below)
     - 3.5 min
   * - whole run
     - 30.5 min, and 34 min with the sequencer
     - about 48.5 min

So release 4 starts with about 15 minutes of room to the 45-minute mark and 30 to the 60-minute budget, and the estimate above spends all of the first and some of the second. The supply-order bench of release 3 (VCC and VDD12 ramps at every corner) is not in it. The next levers, in the order of their gain, are the six doubled runs above (4.3 minutes of CPU, which only a change of signoff's run sharing can give back), a start-up record of 300 ns instead of 400 ns (2.3 minutes, the worst tail settles at 171 ns) and the noise records run as two processes, which gave the same figure (doc/mixer.rst, Noise) and halves the bench's 8-minute pole.

Sequencer
---------

The sequencer's three phases were timed one after the other on this change's files in a scratch clone, before they were committed, each held to two cores by ``taskset -c 6,7`` on the same 8-core machine while other work ran on cores 0 to 5. In the clean-clone ``.ci/run`` at commit 298bfb6, held to two cores by ``taskset -c 0,1``, the three phases took 1 min 15 s, 1 s and 1 min 29 s, and the whole run 40 min 48 s (venv 1 min 0 s, extract 9 s, test 6 min 34 s, signoff 26 min 16 s, crosscheck 3 min 54 s).

.. list-table::
   :header-rows: 1

   * - Phase
     - Time
     - Work
   * - ``make sequencer``
     - 1 min 43 s
     - ORFS from the RTL to the GDS, 38 s of it in the flow's own steps (routing 10 s, clock tree 8 s) and the rest in its start-up and reports
   * - ``make sequencer-icarus``
     - under 1 s
     - the six bench runs on Icarus
   * - ``make sequencer-signoff``
     - 1 min 49 s
     - every check, from LVS at 49 s and DRC at 68 s to the mutants at 108 s
   * - all three
     - 3 min 32 s
     -

Earlier runs of the same two phases there, one before the clock tree lost its insertion delay and one after, took 80 s and 92 s for the flow and 97 s and 107 s for the sign-off (the latter with ``--record``), so a spread of about 20 s between runs is normal on this shared machine. At commit 298bfb6, ``make sequencer`` and ``make sequencer-signoff`` held to two cores (``taskset -c 2,3``, while a CI run held cores 0 and 1) took 1 min 39 s and 1 min 30 s, and the sign-off passed every check with every figure equal to the recorded one.

Polyphase sign-off
------------------

``signoff run signoff/polyphase.toml`` takes under a minute: drc 15 s on the 236 um2 cell, lvs and pex 2 s, spec 26 s for 3 corners, 12 supply and temperature runs and 40 mismatch samples of the iq bench on the extracted network, and faults 12 s for the doubled series and shunt capacitors. ``make mc SAMPLES=300`` ran 300 samples in 22.7 s on 8 cores at commit 41c9b76.
