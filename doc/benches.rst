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

signoff/ring_tdc.toml judges ring_tdc after resistance and capacitance extraction (parasitics = "rc") at the five corners. The ring, oscillation and DNL decks drive START from 0 to 1.2 V in the first 30 ps, load LAP with 2 fF, and run with one ngspice thread and a 10 ps maximum step. Against a 1 ps step at tt, the 10 ps step moved the stage delays by at most 0.4 ps, lap_match_pct from 0.005 to 0.065 and the supply current by 0.1 uA, while the run cost 3.5 CPU-s against 21.7 (pre-layout stand-in, plain ngspice).

Until commit d6e80a3 the three decks held START low for the first 200 ps and ran 200 ps longer. The operating point is already the ring's static state, so those 200 ps measured nothing. On the tt decks that signoff wrote for the extracted ring, re-run in ngspice on one core before and after the change, the 18 stage delays moved by at most 0.003 ps, lap_match_pct went from 0.11957% to 0.11954%, delay_dnl_lsb from 0.04822 to 0.04828 LSB, and supply_ua (267.67 uA) and the count of laps (43) did not move. The runs took 17.7 CPU-s against 17.9 (ring), 44.8 against 47.8 (oscillation) and 6.9 against 8.0 (DNL), user and system time from /usr/bin/time.

With START and STOP low every arbiter's SR latch holds, and either state is a solution, as is the point between them. An operating point found from nothing took 100 to 430 Newton iterations with gmin stepping and left at least one latch at that metastable point in 83 of the 215 ring, oscillation and DNL runs of the clean-clone run of commit d0b4865. Such a latch resolved during the run and moved the tap crossings by up to 0.75 ps. The ring, oscillation, DNL and skew decks therefore give the static state as a .nodeset: N1 to N9 and T1 to T9 alternating from N1 high, REF and every REFH at mid-rail, CK, EN, SETB and RSTB at their levels with STOP low, and every latch with Q low. On 20 DNL decks (every corner's nominal point and samples 1, 17 and 40) the operating point then took 23 to 60 iterations without gmin stepping. In the run of commit 106fc2c no latch started metastable in any of the 215 runs. Against the clean-clone run of commit d0b4865 (run A of the CI budget), dnl_lsb and delay_dnl_lsb moved by at most 0.0005 LSB in the 126 DNL runs that had started with every latch decided, and by up to 0.008 LSB in the 79 that had not. Sample 1 took 9.9 CPU-s against 12.3 at tt and 10.7 against 14.4 at ss_cold (the decks of runs A and B, re-run with ngspice under /usr/bin/time, one core each). ngspice ignores a node of the guess that the netlist lacks, as in a layout that LVS did not match, whose inner nets keep the layout's own names. The guess gives plain numbers there, because ngspice 45 stops with a syntax error on an expression for such a node.

The ring bench (benches/ring_tdc.sp) runs 7.3 ns, enough for ten laps at the 80 ps limit, and measures at 50% of VDD. Lap k runs from the k-th to the (k+1)-th crossing of N9 after START. Stage k in a lap runs from the crossing of N(k-1) to that of Nk, and stage 1 from N9. The bench prints the nine stage delays of lap 2 and of lap 3 under stage_ps, so every stage is seen once with a falling and once with a rising output, then lap_match_pct from lap 1 and lap 8, and supply_ua, the mean VDD current between the 2nd and 10th crossing of N9 from an integrator that is held at zero through the operating point. Every measure is in the bench's may_fail, because a stopped ring fails all of them and the oscillation row reports it.

The oscillation deck (benches/ring_osc.sp) runs 20.2 ns with no measure and writes N9, START and VDD with wrdata. benches/osc_count.py counts N9's 50% crossings in the 20 ns after START's 50% rise and prints laps. A crossing counts only once N9 has left a band of a tenth of VDD either side of mid-rail, so a node parked near mid-rail cannot count at every time step. The deck sets rshunt to 1 Gohm, which adds at most 1.2 nA to a node and moved the tt lap by 0.003 ps, so that a gate left floating by an open via still has an operating point. With stage 1's input left floating in a stand-in netlist, the deck ran to its end at all five corners and printed laps = 0.

