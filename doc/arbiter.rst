Rising-edge arbiter
==================

Arbiter k of ring_tdc decides, on the rising edge of STOP, whether the ring's edge has passed tap k, by comparing the held tap T\ :sub:`k` with a held copy of the ring's reference REF, and a NAND SR latch holds the decision as Q\ :sub:`k`. The tap is the ring's tap inverter with clock devices between its devices and its rails, so it follows its ring node while STOP is low and holds its value while STOP is high. The held tap and the held reference are the two nodes of a cross-coupled CMOS latch, which is powered up once both are held and regenerates from their difference. The study behind this choice is in studies/arbiter.

The cell is the arbiter alone. The frozen tap belongs to the ring's stage tile, and CK and CKB come from STOP through the ring's clock distribution. The arbiter's bench builds both from kit devices around the extracted cell.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - VDD, VSS
     - supply
     - 1.2 V and ground
   * - T
     - input and latch node
     - the held tap T\ :sub:`k`
   * - REF
     - input
     - the ring's shared reference, at the tap inverter's switching point
   * - CK
     - input
     - STOP, buffered; the arbiter decides on its rising edge
   * - CKB
     - input
     - the complement of CK
   * - Q
     - output
     - high when T stood above REF at the rising edge of CK

Circuit
-------

While CK is low, REF reaches REFH through a transmission gate, and the latch is unpowered. When CK rises and CKB falls, the gate opens, so REFH holds REF's value as T holds the tap's. EN rises one inverter delay after CKB falls and ENB falls one delay later. They power the latch through its foot and head, and the latch pulls T and REFH apart from the difference they held. While EN is high, two NAND2 gates pass the latch's nodes to the SR latch as SETB and RSTB. A higher T pulls SETB low and sets Q. While EN is low, SETB and RSTB stay high and the SR latch holds the last decision.

REFH carries the gates of a LAP-buffer input with their channels on the rails, so that it sees the tap's gate load without drawing current at mid-rail. Both latch nodes are driven only by the latch itself once CK has risen, so the arbiter loads its tap with the latch's drains and gates and one NAND2 input.

.. list-table:: Devices (L = 0.13 um)
   :header-rows: 1

   * - Device
     - NMOS
     - PMOS
   * - hold of REF
     - 2 x 0.15 um on CKB
     - 2 x 1.45 um on CK
   * - gate load on REFH
     - 2 x 0.15 um
     - 2 x 0.22 um
   * - latch pair
     - 0.30 um
     - 0.45 um
   * - foot and head, one finger in each half
     - 2 x 0.30 um on EN
     - 2 x 0.45 um on ENB
   * - enable inverters
     - 0.60 um
     - 1.20 um
   * - gating NAND2, into the SR latch
     - 0.15 um in series
     - 0.15 um in parallel
   * - SR latch, two NAND2
     - 0.30 um in series
     - 0.30 um in parallel

Layout
------

The arbiter is one NMOS row and one PMOS row that share their gate columns, with dummies at the row ends. From west to east the rows hold the hold of REF, its gate load, the latch, the enable inverters, the gating NAND2 gates and the SR latch. The latch is drawn in two mirrored halves about a diffusion break between T and REFH, each half with its own finger of the foot and the head. Except in the hold and in the foot and head columns, every column carries one gate net in both rows, so its poly runs from row to row.

Every signal net runs on one Metal1 lane of the channel between the rows. A region contact reaches its lane through Via1 and a Metal2 stub, and a gate through its poly and a contact on the lane. Where an NMOS terminal and a PMOS terminal of different nets meet the channel at one column (a gate split between two nets, or two Metal2 stubs closer than a Metal2 pitch), the NMOS net's lane lies at least two lanes below the PMOS net's, so that the poly and Metal2 of the two stay apart. Lanes are given out by those constraints first and from west to east after, each net to the lowest lane that is free over its extent. The inner nets are labelled on their lanes, so that a bench can probe them (v(xdut.refh)).

The cell is drawn in ``epitile/arbiter.py`` from the sizes of ``cells/arbiter.py``.
