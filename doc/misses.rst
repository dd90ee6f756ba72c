Misses
======

Test cases that fail stay in the suites and are listed here, and so are weaknesses found by a probe or by reasoning. Nothing here fails CI.

Failing test cases
------------------

- tests/test_code_edges.py, test_secant_finds_the_flip at offsets -0.7 and 3.0 ps with a late slope of 0.17 V/ps, and at -12.0 ps with 0.05 V/ps: the code-edge bench's search takes a prior late slope of 0.1 V/ps, so where the slope differs its estimate, and the edge between the confirming runs with it, lies up to 0.25 ps from the flip against the case's 0.1 ps. The cases are marked as expected failures, strict, so that CI runs them and fails if they pass. The confirming runs still bracket the flip, so an edge that the sign-off run searches is within 0.25 ps of it, and an edge of benches/code_edges.toml, whose run halves the bracket three times, within 0.032 ps.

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
   * - The ring hand check reads the edge of each stage delay from the print order
     - benches/ring_hand.py takes the falling and rising stage delays from the order in which the ring bench printed them. The rising and falling delays of a stage are within 3.6% of each other, so a bench that printed them under each other's names would still pass. Until commit 6b8aa68 the order came from signoff's values.csv, which lists a value that a bench prints twice at one corner only once. With the KLU solver two stage delays at tt printed alike (50.2961 ps, stages 3 and 5 of lap 3), values.csv held 17, and the check stopped. It now reads the bench's run log and requires the values that values.csv lists.
     - Open for the swap of names. The repeated value is closed (tests/test_ring_hand.py, test_a_repeated_stage_delay_keeps_its_place).
   * - The device rows and guard rings have no bench
     - nmos_row, pmos_row, guarded_nmos_row, guarded_pmos_row and the 97 cells of the size grid are checked by DRC, LVS and extraction only. Of the cross-coupled pairs only cross_pair has a bench, and of the arbiters only arbiter. signoff notes them as cells that no bench measured.
     - Open. The architecture asks for one bench with a hand check for every primitive.
   * - The last finger of an odd row sees less diffusion beyond its drain
     - With an odd finger count the row ends on the drain, and the dummy at that end stands on its own island across a diffusion break (doc/device_rows.rst). The diffusion then ends at the enclosure of the last drain contact, while every other finger has a shared region and a dummy beyond it, so the length of diffusion around the last finger, and with it the stress on its channel, differs from its neighbours'. Found by reasoning, and no bench measures it.
     - Open. A matched pair or mirror should take an even finger count.
   * - The budget counts a capacitor between two ring nodes as one to ground
     - Neighbouring ring nodes move in opposite directions, so such a capacitor loads each of them about 1.6 times as much (studies/ring_budget). epitile.budget sums it once on each node, so a layout whose ring wires coupled more to each other could meet the 5.5 fF budget and still be slower than 72 ps at ss_hot. In the block with its arbiters the nodes carry 3.5 to 4.4 fF (doc/ring_tdc.rst), about a quarter of it to other ring nodes.
     - Open. The stage_delay row still measures the real delay.
   * - The size grid stops at 2.0 um, 8 fingers and 1.0 um
     - The loader refuses only sizes below the kit's minimums or off its grid. A finger wider than 2.0 um, more than 8 fingers or a gate longer than 1.0 um is drawn but no signoff run has checked it. Every width, finger count and length from the kit's minimum up to those sizes that the grid holds is clean, and none is known that cannot be drawn.
     - Open. A size that a block needs goes into cells/size_grid.py with the block.
   * - The pair's two nodes carry unequal wiring
     - In the extracted cross_pair, DA has 0.90 fF to S and VSS and DB 0.65 fF, because the DA lane runs next to the S lane and DA has two Metal2 drops against one for DB. Driven apart at the metastable point, DA reads 7.96 fF and DB 7.56 fF (make handcheck at commit d10bb1a). A latch on the pair therefore starts with a small dynamic offset, which no bench measures yet.
     - Open for the pair primitive, whose first user will be the bitcell (release step 7). The arbiter draws its latch within its own rows and does not use cross_pair. Its bench measures the decision offset in both directions, and its nominal offset lies within 1.2 ps at every corner after extraction on the arbiter bench (1.12 ps at tt, doc/arbiter.rst). In the block the mean apertures of rising and falling taps lie within 3.4 ps of each other at every corner (doc/ring_tdc.rst, Code edges).
   * - The arbiter misses its offset row
     - The drawn arbiter reads 0.13 to 0.14 LSB at mean plus three sigma in the worse polarity, over 40 samples at every corner, against the 0.05 LSB of the project's budget (doc/arbiter.rst). Each sample draws a clock generator of its own, and without its part the offsets' sigma at tt is 1.99 ps rising and 1.20 ps falling, where the arbiter with the 0.3 um latch NMOS and the narrower generator read 3.05 and 1.51 ps (benches/arbiter_samples.toml, from the runs of commits 166edc4 and 8243cd9). The rest is mostly the latch's NMOS pair's threshold mismatch over the held difference's slope, and a third of it would take about nine times the pair's area on every tap, which the area and supply rows cannot take (studies/arbiter, Choice). The rows carry five recorded attempts in out_of_reach and stay on signoff/pending.
     - Out of reach for this cell. The DNL bench moves its bin edges by the offsets as measured, with one generator shared by the nine arbiters (below).
   * - The CI budget does not close for this release
     - ``make test`` took 53.7 minutes and 5,268 CPU-s on two cores in run D (.ci/run on a clean clone of commit 4889ead under ``taskset -c 0,1``), against the 45-minute line. With the mended block it had taken 112.4 minutes and 11,138 CPU-s in run C (commit 78f22a7), and run B, before the DNL repair, 41.1 minutes and 4,588 CPU-s. In run C the DNL bench's runs cost about 20 CPU-s each against 10.6, the arbiter bench 1,719 CPU-s against about 700, the code-edge bench 827 CPU-s, and the fault stop_stage_narrow 33.5 minutes alone, its five corners run one after another (doc/benches.rst, CI budget). The benches still to come would add about 4,660 CPU-s more.
     - Open. Neither a cut in this release's benches nor the method for the jitter bench has been chosen, and no run has tried one.
   * - The first round of the arbiter study read decisions before they settled at ss_cold
     - The first round of studies/arbiter read Q at 1.19 ns. Close to the flip at ss_cold the latch had not settled by then, and reading at 2.4 ns moved single polarities by up to 1.25 ps and the offset by up to 1.19 ps (0.0195 LSB) on seeds 1 to 8 (studies/ci_budget/arbiter, Linear read). Those ss_cold figures carry that error, and the round's ``.ic`` on the SR latch did not take, because it names an inner node that is a port.
     - Closed for the second round and the bench. tap_ref.py holds the SR latch reset through a device and reads Q at a corner's own settling time and again 200 ps earlier. The arbiter bench reads the latch's growth, which it checked against a halving search that reads Q once settled (within 0.18 ps on seeds 1 to 8 at tt, ss_cold and ff_cold).
   * - The kit's KLayout LVS deck extracts no dummies and exits 0 on a mismatch
     - A stand-in run of run_lvs.py on all 100 cells (studies/ci_budget/klayout_lvs) extracted no device for a dummy finger, so every cell failed on the schematic's dummies alone, and run_lvs.py exited 0 while the netlists did not match. A ring-count check that counts dummies from this extraction would find none, and a check that trusts the exit code would pass every cell.
     - The layout-checks issue (release step 6), which must read the verdict from the .lvsdb file and count dummies another way.
   * - trnoise does not repeat between runs
     - ngspice 45's trnoise drew other noise in every run, whatever the seed (``.option seed``, ``set rndseed`` and ``setseed`` were tried in studies/ci_budget/jitter). Jitter figures therefore vary from run to run, and two methods can only be compared across realizations, each with about 17% standard error over 40 laps.
     - The jitter issue (release step 4). A noise source from seeded samples (PWL) would make the bench repeatable.
   * - The DNL bench's shared clock generator rests on a unit slope and a second run
     - Each sample of the arbiter bench draws a clock generator of its own, while the block's nine arbiters share one. The DNL bench takes each arbiter's arrival of the clock that holds its tap out of its offset and puts in that of DNL sample N's generator, at exactly 1 ps of flip per ps of clock, where the bench's samples at tt gave -1.10 (CK) and -0.96 (CKB) ps per ps (doc/arbiter.rst, Figures). The arrivals come from a second run of each sample's deck with an ideal 15 ps edge at the STOP pin, not with the kit buffer of the bench's own runs, and ``make handcheck`` runs those of seed 1 again at every corner while the other 195 samples' arrivals are the table's.
     - Open. The kit's mismatch models take an instance parameter mm_ok, and mm_ok=0 leaves that instance at its nominal values. studies/arbiter/mismatch_share.py reruns the bench's samples that way with mismatch on one group of devices, and the arbiter bench could draw its own cell's and its frozen tap's mismatch alone in the same way, leaving the generator, the reference and the other arbiters' hold gates, which the block shares, to a draw of their own.
   * - The linear read reads the offsets a little high
     - Against a halving search that reads Q once settled, the arbiter bench's linear read put single offsets 0.05 to 0.15 ps higher on seeds 1 to 8 at tt, ss_cold and ff_cold (largest 0.18 ps, 0.0034 LSB). A later read window would close most of it, for about 30% more CPU.
     - Open. The difference is small against the 2 to 3.5 ps spread.
   * - The arbiter settles slowly at ss_cold
     - For STOP 0.5 ps from the flip the arbiter takes up to 1,532 ps to decide at ss_cold against the 2,500 ps of its row (the nominal runs of ``signoff sim signoff/primitives.toml arbiter --samples 0`` at commit e0a3838; 1,704 ps with the 0.3 um latch NMOS), because the latch's 0.6 um and 0.45 um devices must pull the frozen tap with its clock fingers and LAP-buffer load. The row's limit is the project's own share of the conversion period, not a figure of the specification.
     - Open. A larger foot and head (twice the width) moved it only to 1,810 ps.
   * - signoff cannot keep an out-of-reach row of the project's own on the pending list
     - signoff's spec check fails a row that carries out_of_reach records unless the row is on signoff/pending, and its lock check refuses a pending row of the project's own that the locked list does not hold. So the two arbiter offset rows stand on signoff/pending as rows whose reason starts with 'tool:', and the reason also gives the row's best figure (``signoff run signoff/primitives.toml --only spec,lock`` with and without the rows, at commit 8ef1129). signoff is not the project's to change.
     - Open, in signoff. The rows stay printed as unmet in every run.
   * - The DNL bench takes the arbiters' mismatch from the arbiter bench
     - The DNL bench's edges come from the block itself at the nominal point only (benches/code_edges.toml). In a mismatch sample each edge moves by an offset from the arbiter bench's 40 samples on the extracted arbiter cell, less its nominal part, not by the flip of the arbiter in the block, which would take several runs of the block for each of eighteen edges in every sample. The bench builds the frozen tap, the generator and the reference as drawn, but its tap and clock wiring are loads to ground, and the clocks' loads are fitted to the block's arrivals at tt and ss_hot only (doc/arbiter.rst). Each DNL sample takes nine of the bench's 40 samples in turn, so a bench sample serves nine DNL samples at nine taps, and the samples of the row are not independent of one another.
     - Open. The code-density study (release step 3) steps STOP against the running block, sample by sample.
   * - The row code_match holds two of the eighteen code edges
     - Each sign-off run holds the edges of taps 1 and 2 in lap 2 to benches/code_edges.toml. The other sixteen are measured only when the table is made again, which takes about 9,500 CPU-s (doc/benches.rst, Code edges). A change that moved one of the other arbiters alone, such as a wiring change at arbiter 5, would keep code_match and dnl as they are while the block's own bins moved. Found by reasoning.
     - Open. The table is made again with every change to the ring, the arbiters, the reference or the clocks.
   * - The DNL row fails on mismatch at three corners
     - Over 40 samples the DNL bench reads 0.308 (tt), 0.281 (ss_cold), 0.288 (ss_hot), 0.308 (ff_cold) and 0.315 LSB (ff_hot) at mean plus three sigma against 0.3, with the block's own code edges in its bin edges (.ci/run on a clean clone of commit 7672eec, doc/ring_tdc.rst). Without mismatch it reads 0.060 to 0.116 LSB. On a ring of equal bins the arbiters' offsets alone give 0.20 to 0.27 LSB (studies/dnl_parts), and the taps' crossings alone give 0.17 to 0.18 LSB. The row stays on signoff/pending with these figures as its reason. Its fixed 0.3 is closer to these figures than the 0.02 to 0.03 LSB by which the draw alone moves them (above).
     - Open. What is left is mostly the arbiters' NMOS latch pairs and the clock generator's drivers, which the area row leaves no room to widen (studies/arbiter, Choice), the ring nodes' unequal wiring and arbiter 9's LAP buffer (above).
   * - signoff's extraction joins a device to another piece of its net from run to run
     - Two extractions of the same ring_tdc layout, in ``signoff sim signoff/ring_tdc.toml ring --corner tt`` and in the full run of commit 106fc2c, differed in seven device lines: two NMOS terminals on N4 were joined to another of its RC pieces (n4__label7xt2 against n4__label7xt1). lap_match at tt read 0.073% in one sim and 0.067% in the other, and lap1 at tt moved by 0.03 ps. Figures of the block therefore repeat only to a few hundredths of a picosecond between runs. Found by comparing the decks of two runs.
     - Open, in signoff, which is not the project's to change. Every figure in the documents names its run.
   * - The arbiter hand check reads the offsets back through the tree's LSB table
     - signoff's values.csv holds the arbiter offsets in LSB, converted with benches/ring_lsb.toml as it stood when the bench ran, and benches/arbiter_hand.py converts them back to ps with the table as it stands when the check runs. In one tree the two are the same. Run on the samples of the clean-clone run of commit d0b4865 with the table of commit d08fc51, the check read the falling ratios at ff_cold and ff_hot as 1.504 and 1.527 instead of 1.420 and 1.442, and failed. Found by a probe of the check on a scratch copy.
     - Open. Reading each sample's offset in ps from its own log would remove the table from the check.
   * - The ring nodes carry unequal wiring
     - In the extracted block N4 carries 3.51 fF and N8 3.61 fF of wiring, where N7 carries 4.42 fF (the DNL deck's netlist of ``signoff sim signoff/ring_tdc.toml dnl`` at commit bfa653e), since the folded order gives the ring's wires different lengths. At the nominal point of every corner this sets bin 3 about 0.03 LSB narrow, bin 7 0.04 LSB narrow and bins 4 to 6 0.02 to 0.04 LSB wide, alike in both laps (the DNL deck's crossings alone, nominal runs at the five corners). It adds to the locked row dnl's figure.
     - Open. Wiring on the light nodes up to the heaviest's would even the bins for a few uA of supply, and no run has tried it.
   * - The arbiter bench's clocks lead the block's less
     - The arbiter bench's model of CK's and CKB's wiring was fitted to the block's arrivals with the narrower clock generator, where CK less CKB agreed within 1.1 ps. With the wider generator the model puts CK 1.3 to 2.6 ps later against CKB than the block does (``python3 studies/arbiter/clock_model.py`` on the runs of commits 166edc4 and 102b280; doc/arbiter.rst). The arbiter bench's nominal offsets therefore hold a rising and a falling tap a little differently from the block. The DNL bench takes only each sample's deviation from the bench's own nominal point, and the block's apertures from the block.
     - Open. The model's wiring would be fitted again to the block's arrivals.
   * - The DNL rows' figures move with the order of the extracted devices
     - signoff's mismatch draws fall on the devices in the order that the extracted netlist lists them, and a layout change elsewhere in the block can reorder them. Widening the clock generator's stages left the ring and its taps as they were, yet dnl_delay over the same 40 seeds read 0.167 to 0.175 LSB at mean plus three sigma against 0.184 to 0.201 LSB before (``signoff sim signoff/ring_tdc.toml dnl`` on the circuits of commits 56c1189 and f89759a). A row's figure over 40 samples therefore carries a spread of about 0.02 to 0.03 LSB from the draw alone.
     - Open. The locked row's 40 samples are the specification's; a figure closer to a limit than that spread can change with an unrelated layout change.
   * - The code edges move with each extraction of the block
     - Magic's resistance extraction, which signoff runs before every simulation of the block, puts a net's capacitance on a few of its nodes in equal parts. For CK, CKB and REF one such part (8.9, 12.6 and 8.4 fF) lands on a device terminal that Magic picks by memory order, a nondeterminism of the kind that the Magic issue "extresist output can be nondeterministic due to pointer-address sorting in device grouping / driver selection" reports. For CK and CKB that terminal is either the clock generator's driver or arbiter 1's hold and enable gates, about 115 ohm further along the wiring, and the size of the environment decides which. ``signoff extract`` with a variable of 0 to 105 or 240 to 900 characters added to the environment gave the driver, and with 120 to 225 characters arbiter 1 (``signoff extract signoff/ring_tdc.toml ring_tdc`` in the clean clone of commit 104edb4, every 15 characters from 0 to 900). .ci/run gave arbiter 1 in all seven clean clones on record and in CI's own run, and the table's runs at commits 3fbeb93 and b8fbbff gave the driver. In the extracted netlist of the table's run at b8fbbff, CKB's part sat on its driver's drain and CK's second part on arbiter 7's hold gate. In those of .ci/run at commits 08fc3c0 and 7672eec they sat on arbiter 1's enable gates and on its hold gate. REF's part moves from run to run. On arbiter 1's kind tap 1 falling in lap 2 lies 0.26 (ff_hot) to 0.42 ps (ss_cold) later than on the driver's, and tap 2 rising 0.10 to 0.15 ps later. REF's part moved the two at ff_cold by another 0.25 and 0.19 ps, and at tt by at most 0.02 ps. These figures come from settled runs with each bracket halved four times, on the netlists of the table's run at commit 3fbeb93 and of .ci/run at commits 104edb4 and 8378089, made with benches/code_edges.py's own run functions in a scratch script that was not kept. The sign-off run of .ci/run therefore reads tap 1 falling 0.36 to 0.51 ps from the table at tt, ss_cold and ss_hot, past the table check's 0.25 ps, while code_match reads at most 0.009 LSB against 0.03 (the clean clone of commit 7672eec, against the table made at b8fbbff).
     - Open, as the tool row epitile:check:code_table on signoff/pending. The 0.25 ps drift stays, and ``make handcheck`` prints it in every run and fails it once the row is gone. The table's second line records the SHA-256 of the GDS that its runs were made on, and the check fails where the layout differs. A stale table on an unchanged layout, after a change to the bench or to the kit's models, is found only by the drift.
   * - The kit's deck reports no wide-metal space violation inside one polygon
     - The kit's M1.e and M1.f, and M2.e to M5.f, are shielded separation checks between the metal and its part wider than the rule's width. Where the narrow line and the wide part belong to one polygon, as ring_tdc's guard ring and its VSS rail did while the ring joined the rail only at its west and east ends, the check reports no pair. signoff runs that deck, and its DRC passed ring_tdc and its three sized rings with the ring's south band 0.21 um from the rail beside eight stretches of rail wider than 0.3 um, where M1.e asks 0.22 um. The kit's deck run alone with KLayout (flat, without FEOL) on the layouts of commit 657ac2f found no M1.e, and the same separation unshielded found 8 in ring_tdc, 8 in grid_ring_least and grid_ring_wide_stage, and 10 in grid_ring_l500.
     - Open in the kit's deck. The ring now joins the rail over its length (doc/ring_tdc.rst, Wiring). ``make wide_metal`` runs the ten rules unshielded on every layout in ``make test``, and the fault ring_rail_gap plants the gap again.
   * - An intent check that crosses two inner nets of one shape may pass
     - netgen matched the intent with two taps crossed only because Q1 and Q2 are named ports of the block. A swap of two nets of the same shape that reach no named port might pass ``make intent``. Found by a probe on a scratch copy of the schematic.
     - Open. The fault tap_nets_crossed still fails the check, through the ports.