The block's figures and their run are in doc/ring_tdc.rst. Every row of the ring is met: stage_delay (70.6 to 74.0 ps at ss_hot, 44.7 to 47.8 ps at ff_cold), lap_match (at most 0.45%), oscillation (31 to 48 laps), supply (289.1 uA at tt) and area (1468.3 um2), in ``signoff run signoff/ring_tdc.toml`` at commit fe70b0a. With the arbiters on the taps the slowest stage at ss_hot, 74.0 ps, is past the 72 ps that the design review set for the extracted stage and inside the 80 ps of the row (doc/design_review.rst, finding 2).

The oscillation deck runs 20.2 ns on a ring that oscillates. A ring whose N9 has not once fallen to mid-rail 5 ns after START has stopped, so a breakpoint ends that run there, and osc_count.py accepts a run that ends before the window only when it holds no crossing and reaches 4.5 ns past START. The open-via fault's five runs thus take a quarter of their length.

.. list-table:: CPU time per run of the ring before its arbiters (ngspice re-run one at a time on the decks signoff wrote at commit d6e80a3, with the KLU solver that commit ba0c54e adds, one thread, /usr/bin/time, user and system, on a machine shared with other runs)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ring (7.3 ns)
     - 8.7 s
     - 7.2 s
     - 7.2 s
     - 9.2 s
     - 10.0 s
   * - osc (20.2 ns)
     - 24.7 s
     - 20.0 s
     - 16.1 s
     - 19.1 s
     - 19.7 s

The ten runs took 142 CPU-s, and with the arbiters they take 813 (CI budget). With the default solver the same decks took 17.6 s (ring) and 32 to 45 s (osc) a run at tt, so KLU about halves them. On the same netlist it printed the same stage delays, lap match, supply current and DNL to every printed digit (ring and DNL decks at tt, ss_hot and ff_hot, and three DNL samples), and the same lap counts at all five corners. The runs vary by about 20% from one repetition to the next on a shared machine, which is the accuracy of every CPU figure in this document.

Ring hand checks
~~~~~~~~~~~~~~~~

benches/ring_hand.py compares five kinds of figure with a hand calculation or a second simulation. Each window is narrower than a factor of two, so a figure that doubles or halves fails.

