The bias block
==============

bias_dist is the mixer's own bias. A self-biased threshold reference sets one current, and sg13_hv_pmos and sg13_hv_nmos mirrors copy it into every leg: the reference diodes of the core's tail and follower mirrors, a VBE replica for the RF base, two resistor strings for the LO_Q and LO_I base biases, a small idle current for the stack, and two spare sinks for the LNA of the next release. Three enables switch the block in three steps, and in this release the benches drive them from bench sources at the edges the sequencer will use.

.. list-table::
   :header-rows: 1

   * - Enable
     - Brings up
   * - EN_REF
     - the reference and LO_Q
   * - EN_BASE
     - VRFB, LO_I, the followers and, about 50 ns later, the stack's idle current
   * - EN_TAIL
     - the tail and the spare LNA legs

Every base bias is up before the tail (design review, L5). The order inside the first two steps is not the plan's grouping by kind, and the reason is in the section on power-up below.

``marginsizer size`` sizes the block for the chosen core and writes every device into the [bias_dist] part of design/sizes.toml, each with its nets, and ``marginsizer netlist`` writes cells/bias_dist.spice from it. Only kit devices are inside. The block has no layout until release 4, so signoff judges it on the schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Enabled
     - Disabled
   * - EN_REF, EN_BASE, EN_TAIL
     - in
     - 3.3 V
     - 0 V; each drives its own inverter, so the input draws no current
   * - VRFB
     - out
     - RF base bias from the VBE replica
     - held at VSS through 260 to 470 ohm (EN_BASE low)
   * - LOQ
     - out
     - upper quad base bias, VCC minus 0.50 V
     - held at VSS through 260 to 470 ohm, its string cut from VCC (EN_REF low)
   * - LOI
     - out
     - lower quad base bias, VCC minus 1.15 V
     - held at VSS through 260 to 470 ohm, its string cut from VCC (EN_BASE low)
   * - VGT
     - out
     - gate of the core's tail, a diode of 5 mirror units (MPT's leg, The legs)
     - held at VSS (EN_TAIL low)
   * - VGK
     - out
     - gate of the core's idle device MTK, a 10 / 1 um diode at about 12 uA
     - held at VSS (EN_BASE low)
   * - VGF
     - out
     - gate of the core's follower legs, a diode of 4 follower units (MPF's leg, The legs)
     - held at VSS (EN_BASE low)
   * - IBIAS_LNA0, IBIAS_LNA1
     - out
     - 100 uA sinks into the LNA's mirror inputs
     - open (EN_TAIL low)
   * - VCC, VSS
     - supply
     - 3.3 V, ground
     -

The reference and the PMOS legs use a 4 / 1 um unit and the NMOS sinks an 8 / 2 um unit. The tail diode uses the core's 160 / 1 um, 16-finger mirror unit and the follower diode the core's 80 / 0.5 um, 8-finger follower unit. The levels and currents of the committed sizes at every condition are in doc/predicted.md (bias_dist), which ``make size`` writes with the sizes file; the figures below that cite it are from its run at commit 45d78ed.

The reference
-------------

MN1's gate sits on RREF, so the reference current is I = VGS(MN1) / RREF. MN2 closes the loop through the PMOS pair MP1 and MP2. We bias MN1 near the zero-temperature-coefficient point of sg13_hv_nmos, about 12 uA per square at VGS = 1.1 V, so VGS hardly moves with temperature and the current follows 1 / R. That is what the core wants. The load drop I R_L, the replica's I R and the string's I R are each a ratio of rppd resistors times VGS, so the bias levels do not move with the rppd corner, while the tail current rises where rppd is low (fast_cold), which is where compression is tightest. MN1's VGS moves the opposite way to rppd in the kit's corners (ss is high, wcs rppd is high), so the two partly cancel at slow_hot and fast_cold. The reference settles at 50.3 uA at typical, 47.1 uA at slow_hot and 54.3 uA at fast_cold (doc/predicted.md), against the plan's warning (L4) of a beta multiplier that rose 53 % at 85 C.

