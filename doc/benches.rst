Benches
=======

Every bench is a plain ngspice deck that signoff runs on the extracted netlist at each corner, with one ngspice thread and a 10 ps maximum step.

NAND stage
----------

The nand_stage cell holds three ring stages in one diffusion row, each a NAND2 with its tap inverter. The bench (benches/nand_stage.sp) drives IN with a 30 ps edge and measures the middle stage from N1 to N2 at 50% of VDD. That stage is driven by a ring stage and loaded by the next stage and one tap inverter, which is the load of a ring node without the ring's longer wires. EN is tied to VDD.

.. list-table:: Signoff figures, from ``signoff run signoff/primitives.toml`` at commit eafa43e
   :header-rows: 1

   * - Corner
     - Falling output (ps)
     - Rising output (ps)
   * - tt
     - 42.7
     - 42.2
   * - ss_cold
     - 51.2
     - 49.4
   * - ss_hot
     - 53.5
     - 53.1
   * - ff_cold
     - 34.4
     - 33.7
   * - ff_hot
     - 36.7
     - 36.0

The rows nand_fall and nand_rise hold both edges to the specification's stage range of 25 to 80 ps. They are binding, because signoff's spec check refuses a configuration whose only rows are stretch rows. The ring itself will add wiring to every node, and the sizing study (studies/nand_stage) found about 4.8 ps per added femtofarad at ss_hot.

One run takes 0.3 to 0.4 CPU-s, so the five corners cost about 2 CPU-s (ngspice re-run on the decks signoff wrote, timed with /usr/bin/time, at commit eafa43e).

Hand check
~~~~~~~~~~

benches/nand_hand.py compares the tt figures with a hand calculation, delay = C (VDD/2) / I. C is the capacitance of N2 in signoff's extracted netlist, taken from an AC run at 100 MHz with N1 held by a source, as the mean of the output-high and output-low states. I is the mean on-current of the stage's two pull-down stacks, or of its pull-up device, at a drain voltage of VDD and of VDD/2, from an operating point of the kit's devices. In a ring the input edge is about as slow as the output edge, so while the output moves from its rail to mid-rail the input moves from mid-rail to its rail, and the currents are taken at a gate drive of 0.9 V (three quarters of VDD). The check fails when the ratio of the signoff figure to the hand figure leaves 0.6 to 1.6, which a factor of two in either direction does.

.. list-table:: Hand check, from ``make test`` at commit eafa43e
   :header-rows: 1

   * - Quantity
     - Value
   * - C of N2, output high and low
     - 9.89 fF and 10.31 fF
   * - pull-down current at 1.2 V and 0.6 V
     - 150 uA and 133 uA
   * - pull-up current at 1.2 V and 0.6 V
     - 132 uA and 112 uA
   * - falling output, signoff and hand
     - 42.7 ps and 42.8 ps (ratio 1.00)
   * - rising output, signoff and hand
     - 42.2 ps and 49.6 ps (ratio 0.85)

The stage is balanced, so the two edges are within 1% of each other and the hand check cannot tell a swap of the two names apart. A measure that triggers or targets the wrong edge direction reads the next transition instead, about half a period (1 ns) later, and that is caught.

Cross-coupled pair
------------------

The bench (benches/cross_pair.sp) completes the cross_pair cell into a latch with two cross-coupled sg13_lv_pmos loads of the pair's own size (1.0 um in two fingers, L = 0.13 um), with S on VSS. An ideal switch of 10 Ohm holds DA and DB together at the latch's metastable point until 10 ps and opens within 1 ps, and 1 nA into DA sets the side to which the latch resolves. tau_ps is half the time in which DA - DB grows from 1 mV to e^2 times 1 mV. In that range the latch is linear. The 1 nA offsets DA - DB by about 4 uV, which makes tau read about 0.15% low. The deck runs 500 ps with a 0.5 ps maximum step, and 0.1 ps or 1 ps moved the tt figure by under 0.01% (pre-layout netlist, plain ngspice).

.. list-table:: Signoff figures, from ``signoff run signoff/primitives.toml`` at commit d10bb1a
   :header-rows: 1

   * - Corner
     - tau (ps)
   * - tt
     - 29.6
   * - ss_cold
     - 62.3
   * - ss_hot
     - 36.2
   * - ff_cold
     - 22.3
   * - ff_hot
     - 18.5

