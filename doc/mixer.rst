The mixer core
==============

shm_core is the subharmonic core of the 94 GHz downconverter paper, section II.B. The RF enters a degenerated npn13G2 differential pair, whose collector currents feed the emitters of the lower quad (LO_I). The lower quad's collectors feed the emitters of the upper quad (LO_Q), so the two quads switch the RF current by sign(cos) times sign(sin) at 92 GHz and leave a 2 GHz IF across the rppd loads. Differential emitter followers buffer the IF into the 100 ohm differential load. The tail, idle and follower legs are sg13_hv_nmos mirror outputs whose gates, like the RF and LO base biases, are driven by the bias block, bias_dist (doc/bias.rst).

Every device is written by ``marginsizer size`` into the [shm_core] part of design/sizes.toml, one entry each, and ``marginsizer netlist`` writes cells/shm_core.spice from it. The core has no layout until release 4, so signoff judges it on the schematic.

Devices
-------

The committed sizes (design/sizes.toml) are an Nx = 2 RF pair at 0.405 of the peak-fT density of 2.61 mA per Nx = 1 device, 26.3 ohm of degeneration, 280 ohm loads, Nx = 2 quads and Nx = 4 followers sized for 5.2 mA each. The currents that bias_dist's whole units of the reference give them are in doc/bias.rst, The legs. Room for the wiring, below, gives how they were found. The resistances in the table are the kit's rppd formula at typical on the drawn sizes (``bias.rppd_ohm`` at commit b5d3efa).