The loop also has a state with no current. The start-up path watches nb, MN1's drain. While nb is low, the weak PMOS MPSU (1 / 5 um) pulls su high and MNSU1 pulls pg down, which turns the PMOS pair on. Once the reference runs, MNSU2 holds su low and the path draws only MPSU's few microamps. The start-up path only works while EN_REF is high. With EN_REF low, MNSU3 holds su low and MPOFF and MNOFF pin pg at VCC and nb at VSS.

Each bench that runs the block enabled carries a .nodeset on the reference's nodes and the bias outputs. Without it ngspice found no operating point for one candidate at typical, 85 C and 3.465 V during the sizing search, and the operating point with the enables high must be the running state, because the start-up bench takes its final value from it.

The legs
--------

Every PMOS leg is a whole number of reference currents, and each switched leg steers its current rather than cutting it. With its group off, a leg's current goes to VSS through a PMOS on the other side of the switch, so its mirror device never leaves saturation and the reference's gate line is not kicked when the group comes on. In the first version the tail leg was cut in its drain, and switching it on pulled pg down by 0.2 V and overshot the tail by 31 %, which then took 170 ns to recover through the slow reference. The PMOS unit is 4 / 1 um rather than 8 / 2 um for the same reason: with the larger unit the 63 units on pg gave the reference a 60 ns time constant at 85 C, and the tail was still 3 % low 200 ns after the request.

.. list-table::
   :header-rows: 1

   * - Leg
     - Units
     - Current at typical (doc/predicted.md)
     - Feeds
   * - MPT into MNTD
     - 21
     - 1.06 mA
     - VGT; the core's 20-unit tail mirrors 4 times this, 4.22 mA
   * - MPF into MNFD
     - 16
     - 0.80 mA
     - VGF; each 20-unit follower leg mirrors 5 times this, and its higher VDS adds about 26 % (``cells.FOLLOWER_OUTPUT_RATIO``), 5.07 mA
   * - MPRB into QREP and RRT
     - 10
     - 0.50 mA
     - VRFB, about a quarter of an RF device's 2.11 mA
   * - MPNG into MNNG
     - 1
     - 50 uA
     - the NMOS sink reference
   * - MNLQK
     - 6 sinks
     - 0.3 mA
     - the LO_Q string
   * - MNLIK
     - 4 sinks
     - 0.2 mA
     - the LO_I string
   * - MPKB into MNKD
     - 0.96 / 1 um
     - about 12 uA
     - VGK, the stack's idle current
   * - MNL0, MNL1
     - 2 sinks each
     - 102 uA
     - IBIAS_LNA0, IBIAS_LNA1

The VBE replica is an npn13G2 of the RF pair's own Nx = 2 at about a quarter of an RF device's current, on RRT (2 x 6.89 um, 928 ohm at typical by ``bias.rppd_ohm`` at commit b5d3efa). RRT is sized so that VRFB equals the RF base of the headroom budget at typical, 1.286 V, which puts the tail drain at 0.35 V. The replica's VBE tracks the RF pair over temperature, and I RRT is a resistor ratio times the reference's VGS.

LO_Q and LO_I each hang from VCC on a string of their own: a sink of reference units (0.2 mA for LO_I, 0.3 mA for LO_Q) pulls the node down from VCC through RLQ or RLI, and the resistor also carries its quad's base current, which the tool takes from the kit's model (5.8 uA at typical, ``bias.quad_base_a`` at commit b5d3efa). Both levels then follow VCC, and LO_Q follows the IF load node, which is VCC minus I R_L, at every supply and rppd corner. The lower quad's VCE is LO_Q minus LO_I, 0.75 V as in the plan's budget, and the RF pair takes what the supply leaves. LO_Q is a size of the search (2.798 V at 3.3 V for the committed core) and LO_I sits 0.1 V above the plan's (2.15 V at 3.3 V), and the window for LO_I is narrow.