The row pair_tau holds tau between 5 and 100 ps. The window is the project's own and not from the specification, and it is wide on purpose. It guards the crossing. With each gate on its own drain the pair's diode conductance outweighs the loads' gain, because the loads are no wider than the pair, so the latch does not regenerate and the bench prints no figure. The fault pair_gates_uncrossed draws the pair that way and is caught at all five corners. On the pre-layout netlist tau was 23.9 ps at tt, so the extracted wiring adds about a quarter.

One run takes 0.5 to 0.6 CPU-s, so the five corners cost about 2.8 CPU-s (ngspice re-run on the decks signoff wrote, one thread, /usr/bin/time, at commit d10bb1a).

Hand check
~~~~~~~~~~

benches/pair_hand.py compares the tt figure with tau = C / (gm_n + gm_p - gds_n - gds_p). An operating point of one side of the latch, one pair device and one load with the input on the output, gives the metastable point and gm and gds of both devices there. C is the capacitance of each node with DA and DB driven apart about that point, from an AC run at 100 MHz of signoff's extracted netlist with the bench's loads, so that the coupling between DA and DB counts twice. DA and DB differ, and their mean is taken. The check reads the loads from the bench deck and refuses a deck or a cell netlist that differs from the one signoff judged. It fails when the ratio of the signoff figure to the hand figure leaves 0.85 to 1.15, which a factor of two in either direction does.

.. list-table:: Hand check, from ``make handcheck`` at commit d10bb1a
   :header-rows: 1

   * - Quantity
     - Value
   * - metastable point
     - 0.585 V
   * - gm and gds of a pair device
     - 154.1 uS and 8.9 uS
   * - gm and gds of a load
     - 122.9 uS and 6.9 uS
   * - C of DA and of DB, driven apart
     - 7.96 fF and 7.56 fF
   * - tau, signoff and hand
     - 29.6 ps and 29.7 ps (ratio 0.996)

Both figures rest on the same device model and the same extracted netlist, so they agree closely, and the check catches a bench figure that is off by a factor of two, such as the e^2 time left undivided. A change in the extracted capacitance moves both figures together and is left to the pair_tau row.

Ring TDC
--------

signoff/ring_tdc.toml judges ring_tdc after resistance and capacitance extraction (parasitics = "rc") at the five corners. Both decks drive START from 0 to 1.2 V between 200 and 230 ps, load LAP with 2 fF, and run with one ngspice thread and a 10 ps maximum step. Against a 1 ps step at tt, the 10 ps step moved the stage delays by at most 0.4 ps, lap_match_pct from 0.005 to 0.065 and the supply current by 0.1 uA, while the run cost 3.5 CPU-s against 21.7 (pre-layout stand-in, plain ngspice).

The ring bench (benches/ring_tdc.sp) runs 7.5 ns, enough for ten laps at the 80 ps limit, and measures at 50% of VDD. Lap k runs from the k-th to the (k+1)-th crossing of N9 after START. Stage k in a lap runs from the crossing of N(k-1) to that of Nk, and stage 1 from N9. The bench prints the nine stage delays of lap 2 and of lap 3 under stage_ps, so every stage is seen once with a falling and once with a rising output, then lap_match_pct from lap 1 and lap 8, and supply_ua, the mean VDD current between the 2nd and 10th crossing of N9 from an integrator that is held at zero through the operating point. Every measure is in the bench's may_fail, because a stopped ring fails all of them and the oscillation row reports it.

The oscillation deck (benches/ring_osc.sp) runs 20.4 ns with no measure and writes N9, START and VDD with wrdata. benches/osc_count.py counts N9's 50% crossings in the 20 ns after START's 50% rise and prints laps. A crossing counts only once N9 has left a band of a tenth of VDD either side of mid-rail, so a node parked near mid-rail cannot count at every time step. The deck sets rshunt to 1 Gohm, which adds at most 1.2 nA to a node and moved the tt lap by 0.003 ps, so that a gate left floating by an open via still has an operating point. With stage 1's input left floating in a stand-in netlist, the deck ran to its end at all five corners and printed laps = 0. A .nodeset gives the static state of N1 to N9 as the starting guess, because with the shunts the operating point failed at ss without it.

.. list-table:: Signoff figures, from ``signoff run signoff/ring_tdc.toml`` at commit 92b20ef
   :header-rows: 1

   * - Corner
     - Stage delay, 18 values (ps)
     - lap_match (%)
     - Laps in 20 ns
     - Supply (uA)
   * - tt
     - 49.8 to 52.6
     - 0.13
     - 43
     - 267.7
   * - ss_cold
     - 59.1 to 63.4
     - 0.0094
     - 36
     - 
   * - ss_hot
     - 62.3 to 65.9
     - 0.17
     - 34
     - 
   * - ff_cold
     - 39.5 to 42.8
     - 0.30
     - 54
     - 
   * - ff_hot
     - 41.4 to 45.2
     - 0.41
     - 51
     - 

