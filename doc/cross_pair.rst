Cross-coupled pair
==================

The cross-coupled pair holds two devices of one type in one diffusion row, drawn by epitile/pair.py on the row builder. Device A drains to DA with its gate on DB, device B drains to DB with its gate on DA, and both share the source S. An NMOS pair sits over a ptap rail and a PMOS pair under an ntap rail in NWell, as a device row does, and the rail is the bulk of both devices and of the dummies. The pair is the core of the arbiter latch, the bitcell and the sense amplifier.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - DA
     - drain of A and gate of B
   * - DB
     - drain of B and gate of A
   * - S
     - source of both devices
   * - VSS or VDD
     - the row's rail, VSS for an NMOS pair and VDD for a PMOS pair

A description gives one device table (device, w, l, fingers) for both devices, where w is the total width of each device and fingers its finger count. The cell cross_pair is an NMOS pair of 1.0 um in two 0.5 um fingers per device at L = 0.13 um.

Finger order
------------

With one finger per device the row is drawn A B, on the diffusion DA, S, DB. With an even count it is drawn common-centroid, A B B A repeated once for every two fingers, on DA, S, DB, S, DA and so on. Every S region is shared by an A finger and a B finger, and the gates of A and of B have one centroid at the middle of the row. Both ends of the row lie on DA or DB, so each end dummy stands on its own island across a diffusion break, with its gate, source and drain on the rail, as at the drain end of an odd device row.

Any other finger count is refused when the description is loaded, for example::

    cell pair_three_fingers device: a cross-coupled pair is drawn A B with 1 finger per device or common-centroid (A B B A) with an even count, so 3 fingers per device cannot be drawn

Sizes below the kit's minimum Activ width or gate length, or off its grid, are refused with the same messages as for a device row.

Crossing
--------

Three Metal1 lanes run along the row on the side away from the rail. The lane next to the diffusion carries S, and every S strap rises to it on Metal1. The next lane carries DA and holds the gate contacts of B, and the outer lane carries DB and holds the gate contacts of A. Each drain strap takes a Via1 in the diffusion band and goes on Metal2 to a Via1 on its own lane, so a drain crosses the lanes between on Metal2 and never meets another net on one layer. The lanes stand apart far enough for a Via1 landing anywhere along them. DA and DB are pinned on their lanes at the west and east ends, and S on its lane at the west end.

The crossing leaves the two nodes unequal. In the extracted cross_pair, DA runs next to the S lane and carries two Metal2 drops against one for DB, so DA has 0.90 fF to S and VSS against 0.65 fF on DB, and the two share 0.55 fF of coupling (``signoff run signoff/primitives.toml`` at commit d10bb1a).

Size grid
---------

cells/size_grid.py describes 15 pairs, all listed in signoff/primitives.toml and clean in the kit's KLayout DRC deck and in LVS with device sizes.

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
     - Sizes
   * - NMOS and PMOS pairs
     - 12
     - finger widths 0.15, 0.5 and 2.0 um with 1 and 2 fingers per device, at L = 0.13 um
   * - four fingers
     - 2
     - NMOS and PMOS at 0.5 um, drawn A B B A A B B A
   * - long gate
     - 1
     - NMOS at 0.5 um with 2 fingers per device, L = 1.0 um

The tests in tests/test_pair.py check the ports, the crossing in the netlist, the common centroid at 2, 4 and 6 fingers, the refusals at load and that no Metal1 or Metal2 of one net touches another's.
