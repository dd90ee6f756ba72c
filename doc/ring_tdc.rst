Ring TDC core
=============

ring_tdc is the fine quantizer core: the nine-stage NAND ring laid out whole in one row of stage tiles, and above each stage its rising-edge arbiter, turned upright, all inside one ptap guard ring. STOP reaches the arbiters and the taps through a clock generator at the east end of the arbiter row. Arbiter k compares its held tap with the ring's reference REF on the rising edge of STOP and holds the decision as Q\ :sub:`k`.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - VDD, VSS
     - supply
     - 1.2 V and ground
   * - START
     - input
     - launches the ring on its rising edge
   * - STOP
     - input
     - samples the ring on its rising edge
   * - LAP
     - output
     - buffered T9, one transition per lap
   * - Q1 to Q9
     - output
     - arbiter decisions in stage order T1 to T9, high when tap k stood above REF

STOP drives only the clock generator's input inverter, 5.6 um of gate, and the generator's own inverters set the clocks' timing, so that a slow driver moves CK against CKB by at most 0.44 ps (Arbiter row, below). The block's code edges and the DNL figures were taken with STOP from a kit sg13g2_buf_4 fed by a 100 ps ramp, which gives a 29 to 45 ps edge (10 to 90%) at the pin over the corners (studies/stop_edge), and the skew bench's with an ideal 15 ps edge.

Every tap holds low while STOP is high, so all nine latches leave REFH high. When STOP falls, the nine REFH share that charge with REF, which only the reference's bias current restores, slowly. After STOP has been held high through power-up, START must therefore wait for REF to settle. No least wait has been measured.

Q1 to Q9 leave on Metal4 at the north edge in stage order, each in the arbiter column of its place in that order, and STOP enters on Metal3 at the east edge. The ring nodes N1 to N9 are labelled on Metal3 in the top cell, and the taps T1 to T9, the reference REF and the clocks CK and CKB on their own metal, so that a bench can probe them under a layout fault (v(xdut.n9), v(xdut.t4), v(xdut.ref)). They are not ports.

Stage tiles
-----------

Every stage is one tile. A tile holds, in one diffusion row each for NMOS and PMOS, the NAND2 drawn B A A B, the frozen tap on its output, and the LAP buffer's inverters on the tap. The frozen tap is the tap inverter between clock fingers, an NMOS on CKB below it and a PMOS on CK above it, drawn VSS CKB TN Y T Y TN CKB VSS in the NMOS row. While STOP is low the clock fingers conduct and the tap follows its ring node. When STOP rises they cut the tap off its rails and T holds. The two TN regions are joined by Metal1 below the narrow tap fingers, and TP likewise above them.

The clock fingers' gates are joined by a poly bar in the rail gap of their row and contacted beyond the tap rail's strap, so CKB runs on a Metal2 line through the tiles below the NMOS row and CK on a Metal3 line above the PMOS row. Both lines stay clear of the Metal3 tracks of the ring wires, which couple to nothing else. When CK and CKB shared the tracks' span at first, N6 carried 7.3 fF, 2.2 fF of it to CKB.

Only stage 9's tile (ring_stage_lap) carries the real LAP buffer. Stages 1 to 8 carry the buffer's first stage as a load of the same gates on T with their channels on the rails, and its second stage as dummies, so the nine taps see one load and nothing else switches. With the whole buffer on every tap the ring with its arbiters drew 358 uA at tt, and 309 uA once the eight copies stopped switching (``signoff sim signoff/ring_tdc.toml ring`` at commits fff448f and 9878195).

.. list-table:: Devices of one stage tile (L = 0.13 um)
   :header-rows: 1

   * - Device
     - NMOS
     - PMOS
   * - NAND2
     - two series stacks, every finger 0.66 um
     - 2 x 0.66 um on each input
   * - tap inverter
     - 2 x 0.40 um
     - 2 x 0.74 um
   * - clock fingers
     - 2 x 1.2 um on CKB
     - 2 x 1.8 um on CK
   * - LAP buffer, first stage (or its load copy)
     - 2 x 0.15 um
     - 2 x 0.22 um
   * - LAP buffer, second stage (or dummies)
     - 2 x 0.15 um
     - 2 x 0.22 um

The NAND2 went from 0.74 um to 0.66 um fingers so that the supply row holds, and the tap from 2 x 0.30 and 2 x 0.45 um to 2 x 0.40 and 2 x 0.74 um. The arbiter loads its tap with about 6 fF of wiring and its latch, so the tap's rising and falling edges reached REF up to 8 ps apart with the first tap, which showed as bins alternately 0.1 to 0.18 LSB wide and narrow. The stronger PMOS balances the two edges, and the larger tap gives a steeper held tap.