.. list-table::
   :header-rows: 1

   * - Devices
     - Kind
     - Size
     - Job
   * - CRP, CRN
     - cap_cmim
     - 12 x 12 um, 218 fF
     - RF DC block, about 8 ohm at 94 GHz
   * - RBP, RBN
     - rppd
     - 0.5 x 1.67 um, 1 kohm
     - RF base feed from VRFB
   * - QRP, QRN
     - npn13G2
     - Nx = 2
     - RF pair
   * - REP, REN
     - rppd
     - 16 x 1.35 um, 26.3 ohm
     - degeneration (the model's own emitter resistance adds 28.5 ohm / Nx, 14.3 ohm)
   * - MT
     - sg13_hv_nmos
     - 160 / 1 um, 16 fingers, m = 20
     - tail, 20 units of the mirror
   * - MTK
     - sg13_hv_nmos
     - 10 / 1 um
     - idle current of the stack, about 12 uA, while the base biases come up (doc/bias.rst)
   * - QL1 to QL4, QU1 to QU4
     - npn13G2
     - Nx = 2
     - lower and upper quads
   * - RLP, RLN
     - rppd
     - 5 x 5.12 um, 280 ohm
     - loads
   * - RFC, CFC
     - rppd, cap_cmim
     - 21 x 3.47 um (46 ohm), 46.85 x 46.85 um (3.3 pF)
     - follower collector feed, bypassed
   * - QFP, QFN
     - npn13G2
     - Nx = 4
     - followers
   * - MFP, MFN
     - sg13_hv_nmos
     - 80 / 0.5 um, 8 fingers, m = 20
     - follower legs

The mirror unit has a 1 um channel so that the tail keeps its output resistance at a VDS of only 0.35 V, and it is wide enough to keep the tail above the headroom rule's 0.1 V over VDSAT at every condition (tail_margin in doc/predicted.md). The follower legs use a unit of the same W / L at a 0.5 um channel, which halves their capacitance at the IF outputs. The follower collectors share one node fed through RFC from VCC and bypassed by 3.3 pF, so the IF currents of the two followers cancel there and their VCE stays near 1 V without collapsing with the IF swing (design review, B3). The loads and the feed are drawn at no more than 0.5 mA per um of rppd width, our own rule.

Ports
-----

The DC levels at every condition are bias_dist's equations in doc/predicted.md, and the currents of its legs are in doc/bias.rst, The legs.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
     - DC condition
   * - RFP, RFN
     - in
     - 94 GHz RF
     - blocked inside by CRP and CRN; the benches drive them from a 100 ohm differential source at 0 V
   * - LOIP, LOIN
     - in
     - LO_I at the lower quad bases, from lo_polyphase IP and IN
     - VCC minus 1.15 V from LOI of bias_dist, the LO common mode through the polyphase's series resistors
   * - LOQP, LOQN
     - in
     - LO_Q at the upper quad bases, from lo_polyphase QP and QN
     - VCC minus 0.50 V from LOQ of bias_dist through VBQ and the polyphase's shunt resistors
   * - IFP, IFN
     - out
     - 2 GHz IF at the follower emitters
     - one follower VBE below the IF load nodes, which sit 0.59 V (280 ohm times 2.11 mA) below VCC; AC-coupled into 50 ohm per side in the benches
   * - VRFB
     - in
     - RF base bias
     - from bias_dist's VBE replica, which puts the tail drain at 0.35 V at typical; it feeds each RF base its current through 1 kohm
   * - VGT
     - in
     - tail gate
     - gate of a diode of 5 mirror units in bias_dist
   * - VGK
     - in
     - idle device gate
     - gate of a 10 / 1 um diode in bias_dist
   * - VGF
     - in
     - follower leg gates
     - gate of a diode of 4 follower units (80 / 0.5 um) in bias_dist
   * - VCC
     - supply
     - 3.3 V
     - 15.74 to 19.01 mA at the three corners with bias_dist (total_current, Corner table)
   * - VSS
     - supply
     - ground and substrate
     -

Every mixer bench biases the core from bias_dist with every enable high, and its spare legs feed diode-connected sg13_hv_pmos loads on a supply of their own. The iq bench, which loads the polyphase with the core's quads alone, takes their size, current and bias levels from benches/quad_load.spice, which ``marginsizer netlist`` writes from the sizes file.

Operating point
---------------

doc/predicted.md, which ``make size`` writes with the sizes file, gives the committed core's operating point at every condition: core current, tail margin and the least and largest VCE from the op bench (shm_core), and the reference, leg currents, VRFB, LO_Q and LO_I from bias_dist's equations (bias_dist). The supply current with bias_dist is the VCC row above. The core follows bias_dist's reference, so its current moves with the rppd corner (doc/bias.rst).

LO swing
--------

The polyphase is loaded by the core's own quads in every bench. With Nx = 2 quads, the extracted lo_polyphase leaves about half of the 0.2 V per side that the first estimates assumed at the quad bases for 0 dBm of LO (row lo_swing, Corner table). The search takes the swing of each corner from the iq bench loaded by each candidate's quads, and the equations work at that swing. The row has no limit, because conversion_gain judges whether the swing suffices (second review, case 2; revised review, R5).

Sizing
------

A candidate is judged on the core as the tool would draw it, through lo_polyphase, with a wiring allowance of 8.8 fF to ground at every high-frequency node (RF pair collectors, quad emitters, load nodes and the four LO bases). The allowance is a bench-side file of capacitors on the core instance's nodes (xdut.c1 and so on), so the candidate's shm_core holds kit devices only, as every cell in cells/ must (tests/test_cells.py). Every signal net of the extracted lo_polyphase carries 4.3 to 4.4 fF, and the core's own nets will be longer, so the allowance holds twice that back for the core's wiring until its layout exists. The op and cg benches run at the three corners, at every crossing of the supply and temperature limits and at the eleven corner crossings of marginsizer/kit.py (26 conditions), the ifbw bench at each corner, and the p1db bench (-30 to -6 dBm) at the corner of highest gain. The committed core and how it was found are in Room for the wiring, below. With the allowance its least margins are ip1db at fast_cold (0.16 dB), the gain at the crossing of fast passives and slow devices at 85 C and 3.135 V (0.10 dB) and the IF bandwidth at slow_hot (0.99 GHz).

Gain and compression pull against each other across the corners. The conversion gain spans 4.25 dB (slow_hot, 85 C, 3.135 V) to 11.37 dB on the schematic (clean-clone CI run at commit 45d78ed). The rppd degeneration makes the gain follow R_L / R_E, so the rppd corner cancels, and the spread comes from the HBT corner and temperature. bias_dist's tail follows 1 / R and hardly moves with temperature (3.65 to 4.31 mA over the range), with the tail a little higher where rppd is low, at fast_cold, where compression is tightest. The polyphase's balance moves from 38.6 GHz at slow_hot to 55.5 GHz at fast_cold, which leaves I and Q 1.6 dB apart at both (schematic, iq bench with the core's quads), and the smaller of the two swings sets the switching loss at slow_hot, the corner of least gain. The polyphase itself is still sized against the load of the specification input (two Nx = 1 bases at 1.25 mA). Against the chosen Nx = 2 quads the equations put its best R at 72 ohm instead of 100 ohm, for 3 % more swing (0.26 dB), so the signed-off network was kept.

The IF bandwidth is not set by the load node. The equations put its pole at 20.6 to 27.4 GHz with the search's wiring allowance (doc/predicted.md), while on the schematic the conversion falls 3 dB well below it (if_bandwidth, Corner table), because the RF tones of the higher IF frequencies sit higher above 94 GHz, where the RF pair and its input give less current, and the IF path from the quad emitters adds its own roll-off. The equations still predict the pole, and the search corrects them by the ifbw bench's figure.

Room for the wiring
~~~~~~~~~~~~~~~~~~~

The core signed at commit c2d5f1e (an Nx = 1 RF pair at the peak-fT density, 4 ohm of degeneration, 217 ohm loads, Nx = 6 followers at 6 mA) had the least gain at the crossing of fast passives and slow devices at 85 C and 3.135 V. A probe outside the project (not committed; its bench is its own) measured 1.42 dB there without wiring and 0.02 dB with 8.8 fF per node, about 0.17 dB per fF, and the IF bandwidth at slow_hot fell to 7.44 GHz. So the doubled allowance needed about 2 dB of gain at the slow end and 0.6 GHz of bandwidth, while ip1db at fast_cold, the corner of most gain, had 0.5 dB to give. The levers below were weighed at 8.8 fF per node. Figures marked probe are that probe's, the others come from the search's own benches (``marginsizer.search.Evaluator`` on the working tree of this change).

.. list-table::
   :header-rows: 1

   * - Lever
     - What it moved
     - Taken
   * - RF pair of Nx = 2 at about 0.4 of the peak-fT density
     - The internal emitter resistance is 28.5 ohm / Nx, so the same tail current gives more transconductance: 2.2 to 2.6 dB more gain at slow_hot and at the crossing (probe), with compression below -14 dBm at fast_cold until degeneration takes some back.
     - 4.2 mA of tail
   * - rppd degeneration of 18 to 26 ohm with the Nx = 2 pair
     - The gain then follows R_L / R_E, both rppd, so the low rppd of the crossing costs less. With 316 ohm loads and 26 ohm the crossing keeps 3.1 dB and fast_cold compresses at -11.9 dBm. The probe's best point (320 ohm loads, Nx = 6 followers) had 4.2 dB and -11.95 dBm at 18 ohm, and 3.6 dB and -11.1 dBm at 24 ohm.
     - 26 ohm
   * - follower legs (and their diode in bias_dist) at a 0.5 um channel
     - Most of the bandwidth lost at slow_hot was in the follower stage, in the capacitance of its current-sink legs. The 80 / 0.5 um unit of the same W / L halves it: 7.44 to 10.02 GHz at slow_hot (probe). The legs then sit about 1 V above their diode and run 21 to 31 % above its share (benches/check_bias.sp), which the tool counts when it sets their number (``cells.FOLLOWER_OUTPUT_RATIO``).
     - yes
   * - loads of 280 ohm with LO_Q at VCC minus 0.55 V
     - More gain at every corner, less bandwidth, and a lower upper-quad emitter that LO_Q follows down to keep every VCE above 0.5 V. The search's core had 316 ohm, and its start-up peak reached 1.42 V at fast_cold and 1.47 V at slow_hot, -40 C and 3.465 V (a sign-off run of that core, not committed). 280 ohm gave up about 1 dB of gain to lower the load drop from 0.67 to 0.59 V (Start-up peak, below).
     - 280 ohm, LO_Q at 2.798 V
   * - follower current
     - Compression at fast_cold is the followers'. At 4.93 mA the core compressed at -12.01 dBm with 8.8 fF, at 5.2 mA at -11.94 dBm, while each step of current costs bandwidth at slow_hot (8.50 to 8.42 GHz).
     - 5.2 mA
   * - the polyphase's balance (C 15 % smaller or R 20 % smaller)
     - 0.2 dB more at slow_hot, about as much less at the crossing, whose fast passives balance it at 55.6 GHz (probe).
     - no
   * - quads of Nx = 1 or Nx = 3
     - Nx = 3 upper quads gave 0.14 dB at slow_hot and cost compression and bandwidth (probe). Nx = 1 halves the LO load, but every search candidate with Nx = 1 quads scored below Nx = 2.
     - no
   * - a larger tail (m = 16 of a smaller unit) or an LO buffer
     - The tail moved the gain by less than 0.5 dB and took compression and bandwidth (probe). An LO buffer ahead of the polyphase would give the slow end more swing, where the gain moves about 1 dB per dB of LO, but it is a new block, and the levers above reached the doubled allowance without it.
     - no

The committed core takes the first five levers: an Nx = 2 RF pair at 0.405 of the peak-fT density (4.2 mA of tail), 26.3 ohm of degeneration, 280 ohm loads, Nx = 2 quads, Nx = 4 followers at 5.2 mA on legs of the 80 / 0.5 um unit, and LO_Q at 2.798 V. With 8.8 fF per node it meets every row at all 26 conditions of the search. The least gain is 2.10 dB at the crossing of fast passives and slow devices at 85 C and 3.135 V, the IF bandwidth at slow_hot is 8.99 GHz and ip1db at fast_cold is -11.84 dBm (``make size`` judging that core, 134 ngspice runs in 3.9 minutes on 8 cores, doc/predicted.md). It came from ``marginsizer size`` from no sizes file, which met every row after four candidates (320 ngspice runs, 14.4 minutes on 8 cores) with 316 ohm loads, 4.93 mA of follower current and LO_Q at 2.748 V. The follower current, the loads and LO_Q were then set by hand, for the reasons below.

Start-up peak
~~~~~~~~~~~~~

The start-up bench held the first two tries of this core back, and its peaks come from two places. When the tail comes on, the upper quads conduct while their loads are still at VCC, at VCE = VCC - 2 I R_L - LO_Q + VBE(I), which peaks at a few tens of uA, where VT / I = 2 R_L. The followers peak later. The tail pulls the load nodes down by about 0.58 V within 5 ns, while the 1 nF IF coupling holds the emitters, so the followers are cut off for about 100 ns while their legs discharge it, and their collector feed rises to VCC. Each follower comes on again at VCE = VCC - 2 I R_FC - V_load + VBE(I), about the load drop plus a VBE at 0.2 mA. The table gives the peaks at slow_hot, -40 C and 3.465 V, where both are highest (``signoff run signoff/mixer.toml`` on working trees, not committed, and the start-up records read again for each device).

.. list-table::
   :header-rows: 1

   * - Try
     - Upper quads
     - Followers
     - vce_startup_range
   * - 316 ohm loads, 4.93 mA followers, LO_Q 2.748 V on a string of four units
     - about 1.47 V
     -
     - 1.47 V, and 1.42 V at fast_cold (vce_startup)
   * - 280 ohm loads, 5.2 mA followers, LO_Q 2.748 V on a string of four units
     - 1.4567 V
     - 1.3984 V
     - 1.4567 V
   * - as above with LO_Q at 2.798 V on a string of six units (committed)
     - 1.3589 V
     - 1.3984 V
     - 1.3984 V
   * - the core signed at commit c2d5f1e
     - 1.258 V
     - 1.3665 V
     - 1.3665 V

The quads' peak was partly the bias block's. LO_Q comes up with the reference, 100 ns before the tail, through its string resistor (2.6 kohm at four units) into the 8.4 pF bypass, and at that time constant it was still 47 mV short of its level when the tail came on. bias_dist now draws the LO_Q string with enough units that it settles to within 5 mV in that time (``bias.lo_q_string_units``), six for this core, and LO_Q sits 50 mV higher, taken from the upper quads' VCE at the operating point, which had room to give (the least VCE of any HBT stays at 0.60 V). The followers' peak follows the load drop alone, and 280 ohm leaves it 1.6 mV under the 1.4 V limit. The drop is 0.575 V there, so 20 mV of room takes loads about 10 ohm lower, and with the gain close to R_L / R_E that costs about 0.3 dB at the crossing, which the doubled allowance does not leave (2.10 dB against 2 dB). A try with 266 ohm loads, 22 ohm of degeneration and Nx = 5 followers at 5.6 mA kept 2.43 dB there but compressed at -13.23 dBm at fast_cold (``marginsizer.search.Evaluator`` at 8.8 fF, 74 runs, not committed). So the committed core stands at the edge of three rows at once with the doubled allowance: the gain at the crossing, ip1db at fast_cold and the followers' start-up peak. The search now holds both start-up peaks as a rule of its equations (doc/sizing_tool.rst).

Corner table
------------

``.ci/run`` on a clean clone of commit 45d78ed held to two cores (``taskset -c 0,1``), on the schematics of shm_core and bias_dist and the extracted lo_polyphase, with every bench biased by bias_dist (build/signoff/mixer/spec/table.md of that run):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range
   * - conversion_gain
     - at least 2 dB
     - 4.37 dB
     - slow_hot
     - 4.37 to 11.34 dB
   * - conversion_gain_range (own row)
     - at least 2 dB
     - 4.25 dB
     - slow_hot, 85 C, 3.135 V
     - 4.25 to 11.37 dB
   * - if_bandwidth
     - at least 8 GHz
     - 10.26 GHz
     - slow_hot
     - 10.26 to 16.11 GHz
   * - ip1db
     - at least -12 dBm
     - -11.53 dBm
     - fast_cold
     - -11.53 to -9.34 dBm
   * - ip1db_range (own row)
     - at least -12 dBm
     - -11.60 dBm
     - fast_cold, -40 C, 3.135 V
     - -11.60 to -9.29 dBm
   * - core_current
     - at most 7 mA
     - 4.31 mA
     - fast_cold, -40 C, 3.465 V
     - 3.65 to 4.31 mA
   * - vce_max
     - at most 1.4 V
     - 1.17 V
     - fast_cold, 85 C, 3.465 V
     - 0.924 to 1.17 V
   * - vce_peak
     - at most 1.4 V
     - 1.17 V
     - fast_cold
     - 1.04 to 1.17 V
   * - vce_peak_range (own row)
     - at most 1.4 V
     - 1.36 V
     - fast_cold, 85 C, 3.465 V
     - 1.05 to 1.36 V
   * - vce_min (own row)
     - at least 0.5 V
     - 0.602 V
     - slow_hot, -40 C, 3.135 V
     - 0.602 to 0.701 V
   * - phase_error
     - at most 5 deg
     - 0.748 deg
     - slow_hot
     - 0.265 to 0.748 deg
   * - lo_swing (stretch)
     - measured
     - 102.7 mV
     - slow_hot
     - 102.7 to 126.2 mV
   * - lo_swing_range (stretch, own row)
     - measured
     - 102.6 mV
     - slow_hot, 85 C, 3.465 V
     - 102.6 to 126.5 mV
   * - total_current (stretch)
     - measured
     - 15.74 mA
     - slow_hot
     - 15.74 to 19.01 mA
   * - lo2_leakage (stretch)
     - measured
     - -134.2 dBm
     - slow_hot
     - -134.2 to -115.1 dBm
   * - nf_dsb (stretch, typical only)
     - measured
     - 13.29 dB
     - typical
     - one run

Every row that the core alone can show is met on the schematic. The least room is in ip1db (0.47 dB at fast_cold and 0.40 dB at -40 C and 3.135 V) and vce_peak_range (0.04 V), while the conversion gain has 2.25 dB and the IF bandwidth 2.26 GHz for the wiring of release 4 (Room for the wiring, above, with 8.8 fF per node). The start-up and power-down rows are in doc/bias.rst. The extracted item of every row above stays on signoff/pending until the core and the bias block are laid out. The LO leakage is that of a perfectly matched schematic, and its cross-check below is a listed miss.

Noise
-----

The noise bench (benches/noise.sp) gives the double-sideband noise figure at typical, the only corner of the nf_dsb row. ngspice has no periodic noise analysis, so the bench runs a transient with noise sources of its own on a copy of the core, shm_core_noise, which ``marginsizer netlist`` writes into benches/ from the sizes file. In that copy every npn13G2 carries collector and base shot noise of 2qI that follows its instantaneous current, through ammeters in series, and the thermal noise of its base and emitter resistances at its design current as one voltage in series with its base. Every rppd of the core carries its thermal noise, and so do the 50 ohm resistors of the RF and LO sources. The polyphase's resistors, the MOS legs and the HBTs' collector resistances are left quiet.

Each run settles for 1 ns and then records 10 ns at the 0.5 ps step, once with every source and once with the RF source's alone, and the post-script takes the ratio of the IF output noise averaged over 0.5 to 4 GHz (35 bins). The unit sources are held for one step, so they stay white far past the 92 GHz and 184 GHz that the LO folds down to the IF. The sources are ngspice trrandom sources, whose Gaussian sequence the seed fixes: signoff gives every run its own seed (.option seed) and refuses a deck that sets one, so the bench sets none, and the static cross-check runs setseed 11 before its transient. trnoise would draw anew on every run whatever the seed. One run of the deck takes about 8 minutes of one core on a two-core machine.

Sign-off gave 13.36 dB at commit 20ae291 and again at commit eccf6df with the earlier 0.25 ps step, and 13.65 dB at the 0.5 ps step (``signoff run signoff/mixer.toml`` at commit 192986e), which halves the bench's cost. The two steps draw other sequences from the same seed, and a mean over 35 bins spreads by about 0.7 dB from one sequence to the next, so the 0.29 dB between them is within that spread. Copies of the sign-off's deck at commit eccf6df, run by hand and not committed, showed the rest: the two records of the 0.25 ps deck run as two processes gave 13.362 dB again, so the records may also be split without moving the figure, and 6 ns records moved it to 13.05 dB at 0.25 ps and to 14.42 dB at 0.5 ps, which is why the record was kept at 10 ns.

On the static case, with the LO held in one state, the transient's output noise over 0.5 to 10 GHz reads 0.57 dB above ngspice's .noise of the real core at the 0.5 ps step, within the 1 dB asked. At 0.25 ps it read 1.25 dB above, a listed miss until then. The transient lumps each HBT's base and emitter resistances at its design current, and .noise models them inside the device.

Cross-checks
------------

Each figure that signoff does not re-simulate is held against a second estimate at one point. The cross-checks in tests/crosscheck run after ``make signoff`` (``make crosscheck``): each reads its bench figure from the values and run folders of that sign-off (build/signoff/mixer/report.json and spec/values.csv) and simulates only its second estimate, so no bench runs twice in CI. They take the cells from the run's own cells.spice, not from cells/. The second estimates take their devices from design/sizes.toml, so they refuse a sizes file that differs from the core the run drew, and signoff must run again after a change of the sizes. A missing report, row, condition or printed figure fails the cross-check, and so does a value or printed figure that is not a finite number. The figures below are from ``make crosscheck`` after ``signoff run signoff/mixer.toml`` at commit 192986e, with the extracted lo_polyphase, but those of the gain and the LO leakage, which are from the sign-off of commit 45d78ed, and those of the RF source's noise and the peak VCE's window, from the sign-off of commit d6d6156. Only the gain and the LO leakage are of the committed core; the others are of the core before it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second estimate
     - Tolerance
   * - core_ma, typical
     - 4.883 mA (tail drain current)
     - 4.858 mA in the four upper-quad collectors, which reach the loads, on the op bench's own deck
     - 2 %
   * - gain_db, typical
     - 8.16 dB (sign-off of commit 45d78ed)
     - 7.82 dB from the RF pair's .ac current at 94 GHz with the quads held static (14.2 mA for 1 V of source), times 2/pi, times R_L (280 ohm), times the follower's .ac gain (0.712), less the 3.32 dB that the two quads lose in converting a 94 GHz tone to the 2 GHz IF, each at the swing of its own side in the iq bench of the same sign-off (119.2 mV of LO_I, 131.3 mV of LO_Q). The cg record with its IF halved or doubled reads 2.14 or 14.18 dB, and both fail
     - 1.5 dB
   * - f3db_ghz, typical
     - 10.40 GHz
     - 10.63 GHz from the product of two .ac runs with the LO held static: the RF pair's current at twice the LO + f, and the IF path from the quad emitters to the output at f
     - 10 %
   * - ip1db, fast_cold
     - -11.40 dBm from the p1db levels
     - -12.72 dBm from the compression equation at the 123 mV swing of the sign-off
     - 1.5 dB
   * - small-signal gain of the p1db sweep, typical (consistency check, not a second estimate)
     - 7.3073 dB at its -30 dBm level
     - the cg bench's gain_db, 7.3073 dB
     - 0.2 dB
   * - vce_peak_v, fast_cold, 85 C, 3.465 V (worst of vce_peak_range)
     - 1.3649 V in the RF pair
     - the same from the node voltages that the run wrote, each HBT's collector and emitter found from the netlists of the run's cells, over the last IF period found again from the record's stop time and the deck's RF and LO frequencies
     - 1 mV
   * - RF source noise of the noise bench, typical (the reference of nf_dsb)
     - 3.29e-22 and 3.24e-22 A^2/Hz on the two sides over 0.5 to 200 GHz, from the bench's own source lines run alone for 40 ns
     - 4kT/R of 50 ohm at the run's 27 C, 3.315e-22 A^2/Hz
     - 0.5 dB
   * - static output noise, typical
     - 1.06e-16 V^2/Hz from the transient noise sources
     - 9.32e-17 V^2/Hz from .noise, 0.57 dB apart
     - 1 dB
   * - lo2_leak_dbm, typical, one base fed 1 mV high (listed miss)
     - -69.8 dBm for 17.8 uA of RF pair imbalance (sign-off of commit 45d78ed)
     - -64.6 dBm from (4/pi) times the imbalance, less the 4.01 dB switching loss at the swing of the run's polyphase, times the load node's 68 ohm and the follower's 0.27 at 92 GHz; the 5.2 dB between them is also held between 4.5 and 7.5 dB, so a further error fails
     - 3 dB

The power-down, start-up and bias figures are in doc/bias.rst.

ip1db's second estimate is the compression equation, held to the p1db bench at fast_cold, the corner of highest gain where the search runs that bench. The small-signal gain of the sweep against the cg bench is only a consistency check. It shows that the sweep starts from the circuit and source of the gain row, but both benches read the gain with the same coherent code, so an error that both share, such as a wrong load drawn in both decks, passes it.

nf_dsb is the output noise over that of the RF source alone, so the source's own noise is the noise figure's reference. Its cross-check runs the lines of the signed-off deck that draw the RF source, without the core, and holds each side's noise current to 4kT/R of the 50 ohm at the run's temperature. The static noise case keeps its own copy of the source, so it cannot catch an error in the bench's. With the bench's source noise taken over 25 ohm instead of 50, which doubles the noise power that nf_dsb is referred to, the sides read 2.98 and 2.91 dB high, and a test plants this change in a copy of the deck and holds the cross-check to fail on it.

vce_peak counts every level up to -12 dBm over its last IF period and leaves out the first nanosecond, where the bench starts the LO and the RF at full amplitude from the operating point. At fast_cold, 85 C and 3.465 V the RF pair of the -12 dBm record peaks there at 1.4348 V, against 1.3649 V over the last IF period. The peak comes from the LO's step, not from the RF. On copies of that run's deck, run by hand and not committed, the RF pair peaked at 1.3647 V with the RF stepped to -12 dBm after the LO had run for 1 ns, at 1.3649 V with the RF on from the start and the LO brought up over 50 ps (about two LO periods), and at 1.3767 V with the LO stepped on and no RF. With the LO stepped on within 1 ps and the RF at -12 dBm it read 1.4336 V, which is the only case found above the 1.4 V limit. The cross-check finds the last IF period on its own and prints the peak with the settling too, and its test shows that a window reaching into the settling reads 1.4348 V and fails.

The leakage estimate reads 5.2 dB high on the sign-off of commit 45d78ed and read 5.5 dB high on that of commit d6d6156. On the core of d6d6156 the follower agreed with it (0.185 from the load nodes to the output in the bench, 0.191 alone), so the load nodes carry about half the 2 x LO current that the switching circuit and the load node's impedance predict, and the cause is not found yet. A factor of 2 in voltage moves the gain by 6 dB, and gain referred to the delivered power or to the pin voltage rather than the available power is 5 to 6 dB off (design review, O3), so the 1.5 dB tolerance catches either.

The second estimate of the gain reads 0.34 dB low on the sign-off of commit 45d78ed (``pytest tests/crosscheck/test_mixer_benches.py -k gain`` after it). Its conversion loss comes from the switching circuit driven the way the mixer converts: a 94 GHz current in place of the RF pair, the product read at the 2 GHz IF, and each quad at the swing of its own side in the iq bench. The LO2 leak reads the same circuit with a DC imbalance, the product at 92 GHz and both quads at the smaller I swing. That reading gives 4.01 dB instead of 3.32 dB, and with it the gain's estimate read 7.13 dB, 1.03 dB low and only 0.47 dB inside the tolerance. Of the 0.69 dB, the product read at 92 GHz instead of at the IF is 0.43 dB, and the I/Q amplitude imbalance at the quad bases (the Q sides are 0.84 dB above the I sides) is the other 0.26 dB.

Probes in a copy of that sign-off's typical cg deck, run by hand and not committed, show what the estimate still leaves out. These four terms add up to the 0.34 dB:

- The RF pair gives the quads 13.4 mA for 1 V of source, 0.53 dB less than the 14.2 mA it gives held collectors.
- The follower alone reads 0.712 at 2 GHz, 0.59 dB below the 0.762 it gives in the core. Its leg's gate line VGF moves by 0.083 V for 1 V at the base, while in the core the two sides swing in opposite senses and hold VGF still. With VGF held by 1 uF in a copy of the follower's deck, the follower alone reads 0.763.
- The quads switch at 129.9 mV of LO_I and 143.1 mV of LO_Q, 0.75 dB above the iq bench's .ac swing, and the core's conversion loses 2.99 dB against the estimate's 3.32 dB.
- The load nodes present 278.0 ohm at 2 GHz against the 279.9 ohm of the kit's formula, 0.06 dB.

Crossings
---------

``make crossings`` (benches/crossings.py, the crossings in marginsizer/kit.py) at commit eae2d3e runs the iq bench on the extracted polyphase, the op and cg benches on the core and bias_dist's startup and pd benches at the crossings of the operating range, outside CI. The design is the one signed at 20ae291. Devices are the MOS process with the HBT section of the same speed:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conversion gain (dB)
     - Core current (mA)
     - Smallest VCE (V)
     - Largest VCE (V)
     - Tail above VDSAT (V)
     - LO swing (mV)
   * - slow and cold (ss, wcs, -40 C, 3.135 V)
     - 6.35
     - 4.59
     - 0.655
     - 0.989
     - 0.190
     - 108
   * - fast and hot (ff, bcs, 85 C, 3.135 V)
     - 8.05
     - 5.14
     - 0.683
     - 0.887
     - 0.128
     - 120
   * - slow passives, fast devices (27 C, 3.3 V)
     - 10.60
     - 4.08
     - 0.678
     - 1.077
     - 0.159
     - 111
   * - fast passives, slow devices (27 C, 3.3 V)
     - 2.84
     - 5.69
     - 0.770
     - 0.951
     - 0.149
     - 115
   * - fast passives, slow devices (85 C, 3.465 V)
     - 1.30
     - 5.69
     - 0.750
     - 0.946
     - 0.115
     - 114
   * - fast passives, slow devices (85 C, 3.135 V)
     - 1.08
     - 5.25
     - 0.656
     - 0.893
     - 0.116
     - 111
   * - fast rppd, slow cap_cmim, slow devices (85 C, 3.465 V)
     - 1.16
     - 5.69
     - 0.750
     - 0.946
     - 0.115
     - 112
   * - slow rppd, fast cap_cmim, slow devices (85 C, 3.465 V)
     - 3.45
     - 4.54
     - 0.725
     - 1.050
     - 0.119
     - 113
   * - typical passives, slow devices (85 C, 3.465 V)
     - 2.48
     - 5.08
     - 0.734
     - 1.002
     - 0.117
     - 112

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up (ns)
     - Start-up VCE (V)
     - Power-down current (uA)
     - Power-down VCB (V)
   * - slow and cold
     - 170.6
     - 1.359
     - 0.0000
     - 3.135
   * - fast and hot
     - 169.4
     - 1.190
     - 0.0167
     - 3.135
   * - slow passives, fast devices
     - 170.4
     - 1.234
     - 0.0012
     - 3.300
   * - fast passives, slow devices (27 C)
     - 168.8
     - 1.313
     - 0.0001
     - 3.300
   * - fast passives, slow devices (85 C, 3.465 V)
     - 169.3
     - 1.257
     - 0.0024
     - 3.465
   * - fast passives, slow devices (85 C, 3.135 V)
     - 169.6
     - 1.215
     - 0.0023
     - 3.135
   * - fast rppd only (85 C, 3.465 V)
     - 169.3
     - 1.267
     - 0.0024
     - 3.465
   * - fast cap_cmim only (85 C, 3.465 V)
     - 170.5
     - 1.247
     - 0.0024
     - 3.465
   * - typical passives (85 C, 3.465 V)
     - 169.9
     - 1.263
     - 0.0024
     - 3.465

Low rppd with slow devices at 85 C breaks conversion_gain: 1.30 dB at 3.465 V and 1.08 dB at 3.135 V against 2 dB. Every other row holds at every crossing. The loss follows rppd and not cap_cmim (1.16 dB with rppd alone fast, 3.45 dB with cap_cmim alone fast). The loads, the base feeds and the reference resistor are all rppd, and the tail rises with 1 / R (4.54 to 5.69 mA), but the gain follows the load resistance alone: the kit's rppd sheet is 234 ohm at bcs and 286 ohm at wcs, 1.74 dB in the load, and the gain moves 2.03 dB between the two rows that differ only in rppd (1.16 dB here, and 3.19 dB for conversion_gain_range at slow_hot, 85 C, 3.465 V in the clean-clone CI run at commit b3b0ac2). The 25 % more tail current buys no gain at 94 GHz. With typical passives the slow devices at 85 C still give 2.48 dB. At 27 C the same crossing gives 2.84 dB, 0.48 dB less than with the earlier stand-in bias (3.32 dB at commit 01af959).

The core signed at commit c2d5f1e did not mend this crossing. The committed core does, with an rppd degeneration that makes the gain follow R_L / R_E (Room for the wiring, above), and tests/test_crossings.py now holds the conversion gain at the three crossings of fast rppd with slow devices at 85 C as a gate on every CI run. On the committed core's schematic they gave 3.54, 3.32 and 3.44 dB (``pytest tests/test_crossings.py`` on the working tree of this change).

``make crossings`` at commit 2c5164d, on the same design, also runs the ifbw and p1db benches, at two more crossings of slow passives with fast devices (-40 C and 3.135 V, 85 C and 3.465 V):

.. list-table::
   :header-rows: 1

   * - Crossing
     - IF bandwidth (GHz)
     - ip1db (dBm)
     - Peak VCE up to -12 dBm (V)
   * - slow and cold
     - 9.22
     - -10.60
     - 1.096 (QFN)
   * - fast and hot
     - 11.58
     - -10.92
     - 1.054 (QRP)
   * - slow passives, fast devices (27 C, 3.3 V)
     - 11.16
     - -15.65
     - 1.222 (QRP)
   * - slow passives, fast devices (-40 C, 3.135 V)
     - 12.11
     - -17.85
     - 1.114 (QFN)
   * - slow passives, fast devices (85 C, 3.465 V)
     - 10.48
     - -13.36
     - 1.439 (QRP)
   * - fast passives, slow devices (27 C, 3.3 V)
     - 9.57
     - -8.64
     - 1.025 (QFN)
   * - fast passives, slow devices (85 C, 3.465 V)
     - 9.11
     - -6.99
     - 1.079 (QRP)
   * - fast passives, slow devices (85 C, 3.135 V)
     - 8.80
     - -10.13
     - 0.971 (QL3)
   * - fast rppd only (85 C, 3.465 V)
     - 9.14
     - -6.98
     - 1.062 (QRP)
   * - fast cap_cmim only (85 C, 3.465 V)
     - 8.31
     - -8.50
     - 1.177 (QRP)
   * - typical passives (85 C, 3.465 V)
     - 8.70
     - -7.79
     - 1.123 (QRP)

Slow passives with fast devices break two rows that the corners meet. Slow rppd raises the loads and lowers bias_dist's reference, so the gain rises while the tail and the follower currents fall, and the chain compresses at -13.4 to -17.9 dBm against the -12 dBm of ip1db. At 85 C and 3.465 V the RF pair's VCE over the compression sweep also reaches 1.439 V, past the 1.4 V of vce_peak. The p1db bench interpolates between -30 and -12 dBm in dBm here, which puts these points lower than they lie, but every one of them is below -12 dBm, one of its levels. Both are listed misses in tests/test_crossings.py (-40 C and 3.135 V for ip1db, 85 C and 3.465 V for vce_peak). The start-up and power-down rows hold at the two new crossings too (1.295 and 1.292 V, 0.0002 and 0.0186 uA).

The committed core at the crossings, from ``benches/crossings.py`` on the tree of commit 50203c3 (the cells of 45d78ed), outside CI, on the schematic without the wiring allowance:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - IF bandwidth (GHz)
     - ip1db (dBm)
     - Peak VCE up to -12 dBm (V)
     - Start-up VCE (V)
   * - slow_cold
     - 7.77
     - 11.17
     - -10.62
     - 1.176
     - 1.393
   * - fast_hot
     - 8.39
     - 14.08
     - -10.88
     - 1.054
     - 1.225
   * - slow_passives_fast_devices
     - 10.26
     - 13.50
     - -14.63
     - 1.214
     - 1.251
   * - fast_passives_slow_devices
     - 5.08
     - 11.75
     - -8.37
     - 1.124
     - 1.361
   * - fast_passives_slow_devices_hot
     - 3.54
     - 11.30
     - -7.99
     - 1.063
     - 1.308
   * - fast_passives_slow_devices_hot_low_supply
     - 3.32
     - 11.00
     - -8.22
     - 1.060
     - 1.277
   * - fast_resistors_slow_devices_hot
     - 3.44
     - 11.35
     - -8.02
     - 1.062
     - 1.308
   * - fast_capacitors_slow_devices_hot
     - 4.67
     - 10.30
     - -9.25
     - 1.159
     - 1.270
   * - slow_devices_hot
     - 4.19
     - 10.78
     - -8.63
     - 1.101
     - 1.289
   * - slow_passives_fast_devices_cold
     - 11.83
     - 14.20
     - -17.12
     - 1.135
     - 1.321
   * - slow_passives_fast_devices_hot
     - 8.73
     - 12.90
     - -12.17
     - 1.433
     - 1.267

The gain at fast rppd with slow devices now holds with 1.3 to 1.5 dB of room, and no crossing breaks the start-up rows (1.393 V at worst, slow_cold). Slow passives with fast devices still break ip1db (-12.17 to -17.12 dBm, and -14.63 dBm at 27 C and 3.3 V) and, at 85 C and 3.465 V, vce_peak (1.433 V in the RF pair). The search judges ip1db at the corner of highest gain only, so it does not see these crossings, and they stay listed misses in tests/test_crossings.py and on plan:study:crossings.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - tail channel shortened from 1 um to 0.45 um
     - tests/faults/tail_shorter_channel.patch
     - core_current/schematic: 8.3 to 16.0 mA over the operating range
   * - tail narrowed to a quarter
     - tests/faults/tail_narrowed.patch
     - conversion_gain/schematic: -2.7 dB at slow_hot

Both figures are from ``signoff run signoff/mixer.toml`` at commit 01af959.
