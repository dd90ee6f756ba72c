Rising-edge arbiter
===================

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

Every port keeps a place on its lane where a via stack from above can land, its square Metal2 landing a Metal2 space clear of every other net's Metal2 and of the other ports' stacks, and a port's lane is lengthened where it needs to be to reach such a place. ring_tdc lands its taps, REF, CK, CKB and Q there. The cell's width is rounded up to 0.05 um and its height to 0.1 um (14.15 by 6.50 um), so that turned upright it fills the column of a ring stage.

The cell is drawn in ``epitile/arbiter.py`` from the sizes of ``cells/arbiter.py``.

Offset bench
------------

The bench (``benches/arbiter_offset.py``, a command bench of signoff/primitives.toml) drives the extracted cell as ring_tdc does (doc/ring_tdc.rst). A 60 ps ramp on a ring node drives the frozen tap, the ring's tap inverter (2 x 0.40 um NMOS, 2 x 0.74 um PMOS) with its clock fingers (2 x 1.2 um NMOS on CKB, 2 x 1.8 um PMOS on CK) between its devices and its rails, loaded by the load copy of a LAP-buffer input and by 3 fF, the tap's wiring in the block outside the arbiter cell. REF comes from the ring's stacked replica with 50 fF. STOP is an ideal 15 ps edge, and CK and CKB come from it through the block's clock generator, loaded by the other eight arbiters' clock gates and frozen taps and by the clocks' wiring. Q is held low through a device until 55 ps, because ``.ic`` does not take on a port node.

The clocks' wiring is the one part of the model that is fitted. Summed from the extracted block, CK carries 36 fF and CKB 48 fF, and with those loads the model put CKB's fall about 18 ps ahead of the block's. CK and CKB switch apart and couple to each other, and the wiring's resistance delays CKB further, which a load to ground does not show. The model therefore carries 39 fF on CK and 100 fF on CKB, which bring its arrivals after STOP close to the block's. ``python3 studies/arbiter/clock_model.py`` runs the model with STOP rising and reads the block's arrivals from STOP's skew bench (doc/ring_tdc.rst). On the runs of commit 35598f7 it printed:

.. list-table:: 50% points after STOP's, in ps
   :header-rows: 1

   * - Corner
     - Model CK, CKB, CK less CKB
     - Block CK, CKB, CK less CKB
   * - tt
     - 69.9, 63.2, 6.7
     - 72.2, 66.9, 5.3
   * - ss_hot
     - 87.4, 80.3, 7.2
     - 89.6, 81.6, 8.0

Both clocks land 1 to 4 ps later in the block, and CK less CKB, which sets how the rising and falling taps are held, agrees within 1.4 ps.

For each polarity of the tap, the bench finds the STOP time at which the decision flips and subtracts the time at which the free-running tap crosses REF. That difference, the aperture, is the same for every arbiter at the nominal point, so the figure is its deviation from the corner's nominal aperture, averaged over both polarities (``benches/arbiter_nominal.toml``). The LSB is a ninth of the ring's lap at N9 at that corner (``benches/ring_lsb.toml``).

The flip is found by a linear read instead of a decision. After STOP the latch pulls T and REFH apart from the difference they held, and the bench reads v(T) - v(REFH) at two fixed times after STOP. The later read less half the earlier one is linear in the STOP time near the flip and is zero there, so a secant on STOP finds the flip to 0.25 ps (0.1 ps in the nominal run) in 4 to 7 transients for both polarities together, each of them ending at the later read. One ngspice process runs a sample's transients, with ``alter`` between them. On seeds 1 to 8 at tt, ss_cold and ff_cold the flips agreed with a halving search that reads Q after it settles within 0.18 ps (0.0034 LSB) in any one polarity.

The nominal run of each corner searches afresh, takes its offsets against its own nominal aperture and prints three more figures:

- settle_ps, the longest time from STOP's 50% point to the decision for STOP 0.5 ps either side of each polarity's flip, taken where Q crosses mid-rail, or where the latch's nodes are 0.6 V apart for the decision that leaves Q low;
- held_slope_rise_mv_ps and held_slope_fall_mv_ps, the change of v(T) - v(REFH) at the moment EN rises per ps of STOP, for the hand check;
- table_drift_ps, the largest change of the nominal aperture of either polarity from the committed table, which must stay within 0.1 ps. The table is written by ``python3 benches/arbiter_offset.py --nominal-table`` after ``signoff sim signoff/primitives.toml arbiter --samples 0``.

.. list-table:: Rows of signoff/primitives.toml
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Where
   * - arbiter_offset_rise, arbiter_offset_fall
     - offset_rise_lsb, offset_fall_lsb
     - -0.05 to 0.05 LSB, mean less and plus three sigma
     - 40 samples at each corner
   * - arbiter_offset_nominal_rise, arbiter_offset_nominal_fall
     - the same figures
     - -0.05 to 0.05 LSB
     - nominal point of each corner
   * - arbiter_settle
     - settle_ps
     - at most 2,500 ps
     - nominal point of each corner
   * - arbiter_table
     - table_drift_ps
     - at most 0.1 ps
     - nominal point of each corner

The offset rows are the project's budget within the locked row dnl. They are out of reach (studies/arbiter, Choice, and the three records of studies/arbiter/attempts), stay on signoff/pending with their best figures, and the arbiter goes into ring_tdc with its measured offsets. The settle row's 2,500 ps is two thirds of the 3.85 ns conversion period at 260 MS/s, leaving the rest to the encoder and the capture.

The fault arbiter_latch_skewed draws the latch NMOS that pulls T down at twice the width of its partner. DRC and LVS stay clean, and it is judged on arbiter_offset_nominal_rise, which it moved to 0.087 to 0.112 LSB over the five corners against 0.003 to 0.026 LSB without it (the clean-clone run of commit 468475d).

Figures
-------