Stage 1's tile (ring_start) brings the NAND2's second input out as EN, which the plan joins to START. The other tiles tie that input to VDD with a gate contact above the PMOS row. A tile ends on its supplies at both sides, and its end contacts are centred on its boundary, so neighbouring tiles share those contacts and only the row ends carry dummies. The row-end tile (ring_end) holds one dummy finger in each row. Every tile is drawn on the band of the widest finger, the clock fingers', so that the rails, rows and gate lanes line up across the row, and on a 0.05 um pitch. A clock finger must be at least 0.945 um wide beside a 0.40 um tap finger, so that the tap rail's join passes the tap output's strap, which the Metal1 area rule lengthens. A narrower one is refused when the description is loaded, with that figure and the rules named.

The stage tile is 6.50 um wide and 5.65 um high, the width of an arbiter turned upright, and a stage narrower than the arbiter is drawn that wide. The row-end tile is 0.55 um wide.

The reference tile (ring_reference) sits at the east end of the row, inside the row-end tile. It is a self-biased replica of the tap inverter, built as two parallel stacks of four series fingers on each side (0.15 um NMOS and 0.40 um PMOS fingers), and draws about 1 uA at tt. At the tap inverter's own ratio (0.28 um PMOS fingers) the narrow NMOS fingers held REF 20 to 52 mV below the tap's switching point, so that every rising tap crossed it early and every falling tap late, and the taps' crossings alone made the bins alternate narrow and wide by up to 0.09 LSB at the nominal point. The wider PMOS fingers take REF to 7 to 27 mV below the switching point (a schematic-level DC run of the tap inverter with its clock fingers and of the stacks, at the five corners), and the crossings' alternation to about 0.01 LSB (nominal runs of the DNL deck at the five corners). The fingers stand closer than two gate contacts can, so a poly bar on the gate lane joins each stack's gates and one contact takes each bar to REF.

Between the two stacks stand the counter fingers, five NMOS of 1.2 um and five PMOS of 1.8 um, every gate on CKB and both terminals on REF. When STOP rises, CK couples into REF through the nine hold gates' PMOS (2 x 1.45 um each) and the CK bus, and REF, which only the reference's bias current holds, would rise by about 0.18 V before the hold gates close. CKB falls at the same time, and the counter fingers take the opposite charge off REF. The skew bench reads REF's move from before STOP to CK's rise past 80% of VDD with the ring at rest, and the row ref_kick holds it to 40 mV. The CKB gates are joined by a poly bar below the NMOS row and reach a Metal2 line at the height of the stage tiles' CKB line, which the tile continues.

A stage may be sized apart from the others with the description's stage_sizes table, which maps a stage instance to the devices it changes. That stage gets a tile of its own, and every tile is drawn on the band of the widest finger. Three sized variants of the block in the size grid (grid_ring_wide_stage, grid_ring_least and grid_ring_l500), listed in signoff/ring_tdc.toml, hold these paths to DRC and LVS in every run, arbiters included.

Arbiter row
-----------

The arbiter row stands 0.55 um above the ring row, the ring's well overhang and the well space to the arbiters' NMOS diffusion. From west to east it holds a filler as wide as the row-end tile, the nine arbiters over their stages in the ring's folded order, and the clock generator. Each arbiter (doc/arbiter.rst) is turned a quarter anticlockwise, so its rows run up the column and its rails lie at the column's sides. Every second arbiter is mirrored and laid one rail west, onto the VSS rail of its neighbour, whose shapes it repeats exactly, so that no two rails of different supplies meet. The VDD rails of the next pair stand a rail's width apart, and their wells are joined.

The clock generator is drawn on the arbiter's lane method in one NMOS and one PMOS row as long as an arbiter, turned the same way. STOP drives only the input inverter. Its output STOPN feeds two branches. CK follows through three more inverters (buffer, stop stage and CK driver), and CKB through two (predrive and CKB driver). Every stage has an even finger count, so that neighbouring stages share their supply regions.

