The sizing tool
===============

``marginsizer`` turns the specification input (design/spec.toml) into the sizes file, the cell netlists and a predicted table. It sizes the LO polyphase network from closed-form equations, the mixer core from equations that are corrected by short simulations of small circuits built from the kit's devices, and the bias block for the chosen core from equations on DC sweeps of its own units. Every equation is held against such a circuit, and ``marginsizer check`` prints the comparison.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``marginsizer size``
     - sizes the polyphase, the mixer core and the bias block, writes design/sizes.toml, cells/ and the predicted table (build/predicted.md and doc/predicted.md)
   * - ``marginsizer netlist``
     - writes the netlists of cells/, the iq bench's quad load (benches/quad_load.spice) and the noise bench's copy of the core (benches/shm_core_noise.spice) from the sizes file, which is how a planted fault reaches the netlist and the layout
   * - ``marginsizer check``
     - runs every comparison of an equation with its small circuit and prints prediction, simulation and error

``size`` checks that it can write every output before it simulates anything, and writes them all together at the end. A replaced file keeps its mode. It first judges the core of the sizes file it is about to replace, on the same benches as any candidate, and keeps it when it still meets every row, so a signed design does not move without cause. Otherwise it searches. When the best core it finds misses a row, or the polyphase loaded by that core's quads misses the phase_error row of the specification at a corner, it prints the table and each unmet row with its figure, writes nothing, and exits with 1. The phase limit is the specification's alone, and an input that still gives ``phase_error_max_deg`` is refused with an error that names the key. ``check`` exits with 1 when any comparison lies outside its tolerance and names each one. ``--jobs`` sets how many ngspice runs go at once (the core count by default, ``JOBS`` from make), before or after the command, and every run stops with an error naming its deck after 600 s, which no deck of the tool comes near. A run takes a lock on its work folder, so a second ``size`` or ``check`` in the same folder stops at once. New files follow the umask. ``size`` prints a line for each batch of ngspice runs with the count so far, one every 30 s while a batch runs with how many of its runs are done (``ngspice: 9 of 15 runs done``), and one for each candidate, and ends with one summary line: met or missed, the worst row with its margin and corner, the run count and the minutes. Ctrl-C ends the ngspice runs in flight, writes nothing and exits with 130. Unknown keys and tables of the specification input, numbers that are not finite, a limits file of another kit or without a typical corner, a budget smaller than the 74 runs that judging one core takes, and counts in the sizes file outside their range each stop the command before any simulation, with an error naming the file and line. So do sides above the kit's largest (10 um per finger and 10 um of length for sg13_hv_nmos and sg13_hv_pmos, 1000 um for either side of an rppd), a note of the sizes file that is not a number, a table of it that is not one of the three cells, a sizes file without a cell that the command needs, a byte-order mark at the top of any TOML input, and an empty path given to an option. A misspelt key of the specification input is named as unknown, rather than as the missing key it stands for. ``check`` reads the sizes file, the netlists of cells/ and its benches before its first run, and ``size`` reads its benches, so a missing or empty file, a bench of comments alone and a bench whose wrdata lines write another file than the one the tool reads are named at once. ``check --lo-peak-v`` takes a swing above 0 and at most 1 V. When ``--cells`` names a folder other than cells/ and ``--quad-load`` is not given, ``netlist`` and ``size`` write the quad load and the noise bench's copy of the core beside the cells, so a trial run leaves benches/ alone. Every fault patch of tests/faults/ that plants a fault in the sizes file is written again with the new sizes, from its entry in ``faults.SIZED`` (the device, the value changed and what must catch it), so a new specification sizes to completion and each fault is planted in the new design. With ``frequency_ghz = 47`` or ``capacitance_ff = 30`` in the input, the doubled series capacitor is still predicted past the phase limit at every corner (tests/test_sizing.py).

Running ngspice
---------------