.. list-table:: Offset over 40 samples, in ps, mean and sigma (``signoff sim signoff/primitives.toml arbiter`` at commit 719a116, in LSB of the block's laps at commit 56cb2df)
   :header-rows: 1

   * - Corner
     - LSB (ps)
     - Rising tap
     - Falling tap
     - Worse abs(mean) + 3 sigma (LSB)
     - Nominal offset, rising and falling (ps)
     - Settle (ps)
   * - tt
     - 57.23
     - 0.81, 2.50
     - -0.89, 1.31
     - 0.145
     - +0.69, -0.69
     - 896
   * - ss_cold
     - 68.72
     - 2.16, 3.03
     - -2.22, 1.35
     - 0.164
     - +2.02, -2.02
     - 1,704
   * - ss_hot
     - 71.86
     - 1.76, 3.06
     - -1.88, 1.70
     - 0.152
     - +1.61, -1.61
     - 1,198
   * - ff_cold
     - 45.90
     - 0.67, 2.00
     - -0.72, 1.14
     - 0.145
     - +0.56, -0.56
     - 639
   * - ff_hot
     - 48.09
     - 0.96, 2.17
     - -0.98, 1.36
     - 0.155
     - +0.81, -0.81
     - 600

The nominal offsets of the two polarities are equal and opposite, because the nominal run takes them against the mean of its own two apertures.

Hand check
~~~~~~~~~~

The kit's mismatch model gives each device a threshold sigma of delvto_mm / sqrt(W L), with 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos. The latch's NMOS pair (0.30 um by 0.13 um) therefore differs by 27.93 mV at one sigma and its PMOS pair (0.45 um by 0.13 um) by 12.86 mV. EN powers the foot one inverter delay before ENB powers the head. On a rising tap the head floats level with T and REFH, so the PMOS pair stays off until ENB and the NMOS pair decides alone. On a falling tap the head is still charged near VDD from the high tap, so the PMOS pair conducts from that charge before EN and both pairs regenerate together.

``benches/arbiter_hand.py`` (part of ``make handcheck``) predicts the offset's sigma as the deciding threshold difference over the held difference's slope at the flip, from the nominal run. A rising tap takes the NMOS pair alone. A falling tap takes both pairs, each weighted by its share of the latch's gm and added in quadrature, as sqrt((w\ :sub:`n` 27.93 mV)\ :sup:`2` + ((1 - w\ :sub:`n`) 12.86 mV)\ :sup:`2`) with w\ :sub:`n` = gm\ :sub:`n` / (gm\ :sub:`n` + gm\ :sub:`p`). The two gm are those of one latch NMOS and one latch PMOS at the trip point of the inverter they form. They come from one ngspice operating-point run per corner at the corner's process and temperature, with the device sizes read from the arbiter's netlist. The check fails if such a run fails, prints no figure or a garbled one, or finds no trip point between the rails. It requires the measured sigma to lie between 0.8 and 1.5 times the prediction at every corner and polarity, and nothing in the prediction is fitted to the measured sigmas.

.. list-table:: Latch inverter at its trip point (``python3 benches/arbiter_hand.py`` with the two-pair model, on the clean-clone run of commit d0b4865)
   :header-rows: 1

   * - Corner
     - Trip point (V)
     - gm\ :sub:`n` (uS)
     - gm\ :sub:`p` (uS)
     - w\ :sub:`n`
   * - tt
     - 0.603
     - 54.4
     - 49.0
     - 0.526
   * - ss_cold
     - 0.603
     - 22.3
     - 22.3
     - 0.500
   * - ss_hot
     - 0.604
     - 42.4
     - 38.3
     - 0.526
   * - ff_cold
     - 0.604
     - 75.5
     - 69.1
     - 0.522
   * - ff_hot
     - 0.605
     - 91.4
     - 82.3
     - 0.526

.. list-table:: Hand check (``python3 benches/arbiter_hand.py`` with the two-pair model, on the clean-clone run of commit d0b4865)
   :header-rows: 1

   * - Corner, polarity
     - Pairs
     - Held slope (mV/ps)
     - Predicted sigma (ps)
     - Measured sigma (ps)
     - Ratio
   * - tt, rising
     - NMOS
     - 12.14
     - 2.301
     - 2.504
     - 1.088
   * - tt, falling
     - NMOS and PMOS
     - 16.01
     - 0.993
     - 1.306
     - 1.315
   * - ss_cold, rising
     - NMOS
     - 9.89
     - 2.823
     - 3.030
     - 1.073
   * - ss_cold, falling
     - NMOS and PMOS
     - 14.03
     - 1.096
     - 1.353
     - 1.234
   * - ss_hot, rising
     - NMOS
     - 9.69
     - 2.882
     - 3.063
     - 1.063
   * - ss_hot, falling
     - NMOS and PMOS
     - 12.45
     - 1.277
     - 1.703
     - 1.333
   * - ff_cold, rising
     - NMOS
     - 15.97
     - 1.749
     - 1.996
     - 1.141
   * - ff_cold, falling
     - NMOS and PMOS
     - 19.69
     - 0.804
     - 1.141
     - 1.420
   * - ff_hot, rising
     - NMOS
     - 15.19
     - 1.838
     - 2.167
     - 1.179
   * - ff_hot, falling
     - NMOS and PMOS
     - 16.87
     - 0.943
     - 1.360
     - 1.442

Every ratio lies between 1.06 and 1.44. The falling ratios at ff_cold and ff_hot (1.42 and 1.44) lie close to the upper limit. About 45% of the falling variance comes from devices outside the latch, which the threshold-shift study of the latch pairs did not identify. Taking the NMOS pair alone on a falling tap, as on a rising one, gives falling ratios of 0.68 to 0.82 on the same run, and swapping the two polarities' slopes takes the rising ratio out of the window at ss_cold (tests/test_arbiter_hand.py).
