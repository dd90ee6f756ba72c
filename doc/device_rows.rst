Device rows
===========

A device row is drawn by the row builder in epitile/rows.py. Fingers stand in one diffusion, separated by contacted source and drain regions or by uncontacted series nodes, with a dummy finger at each end. The NMOS row sits over a ptap rail and the PMOS row under an ntap rail in NWell. Gates are contacted in Metal1 lanes between the rows, and dummy gates are contacted beside their rail. Every rule value below is read from the kit's rule file at run time.

Finger width
------------

A contact needs 0.30 um of diffusion across it (Cnt_a plus Cnt_c on both sides). Where both fingers beside a region are at least that wide, the region is as wide as the fingers and its contact stands Cnt_f from each gate. Where a finger is narrower, the region widens to a landing of 0.30 um at the contact only. The landing is kept Gat_d clear of the gate beside the narrow finger, so the contact stands Gat_d plus Cnt_c (0.14 um) from that gate, and the channel width under the gate stays the W that the netlist gives. Between fingers of unequal width the contact moves next to the wider finger, and an uncontacted series node steps to the narrower width Gat_d short of the narrower gate.

A signal strap shorter than the Metal1 area rule allows (M1_d over a 0.16 um strap, 0.565 um) is lengthened away from the lanes, towards the rail. The NMOS rail stands off far enough for that strap to keep M1_b from it, which matters for fingers narrower than 0.325 um. A lone gate's line in its lane is lengthened along the lane for the same rule.

Finger count and length
-----------------------

An even finger count starts and ends on the source, so both dummies share the row's diffusion with a source region on the supply. An odd count ends on the drain. There the diffusion stops after the drain contact, and the dummy stands on its own island Act_b away, with its gate, source and drain on the supply like every other dummy. The last finger therefore sees shorter diffusion beyond its drain than the others do (see doc/misses.rst).

Gate length is taken in whole grid steps. A length that is an odd number of 5 nm steps (0.135 um, say) cannot be centred on a grid point, so the gate is drawn one half step more on its right side, and the gate contact and its pad are centred on the grid point just left of the true centre.

Sizes that are refused
----------------------

The description loader refuses a device whose finger width is below the kit's minimum Activ width (Act_a), whose length is below the kit's minimum gate length (Gat_a1 for sg13_lv_nmos, Gat_a2 for sg13_lv_pmos), or whose width or length is off the kit's grid. The message names the cell, the device, the value and the kit's rule with its value, for example::

    cell narrow_finger device: sg13_lv_nmos finger width 0.145 um is below the kit's minimum Activ width Act_a = 0.15 um

``python3 -m epitile build`` loads and draws every cell before it writes the first file, and writes each view to a temporary name that is renamed when complete, so a refused cell leaves no view behind. The refusals are tested in tests/test_describe.py, each just past its limit, together with the minimum itself and garbled sizes (a string, a negative value, zero and fractional finger counts).

Size grid
---------

cells/size_grid.py describes 75 rows, rings and NAND stages from one parametrised table, and 15 cross-coupled pairs from a second (Cross-coupled pair, section Size grid). All of them are listed in signoff/primitives.toml, so each passes the kit's KLayout DRC deck, LVS with device sizes, and extraction whenever the primitives are signed off.

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
     - Sizes
   * - NMOS and PMOS rows
     - 44
     - finger widths 0.15, 0.2, 0.3, 0.5, 1.0 and 2.0 um with 1, 2 and 4 fingers, and 0.15 and 1.0 um with 3 and 8 fingers, at L = 0.13 um
   * - long and half-step gates
     - 14
     - L = 1.0 um at 0.15, 0.5 and 2.0 um with 1 and 4 fingers, and L = 0.135 um at 0.15 um with 2 fingers
   * - guard rings
     - 12
     - ptap around NMOS and ntap around PMOS, at 0.15, 0.3 and 2.0 um with 1 and 2 fingers
   * - NAND stages
     - 5
     - every device at 0.15 um, every device at 2.0 um (one stage), mixed widths (NAND 2.0 and 1.0 um, tap 0.15 and 0.3 um), L = 0.135 um and L = 1.0 um

Before this grid existed the builder was correct only near the ring's own widths. A grid like this one but with even finger counts only (2 fingers wherever it now has 1, no 3 or 8, L = 0.14 um in place of 0.135 um, and no NAND stages), 44 cells written out one file a cell for the loader of the time, was drawn by the row builder of commit 076016a and checked with ``signoff run signoff/primitives.toml --only drc,lvs``. DRC failed in 19 of the 44 cells: M1.b in the NMOS rows at 0.30 um, Cnt.c, Cnt.f, M1.c1 and M1.b at 0.20 um, and Cnt.b, Cnt.f, Cnt.g, Cnt.h, M1.c, M1.c1 and M1.b at 0.15 um in NMOS and PMOS rows alike. LVS matched in all 44.

Three faults in signoff/primitives.toml guard the grid. narrow_contact_landing draws the landing only as wide as the finger and is caught by DRC (Cnt.g in grid_nmos_w150_f1). rail_strap_room takes the strap room out of the NMOS rail's stand-off and is caught by DRC (M1.b in grid_nmos_w300_f2). narrow_width_accepted lets a finger one grid step below Act_a through the loader, and is caught by the unit test that loads such a description.

Time
----

The kit's DRC deck on the 80 cells of signoff/primitives.toml took 19 s, against 13 s on the five cells before the grid (``signoff run signoff/primitives.toml --only drc`` under ``taskset -c 2,3`` at commits f898450 and 076016a, after ``make``). In the whole sign-off on two cores the DRC, LVS and extraction checks run beside one another and read 32, 39 and 39 s, and the six faults take 76 s. The whole of ``.ci/run`` took 2 min 20 s, against 1 min 15 s before the grid (on a fresh clone with an empty HOME under ``taskset -c 0,1``, at commits f898450 and 076016a).