.. list-table::
   :header-rows: 1

   * - LO_I at 3.3 V
     - What it gave
   * - 2.05 V (the plan's)
     - the RF pair kept only 0.52 V of VCE at slow_hot, 3.135 V and -40 C, and ip1db there fell to -13.9 dBm
   * - 2.15 V (kept)
     - ip1db -11.47 dBm at worst (fast_cold, -40 C, 3.135 V) and vce_peak_range 1.38 V at worst (fast_cold, 85 C, 3.465 V)
   * - 2.25 V
     - vce_peak_range reached 1.457 V at fast_cold, 85 C and 3.465 V, in the CI run at commit 0140448

LO_Q was raised for power-up. A quad device starts to conduct at VCC minus LO_Q plus its VBE at a few microamps, which at the plan's level is 1.4 V at -40 C with the wcs model. Each bias output is bypassed to VSS (0.6 pF at VRFB, 8.4 pF at LOQ and LOI), which also sets how fast it rises. LO_Q has the 100 ns from EN_REF to EN_TAIL to come up from VSS, and the upper quads start to conduct at whatever level it has reached, so its string carries enough units of the reference that R C ln(LO_Q / 5 mV) fits in that time (``bias.lo_q_string_units``). With four units it was 47 mV short when the tail came on, and the upper quads' start-up peak reached 1.457 V (doc/mixer.rst, Start-up peak).

Power-up
--------

In power-down the stack's inner nodes (the tail node, the RF pair's collectors and the quads' emitters) float near VSS, and the tail node carries about 3.5 pF of the tail device's drain. Whatever charges these nodes flows through the HBTs above them, and the vce_startup row counts any HBT above 10 uA. Every order of the plan's three groups broke it somewhere in the operating range.

.. list-table::
   :header-rows: 1

   * - Order tried
     - What broke at which condition
   * - LO_Q, LO_I and VRFB together, tail later
     - VRFB rose first, and the RF pair charged the tail node through the quads while LO_Q was still low, so the upper quads ran at 1.6 to 1.8 V of VCE (fast_cold and typical at 85 C, 3.465 V)
   * - VRFB with the tail
     - the RF pair charged the tail node at the tail enable with its collectors already at LO_I minus VBE, 1.5 to 1.9 V of VCE
   * - VRFB with the reference, both LO biases later
     - the RF pair's collectors floated up by capacitive coupling from the quads' ramps to 2.4 V, and the RF pair then turned on at 1.9 V of VCE
   * - as above, with an idle current on the tail gate
     - 4 uA into the tail gate's 10 pF took over a microsecond to reach the threshold
   * - LO_Q with the reference, VRFB and LO_I with the bases, an idle device of its own
     - met at every condition, 1.37 V at worst on the core signed at commit c2d5f1e

The order that holds is the last one. LO_Q comes first, so the upper quads charge their emitters before anything else conducts. At EN_BASE, VRFB rises within a few nanoseconds and the RF pair charges the tail node from its base while its collectors are still low, and LO_I follows with an 8.4 pF bypass, so the lower quads only supply the RF pair's collectors once the tail node is charged. About 50 ns after EN_BASE, when VGK's 0.87 pF has charged, MTK (a 10 / 1 um sg13_hv_nmos beside the tail in shm_core) draws about 12 uA. This small current holds the RF pair's collectors at LO_I minus VBE instead of letting them float, and shares out as 6 uA per RF device and 3 uA per quad device, below the 10 uA floor. When EN_TAIL comes, every node of the stack already sits where the tail current will leave it. The followers come up with EN_BASE, before the load nodes drop, because a follower that starts after the tail sees the load drop plus its VBE at a small current, which was 1.45 V at -40 C on the core of commit 145ecab. They are cut off once more when the tail comes on, because the load nodes fall by about 0.58 V within a few nanoseconds while the 1 nF IF coupling of the benches holds their emitters, and each comes on again about 100 ns later at the load drop plus its VBE at 0.2 mA, less a thermal voltage (doc/mixer.rst, Start-up peak). That is the committed core's worst start-up peak, 1.3984 V.

The start-up kick is also part of this. A stronger reference kick pushed pg down and overshot every leg by about 2 times for 10 ns, which charged the tail node 0.2 V too high through the replica. A kick 8 times weaker removed the overshoot but slowed the reference at 85 C until VRFB came late. The order above is robust to the overshoot, so the original kick (2 / 1 um) was kept.

Power-down
----------

With every enable low, no HBT conducts and nothing draws current from VCC but leakage.

* pg is at VCC, so every PMOS leg is off, and nb, ng, su, VGT, VGK and VGF are at VSS.
* VRFB, LOQ and LOI are held at VSS by 4 / 0.45 um NMOS pull-downs. The RF bases see a further 1 kohm of the core's base feed, the lower quad bases the 100 ohm polyphase resistors and the LO source, and the upper quad bases the 100 ohm polyphase resistors.
* Both strings' top switches are off, so no divider is left across VCC.
* The followers' bases stay at VCC through the load resistors, with their emitters open, so they carry no current either.
* The largest VCB is that of the upper quad, collector at VCC and base at VSS, so it equals VCC, 3.465 V at most, below the process's minimum BVCBO of 3.8 V (R1).

Equations and their check
-------------------------

marginsizer/bias.py sizes the block and predicts it at any corner and supply. The reference current solves VGS(I) = I RREF(T) on a DC sweep of MN1's unit, with the kit's rppd temperature coefficient. Each leg is its unit count times that current. The NMOS sinks also carry the ratio of a unit's current at VDS = 2 V to the diode's, from the same sweep. VRFB, LOQ and LOI come from the leg currents, the drawn resistors and the kit's HBT model. The tail current leaves out MTK's 12 uA. The headroom of each leg is its VDS less its VDSAT, from diode-connected units at their currents. The tightest is the reference itself: MN2 has the least margin at every condition that doc/predicted.md lists, and the least of all at slow_hot, 85 C and 3.135 V.

The tail leg's settling is estimated as a slew of the gate line up to the threshold at the leg current, then ln(200) time constants of the line's capacitance over the diode's gm. A square-law device's current moves by 2 / Vov per volt, so the gate must come within 0.5 % of Vov. The line carries the 25 units of tail and diode, about 10.5 pF, and the estimate at typical is 5.99 ns of slew plus 5.3 times 0.92 ns, 10.9 ns (doc/predicted.md).

``marginsizer check`` holds each equation against benches/check_bias.sp, in which bias_dist drives the core's tail and follower devices at their drain voltages with the quads' base currents drawn from LOQ and LOI. It compares the reference, tail, follower and LNA currents (10 %), VRFB, LO_Q and LO_I (30 mV), the headroom of MP1 and MN2 (30 mV), and the tail leg's settling after EN_TAIL (20 %), at every corner. tests/test_bias.py runs the same comparison.

The start-up budget counts every clock edge from a request just after an edge to the tail enable, (N + 4) T_clk + t_ref + 6.6 tau_leg (R3). At 50 MHz with N = 4 that is 160 ns, so tau_leg may be about 6 ns at most. The reference is enabled N + 1 cycles before the tail and has settled by then, so t_ref adds nothing after the tail enable. The tail leg's own time constant is under 1.1 ns, and its 6 ns of slew, which the formula leaves out, still fits. marginsizer/startup.py holds the budget, and the predicted table in doc/predicted.md gives both at every corner.

Benches
-------

benches/startup.sp starts from the power-down operating point, which is ngspice's initial solution with every enable low, and raises the enables from bench sources. The request rises just after an active clock edge at t = 0.1 ns. EN_REF follows three edges later (two of synchronisation, one into the first state), EN_BASE one edge after that, and EN_TAIL at N + 4 edges (160 ns). LO and RF are held at DC. Before the transient, the deck finds the operating point with every enable high at the same corner and keeps its tail current as the final value. The post-script (marginsizer/settle.py, with its tests in tests/test_settle.py) prints:

* settle_ns, from the request to the last entry of the tail current into 1 % of that final value. A tail that never enters the band takes longer than the record, so the post-script prints the window from the request to the end of the 400 ns record, which misses the 200 ns row. A record no longer than 200 ns that never settles gives no figure and fails, as does one whose enables never rise or whose final value carries no current.
* vce_peak_v, the largest VCE of any HBT, core or replica, while its collector current is above 10 uA, so that a device held off with a large VCE does not count.

benches/pd.sp holds every enable low and prints ivdd_ua, the whole VCC current of polyphase, core and bias block, vcb_max_v, ic_max_na (the largest collector current of any HBT) and hold_ohm, the largest resistance through which VRFB, LOI and LOQ are held, as 1 / gds of their pull-downs at the operating point. A second operating point with 1 uA drawn from each port gave the same figures, but ngspice found no solution for it at fast_cold, -40 C and 3.135 V. tests/crosscheck/test_power_down.py holds ivdd_ua, where the pd_current row is worst, against the sum of the terminal currents into VCC that the operating point reports for every device, within 10 %, on the deck of the last sign-off run. The same file holds hold_ohm against 10 uA forced into VRFB, LO_I and LO_Q (470.3 ohm against 470.6 ohm at slow_hot, 85 C, 3.135 V, and 56 kohm once the pull-down of VRFB is wired off its port), vcb_max_v against the node voltages of each HBT's terminals found from the netlists, and ic_max_na against each HBT simulated alone at its power-down terminal voltages (5.952 nA against 5.962 nA at fast_cold, 85 C, 3.465 V). tests/crosscheck/test_peaks.py takes the start-up VCE peak again from the node voltages that the run wrote (1.3665 V at slow_hot, -40 C, 3.465 V, in the follower QFN). These figures are from ``make crosscheck`` after ``signoff run signoff/mixer.toml`` at commit 192986e.

The spare legs are loaded in every bench by a diode-connected 8 / 2 um sg13_hv_pmos on a supply of its own, which is how the LNA's mirror input will take them. Its stages run near their peak-fT density, where the transit frequency falls off on either side, so the project rows lna_leg0 and lna_leg1 hold each leg to 100 uA within 20 %, which moves the LNA's bias by as much.

Rows
----

``.ci/run`` on a clean clone of commit 45d78ed held to two cores, on the schematics of shm_core and bias_dist and the extracted lo_polyphase:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range
   * - startup
     - at most 200 ns
     - 172.0 ns
     - slow_hot
     - 169.6 to 172.0 ns
   * - startup_range (own row)
     - at most 200 ns
     - 172.1 ns
     - slow_hot, 85 C, 3.135 V
     - 169.5 to 172.1 ns
   * - vce_startup
     - at most 1.4 V
     - 1.357 V
     - fast_cold
     - 1.266 to 1.357 V
   * - vce_startup_range (own row)
     - at most 1.4 V
     - 1.3984 V
     - slow_hot, -40 C, 3.465 V
     - 1.225 to 1.3984 V
   * - pd_current (stretch)
     - at most 1 uA
     - 0.0262 uA
     - fast_cold, 85 C, 3.465 V
     - 4.42e-05 to 0.0262 uA
   * - vcb_off (own row)
     - at most 3.8 V
     - 3.46 V
     - slow_hot, -40 C, 3.465 V
     - 3.13 to 3.46 V
   * - hbt_off (own row)
     - at most 100 nA
     - 9.81 nA
     - fast_cold, 85 C, 3.465 V
     - 0.00314 to 9.81 nA
   * - base_hold (own row)
     - at most 1000 ohm
     - 470.3 ohm
     - slow_hot, 85 C, 3.135 V
     - 257.1 to 470.3 ohm
   * - lna_leg0 (own row)
     - 80 to 120 uA
     - 93.79 uA
     - slow_hot, 85 C, 3.135 V
     - 93.79 to 111.0 uA
   * - lna_leg1 (own row)
     - 80 to 120 uA
     - 93.79 uA
     - slow_hot, 85 C, 3.135 V
     - 93.79 to 111.0 uA

Every row is met on the schematic. The start-up time is set by the enable edges, which the bench's sources place where the sequencer's clock will (160 ns to the tail enable), and the tail leg adds 10 to 12 ns. vce_startup_range has 1.6 mV of room, in the followers QFP and QFN at slow_hot, -40 C and 3.465 V (1.3984 V, with the upper quads at 1.3589 V and the lower quads at 1.186 V in the same run). The followers' peak is the load drop plus a VBE, and doc/mixer.rst (Start-up peak) gives what more room would cost. The extracted items wait for the layouts of release 4 on signoff/pending.

The [[fault]] startup_path_removed deletes MNSU1 from the sizes file. Released from power-down, the reference then stays in its zero-current state and the tail carries about 1 pA through the whole window, while the operating point with the enables high still finds 4.9 mA. The post-script then prints that window, nearly 400 ns, as settle_ns, which fails the row, and leaves vce_peak_v unprinted because no HBT ever passes the 10 uA floor.