Every run gets a folder of its own with the deck and a .spiceinit (the kit's, plus ``set num_threads=1``), and spicelib's ngspice runner (NGspiceSimulator) starts ``ngspice -b -o NAME.log -r NAME.raw NAME.sp`` there. We switch off the ``-D ngbehavior=kiltpsa`` that spicelib adds by default, so the command is the same as when the tool started ngspice itself. A batch runs on a pool of ``--jobs`` threads of our own, and the 600 s limit, the errors that name the deck and line and the figures of the log are ours too.

We do not use spicelib's SimRunner, because it cannot serve Ctrl-C. Its ``kill_all_spice`` looks for processes with the name of the base Simulator class, which is empty, so it ends nothing. With spicelib 1.6.4, an RC deck with ``tran 1f 10u`` started by SimRunner was still running 2 s after the call. Had it found the name, it would have ended every ngspice of the machine, other users' runs included, because it matches by name over all processes. SimRunner also renames the log of a failed run to .fail, while our error checks read the .log. The runner itself starts ngspice with ``subprocess.run`` on the calling thread, so a Ctrl-C on the main thread never reaches the runs on the pool's threads (two runs of that deck were still going 3 s after the interrupt). On Ctrl-C we therefore kill every child process of ours whose working folder is that of a run in flight, and keep at it until every run has returned, since a run can have registered its folder a moment before its process starts. The command-line tests interrupt ``size`` and ``check`` during fake ngspice runs of 600 s and find none of them left.

Modules
-------

The imports run one way, from the kit's files up to the commands.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - modelfile
     - reading the kit's model files: a parameter inside a .LIB section, a .subckt or a .model statement, SPICE expressions, the parameters of a subcircuit
   * - kit
     - the PDK's folders, the corners (every field required), rppd and cap_cmim constants at each corner, PCell limits
   * - specification
     - corners and limits of a locked limits file
   * - equations
     - RC-CR stage: balance (omega R C = 1), source voltage, loaded response of each side
   * - polyphase
     - sizing and predicted figures of lo_polyphase
   * - faults
     - the faults planted in the sizes file, their patches written for given sizes, and a patch applied to a copy
   * - hbt
     - the npn13G2 card at a corner and its VBIC bias physics: VBE with the knee and self-heating, gm, junction capacitances
   * - headroom
     - the node budget of the stack at a corner and the refusal rules
   * - cells
     - the drawn devices of shm_core for a candidate and the parameters of the iq bench's quad load
   * - mixer
     - mixer-core equations: tail current, gain, switching loss, follower loss and compression, input compression, IF pole
   * - bias
     - sizing of bias_dist for a core, its currents, bias levels and leg headroom at any corner, and the tail leg's settling
   * - startup
     - the start-up budget, (N + 4) T_clk + t_ref + 6.6 tau_leg
   * - settle
     - the start-up bench's post-script: settling from the request into 1 % of the operating point's tail current, and the largest VCE of a conducting HBT
   * - devices
     - npn13G2 fT sweep and peak-fT current density, fT by the 20 dB/decade slope and by the unity crossing of h21
   * - simulate
     - batch ngspice through spicelib, one thread and one folder per run, a bench at every corner, errors that name the deck and line, and the runs in flight ended on Ctrl-C
   * - wrdata, iq, coherent, compression
     - the one reader of bench data files (numbers only, so nan and inf fail), the I/Q figures, the coherent DFT of the cg bench and the 1 dB point of a level sweep
   * - benches
     - the iq, op, cg, ifbw and p1db benches as the tool runs them, on the committed netlists or on a candidate's, with the candidate's wiring allowance as bench-side capacitors on the core's high-frequency nodes
   * - probes
     - every npn13G2 of the cells in a deck, with the bench nets of its terminals, from the cells' netlists
   * - report
     - the figures and run folders of the last ``signoff run``, which the cross-checks of tests/crosscheck read
   * - checks
     - the small circuits (benches/check_*.sp) and the comparison table
   * - search
     - the rows, the simulated evaluation of a candidate, the warm search from the equations and the seeded optuna TPE search
   * - predict
     - the predicted tables and the balance sweep
   * - cli
     - the commands

Equations against simulation
----------------------------

``marginsizer check`` at commit ec9fc3e gave the table below (predicted / simulated, error). The mixer rows use the default core (Nx = 1 RF pair at 2.5 mA per device, 200 ohm loads, Nx = 4 followers at 3 mA) and 0.2 V of LO per side.

.. list-table::
   :header-rows: 1

   * - Check
     - typical
     - slow_hot
     - fast_cold
     - Tolerance
   * - tail current (mA)
     - 5.00 / 4.85, +3.1 %
     - 5.00 / 4.86, +2.9 %
     - 5.00 / 4.79, +4.3 %
     - 10 %
   * - IF pole (GHz)
     - 40.5 / 38.9, +4.3 %
     - 34.9 / 33.0, +5.7 %
     - 48.0 / 46.5, +3.3 %
     - 10 %
   * - gain with follower (dB)
     - 3.22 / 3.00
     - 1.73 / 1.09
     - 5.04 / 4.97
     - 1.5 dB
   * - same with gm = Ic/VT (dB)
     - 4.32 / 3.00
     - 2.95 / 1.09, outside
     - 5.98 / 4.97
     - 1.5 dB
   * - switching loss, LO at 1 GHz (dB)
     - 2.47 / 2.51
     - 3.68 / 3.87
     - 1.48 / 1.48
     - 0.5 dB
   * - switching loss, LO at 46 GHz (dB)
     - 2.47 / 3.38
     - 3.68 / 5.49, outside
     - 1.48 / 1.85
     - 1 dB
   * - VBE of RF pair and quads (mV)
     - within 0.4
     - within 0.8
     - within 1.0
     - 5 mV
   * - smallest and largest stack VCE (mV)
     - within 2.2
     - within 5.5
     - within 1.2
     - 10 mV
   * - tail drain above VDSAT (mV)
     - 153.6 / 152.9
     - 129.4 / 127.7
     - 177.8 / 177.2
     - 10 mV
   * - polyphase balance (GHz)
     - 45.92 / 45.98
     - 38.64 / 38.66
     - 55.48 / 55.32
     - 10 %
   * - fT, slope against unity crossing (GHz)
     - 347 / 415, outside
     - 260 / 309, outside
     - 487 / 589, outside
     - 10 %

Three kinds of row are outside their tolerance, and each is a listed miss in the tests (pytest xfail), not a gate.

- The textbook gain with gm = Ic/VT reads 1.86 dB high at slow_hot because the kit's knee current (2.25 mA at Nx = 1) lies below the peak-fT density and the device heats itself. The tool uses the model's gm, which stays within 0.64 dB.
- The switching loss is quasi-static. It matches at 1 GHz within 0.2 dB, but at 46 GHz charging the quads adds 0.4 to 1.8 dB. The search uses the simulated 46 GHz figure for every candidate it simulates.
- The two fT methods differ by 19 to 22 %. The model's base-collector overlap capacitance (cbco) feeds base current straight into the shorted collector, so |h21| levels off near 0.5 and crosses 1 late. With cbco removed in a scratch copy of the model the two agreed within 6 %. The tool reads the peak-fT density from the slope method.

Some of the plan's starting estimates do not hold with the kit's model. The follower loses 2.7 dB into 50 ohm at Nx = 4 and 3 mA (not 1.5 dB), the load node holds about 19 fF (not 13), and the switching loss at 0.2 V per side is 2.5 dB at typical and up to 5.5 dB at slow_hot in simulation.

Search
------

A candidate core is given by its free sizes: RF pair Nx and its current as a share of the peak-fT density (0.4 to 1), external degeneration (4 to 40 ohm, the smallest that rppd draws), load resistor, quad Nx, follower Nx and follower current, and the LO_Q level at 3.3 V (2.55 to 2.95 V). ``marginsizer size`` reads the peak-fT density from the fT sweep at VCE = 1 V (2.61 mA per Nx = 1 device at typical). An RF pair of Nx = 2 at half that density carries the tail of an Nx = 1 pair at full density with half the internal emitter resistance, which is where the gain for the wiring came from (doc/mixer.rst). cells.py turns a candidate into the drawn devices of shm_core, and every simulation of a candidate runs that netlist through lo_polyphase on bias_dist sized for that candidate (doc/bias.rst), holding a wiring allowance of 8.8 fF at each high-frequency node, twice what the extracted polyphase's nets carry, since the core's own nets will be longer (doc/mixer.rst).

A candidate is first held to the headroom rules by the equations at the three corners, at every crossing of the supply and temperature limits and at the eleven crossings of marginsizer/kit.py, 26 conditions in all, and a refused one costs no simulation. A candidate whose stack leaves no room (a device saturated at some condition) is refused on its smallest VCE before any other equation runs, because the device law holds in forward-active operation only. A follower whose rest current exceeds half the peak-fT density per Nx is refused too. Its current swings to twice the rest value, and past that density the kit's model compresses far sooner than the follower equation: an Nx = 2 follower at 6 mA read -15.4 to -19.0 dBm on the p1db bench where the equations gave -11.5 to -12.1 dBm. The last rule is the start-up peak of the vce_startup row, which the search does not simulate. When the tail comes on, the upper quads conduct with their loads still at VCC, at VCE = VCC - 2 I R_L - LO_Q + VBE(I). The followers are cut off while the 1 nF IF coupling holds their emitters, and come on again with their collector feed at VCC, at VCE = VCC - 2 I R_FC - V_load + VBE(I). Each peaks where VT / I = 2 R. On two cores at slow_hot, -40 C and 3.465 V, the quads' equation read 16 mV below the start-up bench with LO_Q at its level, and the bias block held LO_Q 40 to 50 mV below it, so LO_Q is taken 65 mV low. The followers' equation read 19 and 21 mV above the bench, because the tail runs about 10 % low there, so it is taken 19 mV lower (``search.startup_vce_v``).

The equations need the LO swing of every candidate they rank. The swing moves by less than 10 % over quad currents of 0.5 to 1.75 mA and by about 4 % over LO_Q levels of 2.6 to 2.9 V, so the iq bench runs at these six anchors for each quad size (18 runs) and the swing in between is interpolated. A candidate that passes the rules is simulated: the op and cg benches at all 26 conditions, the ifbw bench at each corner, and the p1db bench, one deck of four RF levels, at the corner of highest gain, 56 runs in all. Its score is the worst margin over the rows below, each where it is judged. Only a run in which ngspice finds no solution for the candidate's own circuit refuses it. A missing ngspice, bench, model or data file stops the search with an error.

The limits of the specification's rows are read from signoff/mixer.limits.toml, and vce_min, tail_margin and follower_density are the tool's own rules. vce_startup takes the limit of the specification's row.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Judged at
     - Limit
   * - conversion_gain
     - cg bench, transducer gain
     - every condition
     - at least 2 dB
   * - if_bandwidth
     - ifbw bench, -3 dB frequency of the conversion (the equations predict the load node's pole, and the bench's figure corrects them)
     - the three corners
     - at least 8 GHz
   * - ip1db
     - p1db bench, 1 dB point of its level sweep
     - the corner of highest gain
     - at least -12 dBm
   * - core_current
     - op bench, tail current
     - every condition
     - at most 7 mA
   * - vce_min, vce_max
     - op bench, every HBT
     - every condition
     - at least 0.5 V, at most 1.4 V
   * - tail_margin
     - op bench, tail VDS above VDSAT
     - every condition
     - at least 0.1 V
   * - follower_density
     - equations, follower rest current per Nx against the peak-fT density
     - every condition
     - at most 0.5
   * - vce_startup
     - equations, start-up peak of the upper quads and the followers
     - every condition
     - at most 1.4 V

The equations rank candidates by transducer gain, referred to the available power through the RF pair's input impedance from the kit's model (the blocking capacitor and the base feed included), with the switching loss at the simulated swing. Input compression is taken on the chain: at each drive level the RF pair's compression and the followers' compression, at the base swing that the compressed pair leaves them, add in dB. The earlier equation added the two stages' 1 dB powers inversely, as for soft third-order stages, and read 1.3 dB below the p1db bench on the core committed before this change and 1.9 dB below it on a core with an Nx = 2 pair at 18 ohm, with the gain corrected by simulation, because an emitter follower keeps its gain until its current runs out. On the core committed before this change the chain gives -11.46 dBm at fast_cold against -11.40 dBm on the p1db bench, where the inverse sum gave -12.71 dBm.

The warm search sizes every choice of device counts with the equations and simulates the choices in the order of their predicted margin. After each simulation, every figure is corrected by the simulated less the predicted value, at every condition where both exist. The equations give the gain at the three corners only, so a corner's gain is corrected to the least gain simulated among the conditions of its HBT section (slow_hot stands for the slow devices at both temperature ends, both supplies and the crossings with fast passives). Compression is predicted again at the corner's own simulated gain before its correction is taken, so it follows the gain that the core really has (Evaluator.corrections in marginsizer/search.py). Every choice is then ranked again with these corrections, and a choice that was simulated keeps those of its own last simulation. A choice is set aside after three simulated candidates, since its corrected designs by then only trade its rows at the edge of what it can reach. The random search is optuna's TPE sampler from random sizes with a fixed seed. Both stop at the first candidate that meets every row, and both are limited by a count of ngspice runs.

``marginsizer size`` from no sizes file, on a working tree of this change whose follower legs were drawn at a 0.5 um channel (doc/mixer.rst, Room for the wiring; not committed), simulated four candidates and met every row on the fourth (320 ngspice runs, 14.4 minutes on 8 cores). The first three were Nx = 1 RF pairs with four followers. The first missed the gain at the crossing of fast passives and slow devices by 2.9 dB, which the equations do not see until the family correction carries it to slow_hot, and the next two missed by 0.2 to 0.6 dB, so that choice was set aside and the Nx = 2 pair with four followers met on its first try. The same run with the legs' count corrected for their 26 % higher current took another path and had not met after eleven candidates (652 runs, stopped there): Nx = 2 with five followers missed ip1db three times, and Nx = 1 with five and six followers took the rest. The equations read the gain of an Nx = 2 pair about 2 dB high at 8.8 fF (15.7 against 13.6 dB at fast_cold for one such core), and the correction that one choice's simulation gives reaches another choice only as a constant, so the order of the choices after the first simulations decides how soon the search meets. The core of the first run, with its follower current raised to 5.2 mA, its loads lowered to 280 ohm and LO_Q raised to 2.798 V, is the committed one (doc/mixer.rst, Room for the wiring), and ``make size`` keeps it after judging it (134 runs with the polyphase's tables). The start-up rule leaves that core almost no room, since the followers' equation gives 1.3983 V against the bench's 1.3984 V. With the rule as first written, without the 19 mV correction, which refuses that core, a search from no sizes file at 8.8 fF over the 26 conditions (seed 1, ``search.warm_search`` from a script outside the project) simulated eleven candidates in 652 runs (65.7 minutes on 4 jobs) and met none. The first missed the gain at the crossing by 3.4 dB, and the others missed ip1db at fast_cold by 2.4 to 10.3 dB: nine Nx = 1 RF pairs, most with followers at 2.7 to 3.7 mA, and two Nx = 2 pairs at 6 ohm of degeneration. ``marginsizer size --jobs 5`` from no sizes file at commit 50203c3, with the corrected rule, simulated the same first four candidates in the same order and was stopped at 337 runs, since the rule changes no ranking before the follower-bound cores. So the committed sizes file is not yet the one that a search from no sizes file writes. The equations' compression of an Nx = 1 pair with six followers read 8.8 to 9.6 dB above the p1db bench in that run, and a correction that large reaches the other choices only as a constant. We take that to be why the search does not come to the Nx = 2 pair, but it has not been shown.

Benchmark
---------

The benchmark below was not run again on today's benches. One warm search now simulates 56 runs a candidate on the core as drawn, about 6 minutes on 4 jobs (the search of eleven candidates above took 65.7 minutes), and a TPE search of 1200 runs takes about 2 hours at that rate, so five seeds of each can take 20 hours of this machine, which no change so far has had. The table is that of the earlier search.


``python benchmarks/search_runs.py --seeds 1 2 3 4 5 6 7 8 9 10`` at commit ef43809, budget 360 runs, with the search of that commit, which judged each candidate on small circuits of the stack, the gain chain and the switching quads at the three corners (12 runs a candidate) rather than on the core as drawn, on 8 cores with a CI run of the project beside it for the first four minutes. Each search stops at the first core that meets every row. The seed of the warm start only moves the sample points at which the equations rank each choice of device counts.

.. list-table::
   :header-rows: 1

   * - Search
     - Seeds
     - Found a core
     - ngspice runs, least / median / most
     - Minutes, least / median / most
   * - equations (warm start)
     - 1 to 10
     - 10 of 10
     - 12 / 24 / 36
     - 0.52 / 1.03 / 1.64
   * - TPE
     - 1 to 10
     - 7 of 10
     - 36 / 108 / 360
     - 0.16 / 0.46 / 1.56

A TPE search that found nothing within the budget counts as 360 runs. The warm start simulated one to three candidates for every seed. On the mean of the runs TPE needed 7.5 times as many (171.6 against 22.8), and since three TPE searches were cut off by the budget, that ratio is a lower bound. The median ratio is 4.5. TPE also finds a core in a few dozen runs on a lucky seed (36 runs with seed 5), so a single seed says little either way.

In minutes the warm start is still the slower search (1.03 against 0.46 at the median). Before this commit, ranking the forty choices of device counts took 33 s. Profiling showed that the node budget of the stack was worked out four times for every candidate and corner (by the gain, by the load node twice and by the search), and every candidate that beat the best so far was predicted once more in full only to add compression. The model files were already read once. With the budget kept per candidate and corner and compression added on its own, the ranking takes 12 s. Most of what remains is the Nelder-Mead polish of the chosen choice, whose thirty steps each solve the compression of the RF pair and of the followers at three corners (about 0.8 s a step). The small circuits of a candidate simulate in about a second, so TPE's extra runs cost little here. On the extracted mixer, at about 6 s per simulated ns, the count of runs will set the time.

The per-seed figures are printed by the command above.