.. list-table:: Clock generator, west to east (L = 0.13 um)
   :header-rows: 1

   * - Stage
     - Input, output
     - NMOS
     - PMOS
   * - input
     - STOP, STOPN
     - 2 x 1.2 um
     - 2 x 1.6 um
   * - buffer
     - STOPN, STOPI
     - 2 x 1.4 um
     - 2 x 1.6 um
   * - predrive
     - STOPN, STOPD
     - 2 x 1.25 um
     - 2 x 1.425 um
   * - stop stage
     - STOPI, STOPB
     - 2 x 1.4 um
     - 2 x 1.6 um
   * - CK driver
     - STOPB, CK
     - 8 x 0.8 um
     - 8 x 1.6 um
   * - CKB driver
     - STOPD, CKB
     - 6 x 1.4 um
     - 6 x 1.0 um

A rising tap is held when CK turns off its clock PMOS, and a falling tap when CKB turns off its clock NMOS, so how late CK rises against CKB's fall decides how the arbiters' apertures for rising and falling taps compare. The branch to CK holds one inverter more than the branch to CKB, so that lead scales with the inverters' delay over the corners, as does the difference of the held taps' own charge sharing that it balances. The predrive's PMOS sets its size. The buffer and the stop stage are as wide as the column's rows take, 1.4 um NMOS and 1.6 um PMOS fingers, and the input inverter and the predrive nearly so, because a weak stage into a driver's 14 to 19 um of gate turns its own mismatch into a spread of CK against CKB, which the nine arbiters share. In the arbiter bench's samples at tt that spread was 2.64 ps at one sigma with the stages at a third to four fifths of these widths, and with these it is 2.24 ps (benches/arbiter_samples.toml, the runs of commits 21ffec5 and 166edc4). The input inverter loads STOP with 5.6 um of gate, and its own output edge, not the pin's, sets the clocks' timing. With an ideal 15 ps edge, a kit sg13g2_buf_4 or a kit sg13g2_buf_1 at the pin, CK less CKB moves by at most 0.44 ps at any corner, and CK rises 106 to 193 ps after STOP's 50% point (studies/stop_edge).

Wiring
------

Each stage tile brings A, Y, T and (on stage 9) LB and LO up on Metal2 columns over its routing span, and every net that joins two or more columns gets one Metal3 track over the row. The ring uses three tracks, spread over the span.

Each tap continues on its Metal2 column through the top of its tile into the row gap, jogs there on Metal3 to its arbiter's T lane, and rises on Metal4 to a via stack on that lane. The jogs of mirrored and plain columns differ in length, so each is lengthened away from the lane, inside its own column, to the longest. REF, CK and CKB run on Metal3 buses across the arbiter row, each at the height at which every arbiter keeps a via stack on that net's lane. The arbiter keeps those places when it is drawn, clear of every other net's Metal2 and of one another. REF comes up from the reference tile's column through the row gap and on Metal4 at the generator's west edge. CK and CKB come down on Metal4 beside the generator's lanes to their buses and on to the stage tiles' clock lines. Q1 to Q9 drop on Metal4 to tracks of their own between the buses and the taps' stacks, cross to their port's column and rise to the north edge. The arbiter row's rails are joined by Metal3 straps near their top, VSS to the guard ring at both ends and VDD on Metal4 down to the ring row's VDD rail over its west end. The guard ring's south side is joined to the ring row's VSS rail by Metal1 over the row's whole length. The Activ clearance between them is 0.21 um (Act.b), and M1.e asks 0.22 um beside the eight stretches of 1.32 um where the ends that neighbouring stage tiles share widen the rail past 0.3 um.

Per-node capacitance budget
---------------------------

Every ring node may carry at most 5.5 fF and must carry at least 1.7 fF of extracted capacitance (studies/ring_budget). ``make budget`` sums every extracted capacitor on each ring node with ``python -m epitile.budget``, counting the pieces that resistance extraction splits a net into and counting a capacitor between two ring nodes on both.

.. list-table:: Extracted capacitance of the ring nodes (``make budget`` on the build of commit 39e8991)
   :header-rows: 1

   * - Node
     - N1
     - N2
     - N3
     - N4
     - N5
     - N6
     - N7
     - N8
     - N9
   * - fF
     - 3.95
     - 3.96
     - 3.95
     - 3.51
     - 4.09
     - 4.26
     - 4.42
     - 3.61
     - 4.01

The taps carry more, 6.1 to 6.3 fF of wiring each, of which about 3 fF lies inside the arbiter cell (its T lane beside REFH and its latch nodes) and the rest on the way from the tile (its Metal2, the jog, the Metal4 rise and the stack).

Area
----