Every row is met: stage_delay (25 to 80 ps), lap_match (at most 2%), oscillation (at least 16 laps), supply (at most 300 uA at tt) and area (290.23 um2 against 1500). Adding the reference tile at the east end left the stage delays as they were to 0.01 ps and raised the supply by 1.4 uA, of which the reference draws about 1 uA. The slowest stage at ss_hot, 65.9 ps, stays below the 72 ps and the fastest at ff_cold, 39.5 ps, above the 30 ps that the design review set for the extracted stage. The supply current leaves 32 uA of the row, and an arbiter-input stand-in on every tap took 22 uA of it in studies/ring_budget.

.. list-table:: CPU time per run (ngspice re-run one at a time on the decks signoff wrote at commit 8a8f692, one thread, /usr/bin/time, user and system)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ring (7.5 ns)
     - 13.3 s
     - 14.0 s
     - 12.8 s
     - 12.3 s
     - 13.8 s
   * - osc (20.4 ns)
     - 37.8 s
     - 36.8 s
     - 34.7 s
     - 36.2 s
     - 35.8 s

The ten runs take 248 CPU-s, within the 500 CPU-s line of the budget table for the ring and oscillation benches.

Ring hand checks
~~~~~~~~~~~~~~~~

benches/ring_hand.py compares five kinds of figure with a hand calculation or a second simulation. Each window is narrower than a factor of two, so a figure that doubles or halves fails.

- Stage delay against 0.69 R C. R is the effective resistance of the stage's pull-down stacks and of its pull-up, from the kit's device currents as in the NAND stage check, and C is the devices on the node (from an AC run) plus the node's extracted wiring from epitile.budget. Falling and rising outputs are compared apart, so a swapped edge shows. Window 0.6 to 1.15.
- Supply current against C V f. Every node of the ring (N, T, LB and LO of each stage) rises once in two laps, so the current is VDD times the sum of the node capacitances over the sum of the 18 stage delays. Short-circuit current, leakage and the bench's load on LAP are left out. Window 0.85 to 1.6.
- Area against the sum of the device footprints, each finger's width (or the 0.30 um contact landing where that is taller) times its contacted gate pitch, scaled by the row overhead of the NAND stage primitive and the guard-ring band of the guarded NMOS row. Window 0.8 to 1.55.
- Laps in 20 ns against 20 ns over the lap time, the lap being the sum of the nine lap-2 stage delays at that corner. Window 0.85 to 1.1, at every corner.
- Wiring of each ring node by simulation against epitile.budget's sum for that node, at tt, both on the extracted netlist that signoff simulated. Window 0.85 to 1.05, for all nine nodes.

.. list-table:: Hand checks, from ``python benches/ring_hand.py`` after the footprint counted contact landings (the commit after d7810e5), on ``signoff run signoff/ring_tdc.toml`` at commit 92b20ef
   :header-rows: 1

   * - Comparison
     - Signoff
     - Hand
     - Ratio
   * - falling output, least room (stage 4)
     - 51.7 ps
     - 56.7 ps
     - 0.91
   * - rising output, least room (stage 5)
     - 50.3 ps
     - 67.5 ps
     - 0.75
   * - supply current at tt
     - 267.7 uA
     - 240.2 uA
     - 1.11
   * - area
     - 290.2 um2
     - 210.2 um2
     - 1.38
   * - laps in 20 ns, tt to ff_hot
     - 43, 36, 34, 54, 51
     - 43.6, 36.4, 34.7, 54.0, 51.3
     - 0.98 to 1.00
   * - wiring of N1 to N9, least room at N1
     - 3.768 fF (simulated)
     - 3.835 fF (epitile.budget)
     - 0.973 to 0.983

The hand figure for the rising output reads slower than signoff's, probably because the PMOS current is taken at 0.9 V of gate drive and the kit's default junction areas ignore the shared diffusion. The rising and falling delays of a stage are within 3.6% of each other at every corner, so a swap of their names is not caught (doc/misses.rst). The footprint counts a finger narrower than a contact landing at the landing's height, because such a finger is drawn on a landing of that height. Before it did, the ratio had climbed to 1.54 of its 1.55 once the reference was in, and it now reads 1.38.

