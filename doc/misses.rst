Misses
======

Test cases that fail stay in the suites and are listed here, and so are weaknesses found by a probe or by reasoning. Nothing here fails CI.

Failing test cases
------------------

None at present.

Known weaknesses
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Weakness
     - Case
     - Where it will be closed
   * - Dummies are not compared by LVS
     - signoff's LVS drops devices whose terminals are all on one net, so a placement that lost a dummy finger in both its netlist and its drawing still matches. Only tests/test_views.py (test_every_row_end_has_a_dummy and test_dummies_are_tied_to_one_supply) reads the dummies, and it reads the placement and the netlist, not the GDS.
     - The ring-count check, which counts dummies from the kit's KLayout LVS extraction (release step 6).
   * - The hand check cannot tell the two edges apart
     - The NAND stage is balanced, so its rising and falling delays lie within 1% of each other. If the bench printed them under each other's names, benches/nand_hand.py would still pass.
     - Open. A swapped trigger or target direction inside one measure is still caught, because it moves the figure by about half a period.
   * - The tap outputs carry no arbiter yet
     - In nand_stage T1 to T3 drive nothing, and in ring_tdc each tap drives only its LAP buffer. The arbiter input that each tap will carry is not there, and no bench measures the tap inverter's own balance. The DNL bench reads the taps at REF, so an unbalanced tap would show there as alternate wide and narrow bins.
     - The arbiter issue (release step 3).
   * - The ring hand check reads the edge of each stage delay from the print order
     - benches/ring_hand.py takes the falling and rising stage delays from their order in signoff's values.csv. signoff lists a value that a bench prints twice at one corner only once, so a repeated stage delay shifts the order. The check then stops with "expected 18" rather than misreading, but it cannot run at that corner. The rising and falling delays of a stage are within 3.6% of each other, so a swap of the two names is not caught either.
     - Open. Reading each corner's bench log instead of values.csv would remove the first part.
   * - The device rows and guard rings have no bench
     - nmos_row, pmos_row, guarded_nmos_row, guarded_pmos_row and the 93 cells of the size grid are checked by DRC, LVS and extraction only. Of the cross-coupled pairs only cross_pair has a bench. signoff notes them as cells that no bench measured.
     - Open. The architecture asks for one bench with a hand check for every primitive.
   * - The last finger of an odd row sees less diffusion beyond its drain
     - With an odd finger count the row ends on the drain, and the dummy at that end stands on its own island across a diffusion break (doc/device_rows.rst). The diffusion then ends at the enclosure of the last drain contact, while every other finger has a shared region and a dummy beyond it, so the length of diffusion around the last finger, and with it the stress on its channel, differs from its neighbours'. Found by reasoning, and no bench measures it.
     - Open. A matched pair or mirror should take an even finger count.
   * - The budget counts a capacitor between two ring nodes as one to ground
     - Neighbouring ring nodes move in opposite directions, so such a capacitor loads each of them about 1.6 times as much (studies/ring_budget). epitile.budget sums it once on each node, so a layout whose ring wires coupled more to each other could meet the 5.5 fF budget and still be slower than 72 ps at ss_hot. Today 1.0 to 1.3 fF of a node's 3.4 to 4.4 fF is to other ring nodes.
     - Open. The stage_delay row still measures the real delay.
   * - The size grid stops at 2.0 um, 8 fingers and 1.0 um
     - The loader refuses only sizes below the kit's minimums or off its grid. A finger wider than 2.0 um, more than 8 fingers or a gate longer than 1.0 um is drawn but no signoff run has checked it. Every width, finger count and length from the kit's minimum up to those sizes that the grid holds is clean, and none is known that cannot be drawn.
     - Open. A size that a block needs goes into cells/size_grid.py with the block.
   * - The pair's two nodes carry unequal wiring
     - In the extracted cross_pair, DA has 0.90 fF to S and VSS and DB 0.65 fF, because the DA lane runs next to the S lane and DA has two Metal2 drops against one for DB. Driven apart at the metastable point, DA reads 7.96 fF and DB 7.56 fF (make handcheck at commit d10bb1a). A latch on the pair therefore starts with a small dynamic offset, which no bench measures yet.
     - The arbiter issue (release step 3), whose bench measures the decision offset in both directions.
   * - The DNL row does not hold the arbiters' offsets
     - The locked row dnl must hold the bins with each arbiter's decision offset in their edges. No arbiter is built, so benches/ring_dnl.sp prints only delay_dnl_lsb, where the taps cross REF, and the row dnl_delay holds that to 0.3 LSB. The locked row stays on the pending list, and the code-density study that would compare the two has not been run.
     - The arbiter issue (release step 3).
   * - No arbiter input stage meets the offset row
     - In studies/arbiter every stage that decides at all five corners reads 0.07 to 0.12 LSB at mean plus three sigma of its offset (16 samples at tt, ff_cold and, for one, ss_cold), against the 0.05 LSB that the arbiter row allows. The best, a latch on the frozen tap with four times the latch area, spread by 0.85 ps at one sigma at tt, and its mean offset reached 2.8 ps at ss_cold. Larger devices load the tap, and stages that track the tap add switched load that the supply row cannot afford.
     - The arbiter issue (release step 3).
   * - The wide-stage fault is judged on dnl_delay
     - nand_3x_width must fail the DNL row. It is caught on dnl_delay (0.619 LSB at ss_hot and above 0.3 at every corner, signoff run at commit 92b20ef), since the locked row dnl cannot be measured yet. signoff simulates only that row for the fault, and the wide stage's layout is held to DRC and LVS by the grid cell grid_ring_wide_stage instead. Before the fixes of commit 9159cc0 a ring with one wide stage failed LVS, because input B of every narrower stage was left floating, and DRC on a Metal2 notch.
     - The arbiter issue (release step 3), when the fault moves to the row dnl.
   * - The DNL bench is over its budget line
     - A run takes 6.8 to 8.1 CPU-s, so the row and the nand_3x_width fault cost about 3,000 CPU-s against the 2,100 of the budget table (doc/benches.rst).
     - Open. The CI time is recorded in the closing note of each issue that adds a bench.