- Stage delay against 0.69 R C. R is the effective resistance of the stage's pull-down stacks and of its pull-up, from the kit's device currents as in the NAND stage check, and C is the devices on the node (from an AC run) plus the node's extracted wiring from epitile.budget. Falling and rising outputs are compared apart, so a swapped edge shows. Window 0.6 to 1.15.
- Supply current against C V f. Every node that switches (N and T of each stage, and the LAP buffer's LB and LO on stage 9) rises once in two laps, so the current is VDD times the sum of the node capacitances over the sum of the 18 stage delays. A tap is found as the inverter on its ring node whose rails the clock fingers join to VDD and VSS. Short-circuit current, leakage and the bench's load on LAP are left out. Window 0.85 to 1.6.
- Area against the sum of the device footprints, each finger's width (or the 0.30 um contact landing where that is taller) times its contacted gate pitch. The ring's devices are scaled by the row overhead of the NAND stage primitive, the arbiters' and the clock generator's by the arbiter cell's own and laid over the ring row's length, and the guard-ring band of the guarded NMOS row goes round both. Window 0.8 to 1.55.
- Laps in 20 ns against 20 ns over the lap time, the lap being the sum of the nine lap-2 stage delays at that corner. Window 0.85 to 1.1, at every corner.
- Wiring of each ring node by simulation against epitile.budget's sum for that node, at tt, both on the extracted netlist that signoff simulated. Window 0.85 to 1.05, for all nine nodes.

.. list-table:: Hand checks, from ``python3 benches/ring_hand.py`` on ``signoff run signoff/ring_tdc.toml`` at commit e1cdc3f
   :header-rows: 1

   * - Comparison
     - Signoff
     - Hand
     - Ratio
   * - falling output, least room (stage 4)
     - 56.9 ps
     - 64.0 ps
     - 0.89
   * - rising output, least room (stage 3)
     - 56.4 ps
     - 75.7 ps
     - 0.74
   * - supply current at tt
     - 280.9 uA
     - 263.5 uA
     - 1.07
   * - area
     - 1464.9 um2
     - 1466.7 um2
     - 1.00
   * - laps in 20 ns, tt to ff_hot
     - 38, 32, 30, 48, 46
     - 38.9, 32.3, 30.9, 48.3, 46.0
     - 0.97 to 1.00
   * - wiring of N1 to N9, least room at N3
     - 3.891 fF (simulated)
     - 3.949 fF (epitile.budget)
     - 0.976 to 0.985

The hand figure for the rising output reads slower than signoff's, probably because the PMOS current is taken at 0.9 V of gate drive and the kit's default junction areas ignore the shared diffusion. The rising and falling delays of a stage are within 3.6% of each other at every corner, so a swap of their names is not caught (doc/misses.rst). The footprint counts a finger narrower than a contact landing at the landing's height, because such a finger is drawn on a landing of that height. Before it did, the ratio had climbed to 1.54 of its 1.55 once the reference was in, and it reads 1.00 on the run of the table.

The wiring comparison runs the extracted netlist with START low, so N1 is high and the nodes alternate. A DC source holds the labelled piece of each ring node at its static level and must carry under 1 uA, against about 300 uA when a level is wrong. Each source in turn carries 1 V of AC at 100 MHz, the capacitance is the imaginary part of its current over 2 pi f, and a node's wiring is the difference between runs with and without the netlist's capacitors. The simulation reads 2 to 3% below the sum at 10 MHz, 100 MHz and 1 GHz alike, because the driving stage draws the probe current through the wire resistors. With every resistor set to 1 mOhm the ratios were 0.998 to 1.002 (scratch reruns of the same decks). The coupling to the node's own tap output (0.28 to 0.31 fF, up to 8% of a node) is seen in full, because an on device holds the tap to under 0.2% of the probe, but the lower limit leaves room for it to drop out. Only nets that follow the node without being pieces of it can make the simulation exceed the sum, and here those are stack nodes with under 0.03 fF of coupling. The wiring runs solve the extracted block's ten operating points with the KLU solver. On the block with its arbiters the whole script then takes 40 CPU-s against 199 with the default solver, and prints the same figures to every digit (``python3 benches/ring_hand.py`` on the clean-clone run of commit d0b4865, /usr/bin/time, user and system, one core).

Interpolation DNL
~~~~~~~~~~~~~~~~~

The DNL bench (benches/ring_dnl.sp and its post script benches/ring_dnl.py) launches the ring as the ring bench does, with STOP held low, and finds where each tap T1 to T9 crosses the reference REF in lap 2 and in lap 3, where T1 crosses it again to close each lap, and which way each tap crossed (its distance from REF 10 ps later). Breakpoints on T1 end the run 20 ps after its fourth crossing, the last one measured, instead of at 2.3 ns, which took about a quarter off a run at tt and repeated its figures exactly. Each node moves one way in a lap and the other way in the next, so the two laps together see every stage's rising and falling delay. The post script moves each crossing to its code edge and takes the bins (doc/ring_tdc.rst, DNL). The move is the block's own aperture of that arbiter and polarity from benches/code_edges.toml less the mean of the corner's eighteen, and in a mismatch sample also that arbiter's sample offset from benches/arbiter_samples.toml less the nominal part it holds, the aperture of its polarity less the mean of both in benches/arbiter_nominal.toml, with the arrival of the clock that holds the tap in its own sample replaced by that in sample N, whose generator the nine arbiters share. The block's edges hold each arbiter's clock skew, so the bench adds none. It prints dnl_lsb, the figure of the locked row dnl, and delay_dnl_lsb, the same from the crossings alone, for the project's row dnl_delay. dnl_nominal holds dnl_lsb at each corner's nominal point for faults that move every sample alike, such as nand_3x_width.

tests/test_ring_dnl.py runs the deck on a stand-in ring whose taps step through REF at set times and the post script on its log: equal bins read 0, a bin 0.31 LSB wide reads 0.31, the worse of two laps is read whichever lap it is in, the ninth bin closes on the next lap, and a tap that never crosses leaves no figure. tests/test_ring_offsets.py holds the post script's arithmetic and its tables to cases worked by hand: equal bins read 0, a late rising decision in the table or in a sample widens the bin before it, an offset just past the limit reads past it, the larger of an offset and an aperture is read in either order, and a garbled or missing table fails.

STOP's skew bench (benches/ring_skew.py) is a command that parses the extracted block for the gates of every tap's clock fingers and of every arbiter's hold gate and times STOP's arrival at each of them, once per corner, for the rows stop_skew and ref_kick. benches/code_edges.toml and benches/arbiter_samples.toml, the tables that the post script reads, are generated files. ``make handcheck`` compares the samples table's offsets with the sign-off run to 0.1 ps, runs the clocks of seed 1 again at every corner and compares them to 0.1 ps, and compares the code-edge table with the layout it was made on and with the sign-off run's two measured edges to 0.25 ps.

A DNL run of the mended block took 14.1 CPU-s at tt alone on a quiet core, about 4 of them for reading the deck and its operating point (the deck of sample 1 at tt that signoff wrote at commit e1cdc3f, re-run with ngspice under /usr/bin/time). Before the mend it took 10.5 CPU-s, and 14.4 CPU-s without the breakpoints (commit d1d5b49), and before the arbiters 3.1 to 4.9 CPU-s. The extracted block holds 654 devices, 3,223 resistors and 5,213 capacitors. A 20 ps maximum step saved only a seventh of a run and moved delay_dnl_lsb by 0.003 LSB, so the step stays at 10 ps.

Code edges
~~~~~~~~~~

The code-edge bench (benches/code_edges.py) is a command bench of signoff/ring_tdc.toml. It raises STOP against the running extracted block and finds the STOP times at which the arbiters' decisions flip, the block's own code edges. START comes through a kit sg13g2_buf_2 and STOP through a kit sg13g2_buf_4, each driven by a 100 ps ramp from a supply of its own. LAP carries 2 fF, and each Q drives a kit sg13g2_inv_1 and 2 fF. A STOP time is the 50% point at the block's STOP pin, measured in every run. Every transient of a corner runs in one ngspice process with a 5 ps maximum step and the ring decks' operating-point guess, and STOP's ramp is moved by alter between them. The bench refuses a run that draws mismatch.

It has two modes. With ``CODE_EDGES=all signoff sim signoff/ring_tdc.toml edges --samples 0`` it searches all eighteen edges of each corner, taps 1 to 9 in laps 2 and 3, and writes each arbiter's aperture for both polarities, the edge less the tap's crossing of REF, to edges.toml in its run folder. ``python3 benches/code_edges.py --table`` gathers the five corners into benches/code_edges.toml, from which the DNL bench takes its bin edges. In sign-off, without CODE_EDGES, it holds two edges of one bin to that table, tap 1 falling and tap 2 rising in lap 2: two settled runs 0.25 ps before and after the table's edge must decide on either side of it. Where they do not, it searches that edge as the table's run does, without the table's halvings. ``python3 benches/code_edges.py --table`` also writes the SHA-256 of build/gds/ring_tdc.gds into the table's second line, and ``make handcheck`` fails where the layout now drawn has another. It then compares the two edges of the sign-off run with the table and prints every drift of more than 0.25 ps. Such a drift fails the check unless signoff/pending holds the tool row epitile:check:code_table, because every extraction of the block can move the edges that far (doc/misses.rst, The code edges move with each extraction of the block).

A free run with STOP low ends 20 ps after the last crossing that the mode needs, by breakpoints on its tap. It gives the taps' crossings of REF and their directions, which must alternate along the ring as the ring's edges do, and the LSB, a ninth of tap 1's lap from its second crossing to its third.

Near the flip, the latch difference v(T) - v(REFH) at a fixed time after STOP is nearly linear in the STOP time and changes sign at the flip. Each run of the search reads it twice. The early read stays linear over about 10 ps either side of the flip and steers the search, and the late read places the flip. The table's run starts each polarity's first edge from a prior aperture for the corner and every later one from the mean aperture found for its polarity so far, and sign-off starts from the table's edge. While no read is linear the search steps toward the flip by 20 ps, doubled while the reads stay on one side, or halves a bracket. It then takes the secant of the late reads, and stops once a late read lies within 1 ps of the secant's zero, or once a single late read lies within 0.03 V of zero. The reads were chosen from runs that read tap 1 falling and tap 2 rising in lap 2 every 25 ps after STOP, with STOP stepped from 8 ps before each edge to 8 ps after it: the early read is the latest that stays linear over 8 ps either side of the flip, and the late read the latest that stays linear over about 1 ps either side. The running ring kicks the held nodes about a lap after STOP while a latch near its flip is still close to balance, and with the latch's 0.6 um NMOS pair a read late enough to follow those kicks is no longer linear, so the late read can lie up to about 1 ps from the settled decision. The confirming runs place the edge. The reads were chosen on the block with the narrower clock generator and moved earlier by as much as its wider stages moved the clocks, 30 to 49 ps.

.. list-table:: Reads after STOP's 50% point, in ps
   :header-rows: 1

   * - Corner
     - Early read
     - Late read
   * - tt
     - 315
     - 465
   * - ss_cold
     - 455
     - 755
   * - ss_hot
     - 450
     - 600
   * - ff_cold
     - 220
     - 370
   * - ff_hot
     - 265
     - 365

Two confirming runs, 0.25 ps before and after the search's estimate, run until one latch node has fallen within a tenth of VDD of ground and then 300 ps more, and by up to three more steps of 300 ps while Q stands short of a tenth of VDD from a rail. Q is read at their end. For a falling tap the earlier STOP must leave Q high and the later one low, and for a rising tap the reverse. The latch must decide within 3,500 ps of STOP, since at ss_cold a latch 0.25 ps from its flip decided 2,480 ps after STOP. A pair that falls on one side of the flip moves on by its spacing, four times at most. The table's run then halves the bracket three times by a settled run at its middle, and the sign-off run does not. The code edge is the midpoint of the two runs that bracket the flip, which in the table lies within 0.032 ps of the flip, so that the sign-off run's settled runs 0.25 ps either side of it stand at least 0.21 ps clear of the flip. That holds on the table's own extracted netlist only: signoff extracts the block again in every run, and two extractions of one layout moved the flip by 0.3 to 0.5 ps (doc/misses.rst). The bench fails on an ngspice error, a missing or garbled value, crossings out of order or in the wrong direction, a search that does not converge in 12 reads or finds no flip within 200 ps of its start, and confirming runs that do not bracket the flip.

The DNL bench's edges of the same two taps are their crossings moved as benches/ring_dnl.py moves them at the nominal point, by the table's aperture of that arbiter and polarity less the mean of the corner's eighteen. Where the sign-off run holds both edges at the table's, the two bins agree, and code_match reads how far the block's bin has moved from the table's.

.. list-table:: Figures of the code-edge bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - edge_fall_ps, edge_rise_ps
     - STOP times of the two code edges
   * - crossing_fall_ps, crossing_rise_ps
     - the two taps' crossings of REF in the free run
   * - lsb_ps
     - the LSB
   * - aperture_gap_ps
     - the rising tap's aperture less the falling tap's, each aperture being the edge less the crossing
   * - code_bin_lsb
     - the block's bin from the falling edge to the rising edge, (edge_rise - edge_fall) / LSB - 1
   * - bench_bin_lsb
     - the same bin from the DNL bench's edges
   * - code_dnl_lsb
     - abs(code_bin_lsb), judged by the row code_dnl (at most 0.3 LSB)
   * - bench_error_lsb
     - abs(code_bin_lsb - bench_bin_lsb), judged by the row code_match (at most 0.03 LSB)
   * - searches
     - how many of the two edges the settled runs at the table's edge did not hold, so that they were searched
   * - runs, cpu_s
     - the transients of the run and their CPU time

The table's run searched the eighteen edges of each corner in one ngspice process and halved each bracket three times, the five corners at a time on a machine of eight cores that ran a .ci/run at low priority beside them (``CODE_EDGES=all signoff sim signoff/ring_tdc.toml edges --samples 0`` in a clean clone of commit b8fbbff, 42 minutes in all, ss_cold the last). Its apertures are in doc/ring_tdc.rst, Code edges. Without the halvings the same run took 68 to 86 runs and 8,412 CPU-s (commit e0a3838).

.. list-table:: The table's run
   :header-rows: 1

   * - Corner
     - Runs
     - CPU-s
   * - tt
     - 129
     - 1,807
   * - ss_cold
     - 139
     - 2,518
   * - ss_hot
     - 129
     - 2,411
   * - ff_cold
     - 127
     - 1,601
   * - ff_hot
     - 122
     - 1,229

.. list-table:: The sign-off bench's code edges (``signoff sim signoff/ring_tdc.toml edges --samples 0`` in the clean clone of commit b8fbbff whose other run made the table, with that table in place)
   :header-rows: 1

   * - Corner
     - aperture_gap_ps
     - code_bin_lsb
     - bench_bin_lsb
     - bench_error_lsb
     - Edge searched, and its drift from the table (ps)
     - Runs
     - CPU-s
   * - tt
     - 2.44
     - 0.047
     - 0.047
     - 0.000
     - none
     - 5
     - 67
   * - ss_cold
     - -0.74
     - -0.007
     - -0.007
     - 0.000
     - none
     - 5
     - 88
   * - ss_hot
     - 2.42
     - 0.047
     - 0.047
     - 0.000
     - none
     - 5
     - 69
   * - ff_cold
     - 2.40
     - 0.039
     - 0.039
     - 0.000
     - none
     - 5
     - 57
   * - ff_hot
     - 2.40
     - 0.037
     - 0.037
     - 0.000
     - none
     - 5
     - 40

The settled runs held both edges at every corner, so none was searched, and the five corners took 321 CPU-s. The run extracted the block again in the table's clone, and the parts of CK's and CKB's capacitance that Magic places by memory order landed where they had in the table's run. In .ci/run on a clean clone of commit 7672eec they landed elsewhere, and the settled runs did not hold tap 1 falling at any corner. Searched, it lay 0.51, 0.36 and 0.46 ps later than the table's at tt, ss_cold and ss_hot, past the check's 0.25 ps, and 0.15 and 0.18 ps later at ff_cold and ff_hot. code_match read at most 0.009 LSB (doc/misses.rst). The fault stop_stage_narrow moves the edges off the table's, so that every corner searches both, and took 218 CPU-s in 14 runs at ff_hot alone, where it read code_match 0.201 LSB and an aperture gap of -7.20 ps against 2.47 ps (``signoff sim signoff/ring_tdc.toml edges --corner ff_hot`` on a patched copy of commit cb3318c).

Arbiter
-------

The arbiter's bench (``benches/arbiter_offset.py``) is a command that signoff runs once for each corner and sample on the extracted cell. Its circuit, method, rows and figures are in doc/arbiter.rst. Each sample's run searches both polarities in one ngspice process by a linear read of the latch, 4 to 10 reads of 0.7 to 1.3 ns, and took 5.5 to 9.5 CPU-s on average at a corner in ``signoff sim signoff/primitives.toml arbiter`` at commit 8243cd9 under ``taskset -c 0,1``. With the three-inverter clock generator and STOP on an ideal edge it took 2.4 to 4.6 CPU-s (the clean-clone run of commit 468475d). The six inverters put the decision about 100 ps later after STOP, so every read runs longer, the kit buffer and the reference's devices enlarge the deck, and the generator's own mismatch spreads the flips further from the table's start. A nominal run took 15 to 18 CPU-s in the run of that commit with ``--samples 0``, and 10 to 22 CPU-s within the 40-sample run, because it searches from a prior to a finer tolerance and adds four settling runs. Commit a786b21 eased the nominal run's tolerance from 0.05 to 0.1 ps and shortened its settling runs from 3.0 to 2.7 ns. Its hand check (``benches/arbiter_hand.py``, part of ``make handcheck``) reads the nominal runs' logs and signoff's values.csv, and runs one small DC sweep a corner for the latch devices' trip point and gm.

CI budget
---------

.ci/run must end within 60 minutes on a machine of two cores, and ``make test`` is held to 45 minutes there, which leaves a quarter of the hour for the machine's own variation. 45 minutes of two cores are 5,400 CPU-s. Each stage of ``make test`` prints one line with its wall time and the CPU time of every process it ran (``time: signoff ring_tdc 483.6 s wall, 905.4 s user, 17.4 s system``), so a CI log shows where the time goes.

Every simulation runs one ngspice thread with the KLU solver, which about halves the extracted ring's runs against the default solver and prints the same figures (see Ring TDC). CPU-s below are user and system time. Figures measured one run at a time on a machine shared with other work vary by 20 to 40% with the load on the machine.

This release
~~~~~~~~~~~~

.. list-table:: Stage lines of ``make test``, in CPU-s with the wall time in parentheses. Run B is .ci/run on a clean clone of commit 2be927f, before the DNL repair, and run C on a clean clone of commit 78f22a7, both under ``taskset -c 0,1`` with nothing else on those cores
   :header-rows: 1

   * - Stage
     - Run B
     - Run C
     - What changed between them
   * - build
     - 2 (2 s)
     - 3 (3 s)
     -
   * - unit tests
     - 92 (94 s)
     - 130 (132 s)
     - the code-edge bench's and the clock runs' tests
   * - signoff primitives
     - 1,149 (627 s)
     - 2,331 (1,239 s)
     - the arbiter bench drives the arbiter through the six-inverter generator from a kit buffer on STOP, with the reference and its counter fingers, 1,719 CPU-s for its 205 runs
   * - signoff ring_tdc
     - 3,297 (1,676 s)
     - 8,557 (5,225 s)
     - the code-edge bench, the faults counter_least_width and stop_stage_narrow, and longer runs of the mended block
   * - hand checks
     - 43 (43 s)
     - 107 (107 s)
     - the clock runs of seed 1 at every corner, and the code-edge table's check
   * - intent and budget
     - 6 (6 s)
     - 11 (12 s)
     -
   * - **make test**
     - **4,588 (2,467 s)**
     - **11,138 (6,743 s)**
     -

In run C ``make test`` took 112.4 minutes, two and a half times the 45-minute line, and .ci/run as long, against the 60 minutes that it must end in on a machine of two cores. The budget does not close for this release (doc/misses.rst). The ring_tdc stage ran, by the times of its run folders: the ring bench 2 minutes, the oscillation bench 5, the DNL bench's 205 runs 34 (about 20 CPU-s a run, against 10.6 in run B, and 14.1 CPU-s for the tt deck of sample 1 re-run alone on a quiet core), the skew bench 192 CPU-s, the code-edge bench 827 CPU-s (98 to 249 a corner), and the faults 37 minutes. Of the faults, stop_stage_narrow took 33.5 minutes alone, because the code-edge bench searches both edges at every corner and signoff ran its five corners one after another (309 to 609 CPU-s a corner, code_match 0.363 to 0.381 LSB). counter_least_width took 197 s, nand_3x_width 91 s, open_feedback_via_osc 154 s, tile_gap 57 s and open_feedback_via_lvs 12 s, each a wall time while the others ran beside it. In run B ``make test`` took 41.1 minutes.

Run D, .ci/run on a clean clone of commit 4889ead under ``taskset -c 0,1`` with another .ci/run of that commit on the machine's six other cores, took 53.7 minutes in ``make test`` and 5,268 CPU-s. Its stage lines read build 0.6 (0.7 s), unit tests 71 (75 s), wide metal 0.5 (0.6 s), signoff primitives 1,119 (609 s), signoff ring_tdc 3,989 (2,436 s, of which the spec check 1,427 s and the faults 1,008 s), hand checks 84 (84 s) and intent and budget 5 (5 s). That is still past the 45-minute line. No run between C and D was timed on two cores, so which commits shortened the ring_tdc stage is not measured.

The wide-metal check (``make wide_metal``) read the 105 layouts in 0.4 to 0.7 s (its stage line in .ci/run on clean clones of commits 08fc3c0 and 7672eec, eight cores), and the fault ring_rail_gap, which rebuilds every layout first, took 1.4 s on one core (a patched copy of commit 08fc3c0). Both came after run C.

.. list-table:: The ring benches in run B, CPU-s a run (wall time of each run folder, two runs at a time on two cores)
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-s a run
     - CPU-s in all
     - Before the arbiters (commit d6e80a3, one run at a time)
   * - ring (7.3 ns)
     - 5
     - 47
     - 237
     - 7.2 to 10.0
   * - osc (20.2 ns)
     - 5
     - 115
     - 576
     - 16 to 25
   * - dnl (to T1's fourth crossing)
     - 205
     - 10.6
     - 2,171
     - 3.1 to 4.9 (2.3 ns)
   * - skew
     - 5
     - 14
     - 69
     - not built then

The nine arbiters, of 34 devices each, and the clock generator are simulated in every run of the block, and none of them switches in these runs, so a run of the block costs 2.7 (DNL, with the early end and the operating-point guess) to 5.8 times (oscillation) a run of the ring alone. That is more than the factor of 2.6 that the stand-in of nine frozen latches gave (Benches still to come). The DNL runs are about half of ``make test``.

Benches still to come
~~~~~~~~~~~~~~~~~~~~~

Each bench that the release order still needs was stood in by a deck of its own, on the extracted ring where the bench will run on it, and timed one run at a time on one core. The stand-ins and their commands are in studies/ci_budget (arbiter, jitter, sram, klayout_lvs and dnl_end), each with a README that gives the method and the runs. Where the plain method does not fit, the bench will use the cheaper method in the last columns, which the stand-in showed to measure the same figure. The ring's estimates were made with a factor of 2.6 for the arbiters, and the last column carries them forward with the factor that run B measured for runs of their kind.

.. list-table:: Estimated CPU time of the benches still to come
   :header-rows: 1

   * - Bench
     - Runs per CI
     - Method the bench will use
     - Stand-in estimate, CPU-s
     - With run B's factor, CPU-s
   * - decode check on the transistor-level ring
     - 27 STOP positions at tt
     - STOP pulsed every 450 ps in three runs of nine, each word read before the next STOP. Two positions gave the same words as single runs (default solver)
     - 265
     - 270 (DNL runs, factor 2.65)
   * - jitter and noise_match
     - 5 with noise, 5 without, 5 .noise, 5 noise_match
     - NT 10 ps, where noise_match reads -9 to -17% against 20% at all five corners, and the run without noise read over its first 20 laps (0.005 to 0.008 ps against the 0.1 ps bar). KLU takes 0.64 of the default solver's time on this deck
     - 1,650
     - 3,680 (oscillation runs, factor 5.8)
   * - the kit's KLayout LVS on every cell
     - about 110 cells
     - every cell placed in one layout and compared in one deep run, which gave the same verdict for each of 100 cells and for two planted faults as the runs one cell at a time
     - 25
     - 25
   * - ring-count and pitch-grid checks
     - every cell with a ring or a tile plan
     - as plain
     - 1
     - 1
   * - read SNM
     - 40 samples and the nominal point at five corners
     - as plain
     - 125
     - 125
   * - hold SNM, write trip and leakage
     - 5 each
     - as plain
     - 10
     - 10
   * - SRAM pattern test
     - 5
     - 16 cycles of 1.0 ns, every phase scaled with the cycle. At tt, ss_cold, ss_hot and ff_hot it read all 64 bits right with the same smallest bitline difference within 8 mV and the same slowest read to 100 mV as the 2 ns cycle
     - 500
     - 500
   * - SRAM DRC, LVS and extraction, the bitcell fault, the TDC isolation test, the guard_ring_gap fault
     - 1 each
     - as plain (not stood in)
     - 30
     - 30
   * - decode model, Icarus test, LEF, symbol, corner reader, datasheet
     - 1 each
     - as plain (not stood in)
     - 20
     - 20

The benches still to come add about 4,660 CPU-s with run B's factors, and run C's ``make test`` used 11,138, so the release order comes to about 15,800 CPU-s against the 5,400 of 45 minutes on two cores. The budget does not close: this release alone takes the line twice over. The two cuts held in reserve, the pattern test at a 20 ps step (about 200 CPU-s less) and the jitter bench's run without noise with its sources left out (about 130 CPU-s less), do not change that. The decision goes to the jitter issue (release step 4), which must either find a method that costs a fraction of a 20 ns run of the block or take the question of CI's length back to the plan (doc/misses.rst).

Rejected on the stand-ins: the DNL bench at a 20 ps step (above), which moved delay_dnl_lsb by up to 0.014 LSB; the oscillation deck at a 20 ps step, which saved about 40% but counted 50 laps at ff_hot against 51 (the decks signoff wrote at commit d6e80a3, default solver, at tt, ss_cold, ss_hot and ff_hot); jitter over 20 laps in place of 40, which strayed up to 25% from the 40-lap figure of the same run; and every sample of a corner in one ngspice process, which halves the read SNM runs but is refused by signoff, since a deck simulates one sample.

Rules for benches not built yet
-------------------------------

This rule comes from the second reading of the plan (doc/design_review.rst, case D). Cases A and C, the two laps of the DNL bench and the arbiters' offsets in its bin edges, are built.

- The SRAM pattern bench writes each pattern to row 0 and its complement to row 7 and then reads row 0 and row 7, so every read follows opposite bitline data.
