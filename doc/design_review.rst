Design review
=============

The first design review of the plan found nine failure cases, and a second reading of the plan added four more. One more case was found in the built block after both. Each row below gives the case, how much it matters, what the design does about it, and the test or run that covers it. Where the part is not built yet, the row names the release step that builds it (steps as in the release order of the architecture). Figures in the first table are the review's own, from its pre-layout stand-in runs.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Halving the bitcell pull-down leaves the read SNM above 150 mV at most corners, and read_snm is a stretch row, so the 150 mV flag alone never catches the weak cell.
     - high
     - The SNM report prints read SNM, hold SNM and read bump at every corner and flags any that moved more than 5% from a committed baseline of the signed-off cell, or fell below the specification. The fault is a command entry on that report.
     - Not built yet (step 7, bitcell).
   * - 2
     - An arbiter input on a ring node and 1 to 2 fF of wire push the ss_hot stage delay past 80 ps, and the same load dilutes the three-times-wide stage fault.
     - high
     - Arbiters hang on the tap outputs. The stage is sized for its extracted load and each ring node gets a capacitance budget read from the extracted netlist (ss_hot below 72 ps, ff_cold above 30 ps).
     - Met. The arbiters hang on the tap outputs, and a ring node carries only the next stage and its tap inverter. The stage is sized for its extracted load: ``make budget`` holds every ring node of the extracted block to the budget of studies/ring_budget (3.5 to 4.4 fF), and the stage_delay row measures all nine stages, both edges, after RC extraction at all five corners, 70.6 to 74.0 ps at ss_hot and 44.7 to 47.8 ps at ff_cold (doc/ring_tdc.rst). The 72 ps of the budget is passed by 2.0 ps at ss_hot, inside the 80 ps row, since the NAND2 shrank to 0.66 um fingers to keep the supply row and the tap grew to balance its edges under the arbiter's load. The wide-stage fault is judged on the nominal point of the locked row's figure.
   * - 3
     - Odd and even laps differ by a fixed step, which jitter and lap_match would read as noise, and a LAP buffer multiplies the step.
     - high
     - Laps are taken at N9, labelled in the top cell. Jitter is the rms of the two-lap period divided by the square root of 2, and a noiseless run must read below 0.1 ps.
     - Not built yet (step 4, jitter).
   * - 4
     - The simulation budget of CI does not close with ten-lap DNL runs and long jitter runs.
     - high
     - Three-lap DNL runs, 40-lap jitter runs, a 10 ps maximum step, one ngspice thread and a measured CPU time for every bench.
     - Every deck sets num_threads to 1, the ring decks a 10 ps maximum step, and every simulation uses the KLU solver. doc/benches.rst (CI budget) holds the stage lines of ``make test`` (5,268 CPU-s in 3,219 s on two cores, 53.7 minutes, .ci/run on a clean clone of commit 4889ead) and an estimate from a stand-in for every bench still to come, with the cheaper method that each will use where the plain one does not fit (studies/ci_budget). This release alone is past the 45-minute line, so the finding is not closed (doc/misses.rst). The DNL row keeps three-lap runs, which end at T1's fourth crossing and start from a given operating point. A fault that moves every sample alike is judged on a nominal row, so nand_3x_width costs five runs instead of 200. The jitter bench is not built yet (step 4).
   * - 5
     - A LAP buffer input on N9 alone, or an unbalanced tap inverter, puts 0.24 to 0.34 LSB of DNL into the bins before mismatch.
     - medium
     - Every tap output carries its arbiter and one load equal to the LAP buffer's first stage. The tap inverter is balanced, and the DNL bench reads its bins at the arbiters' threshold.
     - In part. Stage 9 carries the LAP buffer and the other taps a load copy of its first stage with the second as dummies, so the nine taps are loaded alike and nothing else switches (doc/ring_tdc.rst). The tap was first balanced for its switching point only, and under the arbiter's load its rising and falling edges reached REF up to 8 ps apart, which the larger tap with a stronger PMOS closed. REF, which the reference's narrow NMOS fingers held below the tap's switching point, now stands closer to it, so rising and falling taps no longer cross it apart. With the block's own code edges in the bin edges, the DNL reads 0.060 to 0.116 LSB at the nominal point and 0.281 to 0.315 LSB at mean plus three sigma, so the locked row dnl fails on mismatch at three corners (.ci/run on a clean clone of commit 7672eec, doc/ring_tdc.rst, DNL).
   * - 6
     - With the feedback via open, the oscillation run voids on a failed measure, and a voided run is no catch.
     - medium
     - The oscillation deck counts crossings of N9 in a post script and sets rshunt, so a stopped ring prints a low count. Measures that a stopped ring cannot meet are in the ring bench's may_fail.
     - The oscillation deck of signoff/ring_tdc.toml has no measure, benches/osc_count.py counts N9's crossings, and the deck sets rshunt. Every measure of the ring bench is in its may_fail. The fault open_feedback_via_osc leaves out the Via2 of N9 onto stage 1's input and is caught by the oscillation row with 0 laps at all five corners, each run completing (doc/ring_tdc.rst).
   * - 7
     - The claim of a few millivolt sampler offset was false, since a minimum pair has about 28 mV sigma.
     - medium
     - The claim is dropped. The arbiter sits on the tap output and its offset is measured.
     - The arbiter offset rows of signoff/primitives.toml, on the extracted cell over 40 samples at every corner (0.10 to 0.14 LSB at mean plus three sigma, each sample's own clock generator included, doc/arbiter.rst), and benches/arbiter_hand.py, which predicts the spread from the latch pairs' threshold mismatch over the held slope (the NMOS pair alone for a rising tap, both pairs weighted by their gm for a falling one) and the spread of the clock that holds the tap. The row's 0.05 LSB is out of reach with five recorded attempts (studies/arbiter, Choice), and the offsets as measured move the bin edges of the DNL bench, where the locked row dnl fails at three corners (doc/ring_tdc.rst, DNL).
   * - 8
     - At the mid-rail reference the arbiter's NMOS input pair has only about 0.1 V of overdrive at ss_cold, so its decision delay depends on direction.
     - medium
     - The input stage must be shown to decide at ss_cold (a complementary pair is one way). The arbiter bench measures both directions at every corner.
     - In part. The arbiter is a CMOS latch on the frozen tap and the held reference, both of whose inverters conduct near mid-rail. Its bench decides both directions at all five corners, ss_cold included, with an offset printed for each of the 200 samples, and arbiter_settle holds the decision within 2,500 ps (doc/arbiter.rst). studies/arbiter found the case worse than the review: an NMOS StrongARM did not decide against the 0.6 V reference at any corner, a double tail on the live tap split the two directions by 5 to 11 ps, and a complementary double tail on adjacent taps left one of its pairs without current in each direction. In the block, with STOP from a kit buffer, the two directions are decided within 3.2 ps of each other on the mean at every corner (``CODE_EDGES=all signoff sim signoff/ring_tdc.toml edges --samples 0`` at commit b8fbbff, doc/ring_tdc.rst, Code edges).
   * - 9
     - KLayout writes GDS timestamps by default, so a byte-identical isolation test fails on a correct design.
     - medium
     - GDS is written with gds2_write_timestamps off and a fixed cell order, and netlists carry no date or path.
     - tests/test_views.py: test_build_repeats_across_a_second (one cell written twice across a one-second boundary, byte-identical GDS and netlist) and test_netlist_carries_no_date_or_path.

Cases from the second reading
-----------------------------

All four held for the plan. Case 1 was shown with a pre-layout stand-in simulation (studies/lap_polarity). Cases 2 to 4 concern parts that are not built yet, so they were worked by reading the plan and by arithmetic, and no simulation was run for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - A
     - The DNL bench reads its nine bins in lap 3 only, where each node moves one way. A slow pull-up in stage 5 (rising delay 0.35 LSB too long) shows only in the laps where N5 rises. In the stand-in of studies/lap_polarity (python3 lap_polarity.py), lap 3 read at most 0.071 LSB with the fault and 0.074 without it, while lap 2 read 0.433 LSB in bin 5.
     - high
     - The DNL bench measures the nine bins in lap 2 and in lap 3 of every sample and prints the largest of the eighteen values of abs(DNL).
     - benches/ring_dnl.sp reads the nine bins in lap 2 and in lap 3 and prints the largest of the eighteen, and tests/test_ring_dnl.py shows that a bad bin is read in either lap. Study: studies/lap_polarity.
   * - B
     - A tile-plan or mirroring error that joins the word lines of rows 3 and 4 reaches both the netlist and the layout from one Placement, so LVS matches, and the pattern test, which uses rows 0 and 7, reports no error.
     - high
     - An xschem schematic of sram8x8, drawn apart from the tiler with its eight word lines and eight bitline pairs, joins the netgen intent check.
     - Not built yet (step 8). The rule stands in the reasons of the pending rows epitile:cell:sram8x8 and sram:spec:pattern_errors.
   * - C
     - The DNL transient leaves out the arbiter offsets and adds them only when the code-density study differs by more than 0.05 LSB. A bench figure of 0.28 LSB plus 0.04 LSB of arbiter widening passes, while the real bin is 0.32 LSB.
     - high
     - Each arbiter's decision offset, with its mismatch sample and its direction, always moves the bin edges in the DNL bench, and the 0.3 LSB row holds that total. The 0.05 LSB allowance is dropped.
     - Not met. benches/ring_dnl.py puts every bin edge at the block's own code edge (benches/code_edges.toml) and moves it by its arbiter's decision offset for that polarity and sample, from the arbiter bench's own samples with one clock generator shared by the nine. That total reads 0.281 to 0.315 LSB at mean plus three sigma over 40 samples, past 0.3 at tt, ff_cold and ff_hot (.ci/run on a clean clone of commit 7672eec, doc/ring_tdc.rst).
   * - D
     - If every access writes a word and reads it back at once, a precharge that never turns on still passes, because the bitlines keep the written data.
     - high
     - For each pattern, the pattern is written to row 0 and its complement to row 7, then row 0 and row 7 are read, so every read follows opposite bitline data. This still fits in 16 cycles.
     - Not built yet (step 8). The rule stands in the reason of the pending row sram:spec:pattern_errors and in doc/benches.rst.

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E
     - With STOP from a kit buffer, falling taps were decided 10 to 18 ps before rising ones: CK kicked REF, and STOP's edge moved CK.
     - high
     - Counter fingers on REF, a six-inverter generator.
     - Rows ref_kick, code_match; dnl fails on mismatch at three corners.