The block fills 1468.3 um2 (67.29 by 21.82 um, the bounding box from which signoff takes ring_tdc.area_um2, of the layout of commit e0a3838), against the specification's 1500 um2 for the ring, taps, arbiters, reference and guard ring. The ring row is 65.15 um long and 5.65 um high, the arbiter row 14.75 um high with its gap, and the generator's column 6.2 um wide. The nine arbiters take 831 um2 of it. The latch's wider NMOS pair made the arbiter 0.05 um taller and the block 3.4 um2 larger.

STOP's skew
-----------

benches/ring_skew.py, a command bench of signoff/ring_tdc.toml, finds in the extracted netlist the gates of every tap's clock fingers and of every arbiter's hold gate, runs the block with the ring at rest and STOP rising in 15 ps, and takes each gate's 50% point after STOP's. A tap's skew is the mean arrival of CK and CKB at its clock fingers less the mean over the nine, and the row stop_skew holds the largest to 2 ps, a project budget of about 0.05 LSB at ff_cold. A late clock freezes its tap late, so the code edge moves earlier by the skew. The DNL bench adds no skew of its own, because the block's code edges that it takes (benches/code_edges.toml) hold each arbiter's skew already.

Code edges
----------

A code edge is the STOP time, at the STOP pin's 50% point, at which an arbiter's settled decision flips, and its aperture is that time less its tap's crossing of REF with STOP low. The code-edge bench (doc/benches.rst, Code edges) raises STOP through a kit sg13g2_buf_4 against the running extracted block and finds all eighteen edges of laps 2 and 3 at the nominal point of each corner. They are kept in benches/code_edges.toml, from which the DNL bench takes its bin edges. In every sign-off run the bench holds the edges of tap 1 falling and tap 2 rising in lap 2 to the table, and the rows code_match and code_dnl judge the bin that they make.

.. list-table:: Apertures of the block, in ps (``CODE_EDGES=all signoff sim signoff/ring_tdc.toml edges --samples 0`` at commit b8fbbff, in a clean clone)
   :header-rows: 1

   * - Corner
     - Rising taps 1 to 8
     - Falling taps 1 to 8
     - Tap 9, rising and falling
     - Rising less falling, mean of nine each
   * - tt
     - -130.60 to -129.48
     - -133.69 to -132.60
     - -127.42, -131.30
     - 3.01
   * - ss_cold
     - -155.20 to -152.55
     - -154.36 to -152.90
     - -150.90, -152.05
     - -0.17
   * - ss_hot
     - -165.02 to -163.65
     - -168.39 to -166.97
     - -161.08, -165.27
     - 3.18
   * - ff_cold
     - -105.94 to -105.05
     - -109.00 to -108.03
     - -103.45, -107.07
     - 2.89
   * - ff_hot
     - -115.81 to -115.00
     - -119.05 to -117.95
     - -113.41, -117.10
     - 2.93

The apertures are negative because the clocks freeze the taps 106 to 193 ps after STOP's 50% point, so the decision is made on the tap about as it stood that long before. Rising and falling taps are decided within 3.2 ps of each other on the mean at every corner, the widest at ss_hot (0.044 LSB); a rising tap is decided later except at ss_cold. Arbiter 9 decides later than each of the other eight at every corner, by 1.6 to 2.6 ps beyond the latest of them for a rising tap and 0.9 to 1.7 ps for a falling one. Its tap is the one that drives the real LAP buffer, while the other taps carry a load copy whose output does not switch. In a scratch copy of the arbiter bench at tt whose tap drove a LAP buffer's first stage into a second stage and 2 fF, in place of the load copy, the nominal apertures moved 2.1 ps later for a rising tap and 0.65 ps later for a falling one, most of arbiter 9's lateness (not kept). The DNL bench takes arbiter 9's edges in with the rest.

DNL
---

The DNL bench (benches/ring_dnl.sp with the post script benches/ring_dnl.py) runs the extracted block with STOP low for three laps after START, for each mismatch sample, and prints when each tap crosses REF in laps 2 and 3 and which way it crossed. The run ends 20 ps after T1's fourth crossing, the last one measured, by breakpoints on T1. The post script moves each crossing to the code edge that the arbiter makes of it:

- by the block's own aperture of that arbiter and polarity, the STOP time at which its decision flips less the tap's crossing, less the mean of the eighteen apertures of the corner. The apertures come from benches/code_edges.toml, which the code-edge bench writes from the extracted block with STOP raised through a kit buffer (doc/benches.rst, Code edges);
- and in mismatch sample N by the arbiter's decision offset for that polarity from the arbiter bench's own 40 samples (benches/arbiter_samples.toml, which ``python3 benches/arbiter_samples.py`` writes from signoff's primitives run), less the nominal part that the offset holds, the arbiter bench's nominal aperture of that polarity less the mean of both. Sample N of the DNL takes for arbiter k the arbiter bench's sample N + k - 1, counted round the 40, so that every sample sees nine different arbiters;
- and, since each sample of the arbiter bench draws a clock generator of its own while the block has one, by the arrival of the clock that holds the tap (CK for a rising tap, CKB for a falling one) in the arbiter bench's sample N less that in the arbiter's own sample, at 1 ps of edge per ps of clock (doc/arbiter.rst, Figures). The arrivals come from a run of each sample's deck with a 15 ps edge at the STOP pin, kept in benches/arbiter_samples.toml.

Bin k runs from edge k to edge k + 1, and bin 9 to edge 1 of the next lap. DNL_k is the bin over a ninth of that lap at T1, less one, and dnl_lsb is the largest of the eighteen. delay_dnl_lsb is the same from the crossings alone, for the row dnl_delay. The row dnl_nominal holds dnl_lsb at the nominal point of each corner, five runs, for deterministic faults.

The arbiters' mismatch offsets come from the arbiter bench rather than from the block, because finding each arbiter's flip in the ring by a search on STOP takes several runs of the block for each of its eighteen edges, which the code-edge table's run does once a corner at the nominal point but which every sample could not afford. The bench drives the extracted arbiter cell with the frozen tap, the clock generator and the reference as drawn in the block, with the taps' and clocks' wiring as extracted from it (doc/arbiter.rst). Every arbiter draws its mismatch from its own sample of the bench, and a sample shares none of its devices with the ring's sample. The frozen tap's mismatch is drawn apart for each arbiter there, as the block's nine taps are, and the generator's is one for all nine, as above.

.. list-table:: The DNL bench over 40 samples a corner, in LSB, with stop_skew (``signoff run signoff/ring_tdc.toml`` in .ci/run on a clean clone of commit 7672eec)
   :header-rows: 1

   * - Corner
     - dnl, mean and sigma
     - dnl, mean plus three sigma
     - dnl_delay, mean plus three sigma
     - dnl_nominal
     - stop_skew (ps)
   * - tt
     - 0.177, 0.044
     - 0.308
     - 0.167
     - 0.116
     - 0.24
   * - ss_cold
     - 0.150, 0.043
     - 0.281
     - 0.175
     - 0.060
     - 0.23
   * - ss_hot
     - 0.171, 0.039
     - 0.288
     - 0.169
     - 0.110
     - 0.23
   * - ff_cold
     - 0.173, 0.045
     - 0.308
     - 0.172
     - 0.110
     - 0.26
   * - ff_hot
     - 0.172, 0.048
     - 0.315
     - 0.173
     - 0.104
     - 0.25

The locked row dnl fails at three corners, at 0.308 LSB (tt), 0.308 LSB (ff_cold) and 0.315 LSB (ff_hot) against 0.3, and holds at ss_cold (0.281) and ss_hot (0.288). It stays on signoff/pending, whose reason gives these figures. With the 0.3 um latch NMOS, REF at the tap inverter's own ratio and the narrower clock generator, the same bench read 0.36 to 0.42 LSB (the run of commit e1cdc3f). Without mismatch the block's own code edges give 0.060 to 0.116 LSB (dnl_nominal). The arbiters' offsets alone, on a ring of equal bins, give 0.20 to 0.27 LSB at mean plus three sigma (studies/dnl_parts), and the taps' crossings alone 0.17 to 0.18 LSB (dnl_delay). The three misses are smaller than the 0.02 to 0.03 LSB by which such a figure over 40 samples moves with the draw alone (doc/misses.rst), but the row is judged on its fixed seeds, and there it fails. The arbiter's offset is out of reach within the block's area (doc/arbiter.rst). The sign-off run of commit fe70b0a read the other rows of the block:

.. list-table:: The block's other rows (``signoff run signoff/ring_tdc.toml`` at commit fe70b0a)
   :header-rows: 1

   * - Corner
     - Stage delay, 18 values (ps)
     - lap_match (%)
     - Laps in 20 ns
     - Supply (uA)
     - ref_kick (mV)
     - code_dnl (LSB)
   * - tt
     - 56.2 to 58.9
     - 0.052
     - 38
     - 289.1
     - 8.0
     - 0.044
   * - ss_cold
     - 67.1 to 71.3
     - 0.14
     - 32
     -
     - 15.0
     - 0.007
   * - ss_hot
     - 70.6 to 74.0
     - 0.025
     - 31
     -
     - 6.4
     - 0.052
   * - ff_cold
     - 44.7 to 47.8
     - 0.30
     - 48
     -
     - 2.6
     - 0.036
   * - ff_hot
     - 46.6 to 50.4
     - 0.45
     - 46
     -
     - 11.3
     - 0.038

The slowest stage, 74.0 ps at ss_hot, keeps 6.0 ps of room to the 80 ps row, the supply 10.9 uA to the 300 uA row, and the area 31.7 um2 to the 1500 um2 row. The wider latch pair cost 8.2 uA of supply and 3.4 um2 of area. code_match read under 0.0001 LSB at every corner, since the settled runs held both edges at the table's. Before the arbiters the ring ran at 62.3 to 65.9 ps at ss_hot and drew 267.7 uA (commit 92b20ef).

Faults
------

.. list-table:: Faults of signoff/ring_tdc.toml (.ci/run on a clean clone of commit cb3318c, on eight cores)
   :header-rows: 1

   * - Fault
     - Planted by
     - Caught by
   * - tile_gap
     - the tiler leaves one pitch step between neighbouring tiles
     - drc (CntB.a1 where the shared end contacts of neighbours no longer coincide, in ring_tdc and in each sized ring of the size grid)
   * - tap_nets_crossed
     - the plan gives stage 6 the tap net of stage 5
     - ``make intent``, as a command fault
   * - unfolded_ring
     - the plan places the stages and their arbiters in ring order, so the feedback wire runs the length of the row
     - ``make budget``, as a command fault (N9 carries 7.30 fF against 5.5)
   * - open_feedback_via_lvs
     - the Via2 from the N9 track onto stage 1's input is left out
     - lvs (197 nets in the layout against 196 in the schematic, in ring_tdc and in each sized ring)
   * - open_feedback_via_osc
     - the same patch
     - spec:oscillation, 0 laps at all five corners
   * - nand_3x_width
     - stage 5's NAND2 drawn at 3.96 um a device, three times the others'
     - spec:dnl_nominal, 0.613 to 0.683 LSB against 0.3 at the five corners
   * - counter_least_width
     - the reference's counter fingers drawn at 0.75 um a device, against 6.0 um (NMOS) and 9.0 um (PMOS)
     - spec:ref_kick, 168.2 to 185.1 mV against 40 at the five corners
   * - stop_stage_narrow
     - the clock generator's stop stage drawn a third narrower, so CK rises later against CKB's fall
     - spec:code_match, 0.195 to 0.216 LSB against 0.03 at the five corners

The fault ring_rail_gap (tests/faults/ring_rail_gap.patch) leaves the guard ring's south side unjoined to the ring row's VSS rail. The kit's deck passes it (doc/misses.rst), and ``make wide_metal``, run as a command fault, finds M1.e 8 times in ring_tdc and in grid_ring_least and grid_ring_wide_stage, and 10 times in grid_ring_l500 (``make -B all`` and ``make wide_metal`` on a patched copy of commit 08fc3c0, whose clean-clone .ci/run caught it on the same line).

The narrow stop stage holds rising taps later than the code-edge table holds them. Only the block's own edges show it, so it is judged on code_match, whose settled runs at the table's edges no longer decide on either side of them, so that the bench searches both edges at every corner. Its five corners ran one after another and took 1,377 CPU-s. The reference's counter fingers at the least width take too little charge off REF when CKB falls, and REF rises with CK's kick. The wide stage 5 loads N4, so stage 4, which drives it, slows, and bin 3 widens while bin 4 narrows by as much. The shift is the same in every sample, so the fault is judged on dnl_nominal, the locked row's figure at the nominal point of each corner, which costs five runs where dnl costs 200. In the oscillation deck of the open-via fault, stage 1's floating input is held near ground by the shunts, so N9 stays high. LVS does not match that layout, so its extracted netlist keeps the layout's own names for the arbiters' inner nets and CK, and ngspice passes over those nodes of the deck's operating-point guess. Until the guess gave plain numbers instead of expressions of vdd, ngspice stopped on it there with a syntax error, and the fault was not caught (the run of commit 106fc2c). A ring whose N9 has not once fallen to mid-rail 5 ns after START has stopped, so the deck ends the run there and the post script counts no lap on it, where a running ring is run for the whole 20 ns.