The wiring comparison runs the extracted netlist with START low, so N1 is high and the nodes alternate. A DC source holds the labelled piece of each ring node at its static level and must carry under 1 uA, against about 300 uA when a level is wrong. Each source in turn carries 1 V of AC at 100 MHz, the capacitance is the imaginary part of its current over 2 pi f, and a node's wiring is the difference between runs with and without the netlist's capacitors. The simulation reads 2 to 3% below the sum at 10 MHz, 100 MHz and 1 GHz alike, because the driving stage draws the probe current through the wire resistors. With every resistor set to 1 mOhm the ratios were 0.998 to 1.002 (scratch reruns of the same decks). The coupling to the node's own tap output (0.28 to 0.31 fF, up to 8% of a node) is seen in full, because an on device holds the tap to under 0.2% of the probe, but the lower limit leaves room for it to drop out. Only nets that follow the node without being pieces of it can make the simulation exceed the sum, and here those are stack nodes with under 0.03 fF of coupling. The two ngspice runs take 2.7 CPU-s each and the whole script 9.7 CPU-s (``python benches/ring_hand.py`` at commit 1c975cc, /usr/bin/time, user and system).

Interpolation DNL
~~~~~~~~~~~~~~~~~

The DNL bench (benches/ring_dnl.sp) launches the ring as the ring bench does and runs 2.5 ns, three laps after START even at the 80 ps stage limit. It finds where each tap T1 to T9 crosses the reference REF, the threshold that the arbiters will compare against, in lap 2 and in lap 3, and where T1 crosses it again to close each lap. Bin k runs from tap k to tap k+1 and bin 9 from tap 9 to tap 1 of the next lap, and one LSB is a ninth of that lap. The bench prints the nine values of DNL of each lap and the largest abs(DNL) of the eighteen as delay_dnl_lsb. Each node moves one way in a lap and the other way in the next, so the two laps together see every stage's rising and falling delay.

The arbiters are not built yet, so their decision offsets are not in the bin edges, and the bench does not print dnl_lsb, the figure of the locked row dnl, which stays on the pending list. The project's own row dnl_delay holds delay_dnl_lsb to the same 0.3 LSB, as mean plus three sigma of 40 mismatch samples at each of the five corners. When the arbiters exist, each bin edge moves by its arbiter's decision offset for that sample and direction, and the bench prints dnl_lsb.

tests/test_ring_dnl.py runs the deck's arithmetic on a stand-in ring whose taps step through REF at set times: equal bins read 0, a bin 0.31 LSB wide reads 0.31, the worse of two laps is read whichever lap it is in, the ninth bin closes on the next lap, and a tap that never crosses leaves an error in the log, on which signoff voids the run.

.. list-table:: dnl_delay over 40 samples a corner (``signoff run signoff/ring_tdc.toml`` at commit 92b20ef)
   :header-rows: 1

   * - Corner
     - LSB (ps)
     - Mean (LSB)
     - Sigma (LSB)
     - Mean plus three sigma (LSB)
     - Largest sample (LSB)
   * - tt
     - 51.08
     - 0.086
     - 0.024
     - 0.157
     - 0.132
   * - ss_cold
     - 61.08
     - 0.089
     - 0.024
     - 0.163
     - 0.139
   * - ss_hot
     - 64.14
     - 0.091
     - 0.024
     - 0.163
     - 0.140
   * - ff_cold
     - 41.05
     - 0.084
     - 0.020
     - 0.145
     - 0.131
   * - ff_hot
     - 43.26
     - 0.085
     - 0.022
     - 0.152
     - 0.134

One run takes 6.8 to 8.1 CPU-s (ngspice re-run on the decks that signoff wrote, one thread, /usr/bin/time, user and system, at tt, ss_hot and ff_cold). The mean lies near 0.09 LSB at every corner and three sigma adds about 0.07, so the row holds with half its room, before the arbiters' offsets join the bins. The LSB is the mean over the samples of a ninth of lap 3. The row's 200 runs take about 1,500 CPU-s and the nand_3x_width fault, which simulates the row again on the wide stage, as much again, so the DNL line comes to about 3,000 CPU-s against the 2,100 of the budget table. The mismatch models make a run dearer than the ring bench's per nanosecond.

Rules for benches not built yet
-------------------------------

These rules come from the second reading of the plan (doc/design_review.rst, cases C and D). Case A, the two laps of the DNL bench, is built.

- Each arbiter's decision offset, with its mismatch sample and its direction, always moves the bin edges in the DNL bench, and the 0.3 LSB row holds that total.
- The SRAM pattern bench writes each pattern to row 0 and its complement to row 7 and then reads row 0 and row 7, so every read follows opposite bitline data.
