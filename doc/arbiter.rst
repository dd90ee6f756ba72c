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
     - 0.60 um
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

Every port keeps a place on its lane where a via stack from above can land, its square Metal2 landing a Metal2 space clear of every other net's Metal2 and of the other ports' stacks, and a port's lane is lengthened where it needs to be to reach such a place. ring_tdc lands its taps, REF, CK, CKB and Q there. The cell's width is rounded up to 0.05 um and its height to 0.1 um (14.20 by 6.50 um), so that turned upright it fills the column of a ring stage.

The cell is drawn in ``epitile/arbiter.py`` from the sizes of ``cells/arbiter.py``.

Offset bench
------------

The bench (``benches/arbiter_offset.py``, a command bench of signoff/primitives.toml) drives the extracted cell as ring_tdc does (doc/ring_tdc.rst). A 60 ps ramp on a ring node drives the frozen tap, the ring's tap inverter (2 x 0.40 um NMOS, 2 x 0.74 um PMOS) with its clock fingers (2 x 1.2 um NMOS on CKB, 2 x 1.8 um PMOS on CK) between its devices and its rails, loaded by the load copy of a LAP-buffer input and by 3 fF, the tap's wiring in the block outside the arbiter cell. Q is held low through a device until 55 ps, because ``.ic`` does not take on a port node.

STOP comes from a 100 ps ramp through a kit sg13g2_buf_4 on a supply of its own. CK and CKB come from STOP through the block's clock generator, whose six inverters the bench builds from the clock table of ``cells/ring_tdc.py`` in the order of ``CLOCK_CHAIN`` (``epitile/arbiter.py``). The clocks are loaded by the other eight taps' clock fingers, the other eight arbiters' enable inverters and hold gates, the counter fingers and the clocks' wiring. Every STOP time of the bench is STOP's 50% point at the pin, which each run measures, so that the buffer's own mismatch in a sample stays out of the offsets. The bench places each run's ramp by the buffer's delay that the run before it measured.

REF comes from the ring's stacked replica and carries what it carries in the block. The replica's series fingers are 0.30 and 0.80 um wide, where the reference tile draws two stacks of 0.15 and 0.40 um fingers, and the narrower fingers put the block's REF lower. The reference tile's counter fingers sit on CKB with source and drain on REF at the description's sizes. The other eight arbiters' hold gates are one gate of eight times their widths into one node for their REFH, which carries eight times one REFH's wiring and device load. REF's wiring is its extracted capacitance in the block less what the arbiter cell holds itself, to CK, CKB, the other REFH, VDD and VSS. The bench's source gives each capacitance and the extraction it came from.

The clocks' wiring is the one part of the model that is fitted. Summed from the extracted block, CK carries 35.7 fF and CKB 50.3 fF. CK and CKB switch apart and couple to each other, and the wiring's resistance delays CKB further, which a load to ground does not show. The model therefore carries 60 fF on CK and 104 fF on CKB, fitted at tt and ss_hot to the block with the narrower clock generator, where CK less CKB agreed within 1.1 ps at every corner. ``python3 studies/arbiter/clock_model.py`` runs the model with the skew bench's 15 ps edge at the STOP pin, the buffer left on an open output, and reads the block's arrivals from STOP's skew bench (doc/ring_tdc.rst). On the arbiter runs of commit 166edc4 and the skew runs of commit 102b280 it printed:

.. list-table:: 50% points after STOP's, in ps
   :header-rows: 1

   * - Corner
     - Model CK, CKB, CK less CKB
     - Block CK, CKB, CK less CKB
   * - tt
     - 132.5, 123.1, 9.4
     - 130.5, 123.8, 6.8
   * - ss_cold
     - 153.3, 143.3, 10.0
     - 153.3, 145.5, 7.8
   * - ss_hot
     - 166.3, 155.2, 11.1
     - 163.1, 153.4, 9.8
   * - ff_cold
     - 107.2, 100.1, 7.1
     - 106.6, 101.6, 5.0
   * - ff_hot
     - 115.0, 107.9, 7.2
     - 112.0, 106.2, 5.7

With the wider generator the model puts CK 1.3 to 2.6 ps later against CKB than the block does, and both clocks land within 3.2 ps of the block's. The model has not been fitted again (doc/misses.rst). The DNL bench takes the block's own apertures and only each sample's deviation from the bench's nominal point.

For each polarity of the tap, the bench finds the STOP time at which the decision flips and subtracts the time at which the free-running tap crosses REF. That difference, the aperture, is the same for every arbiter at the nominal point, so the figure is its deviation from the corner's nominal aperture, averaged over both polarities (``benches/arbiter_nominal.toml``, which also holds the buffer's nominal delay from which a sample places its first ramp). The LSB is a ninth of the ring's lap at N9 at that corner (``benches/ring_lsb.toml``).

The flip is found by a linear read instead of a decision. After STOP the latch pulls T and REFH apart from the difference they held, and the bench reads v(T) - v(REFH) at two fixed times after STOP. The later read less half the earlier one is linear in the STOP time near the flip and is zero there, so a secant on STOP finds the flip to 0.25 ps (0.1 ps in the nominal run) in 4 to 10 reads for both polarities together, each of them ending at the later read. One ngspice process runs a sample's transients, with ``alter`` between them. On seeds 1 to 4 at tt, ss_cold and ff_cold the flips agreed with a halving search that reads Q after it settles within 0.20 ps (0.0035 LSB) in any one polarity.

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

The offset rows are the project's budget within the locked row dnl. They are out of reach (studies/arbiter, Choice, and the five records of studies/arbiter/attempts), stay on signoff/pending with their best figures, and the arbiter goes into ring_tdc with its measured offsets. The settle row's 2,500 ps is two thirds of the 3.85 ns conversion period at 260 MS/s, leaving the rest to the encoder and the capture.

The fault arbiter_latch_skewed draws the latch NMOS that pulls T down at twice the width of its partner, 1.2 um against 0.6 um. It is judged on arbiter_offset_nominal_rise, which it moved to 0.069 to 0.114 LSB over the five corners against 0.009 to 0.026 LSB without it (``signoff sim signoff/primitives.toml arbiter --samples 0`` on a patched copy of commit f89759a, and the nominal runs of commit 166edc4). With the 0.3 um latch the patch drew the device at the enable inverter's width, 0.6 um, which the wider latch now matches, and the fault run of ``signoff run signoff/primitives.toml`` at commit f89759a found nothing.

Figures
-------

.. list-table:: Offset over 40 samples, in ps, mean and sigma (``signoff sim signoff/primitives.toml arbiter`` at commit 166edc4, in LSB of the block's laps at commit 56c1189)
   :header-rows: 1

   * - Corner
     - LSB (ps)
     - Rising tap
     - Falling tap
     - Worse abs(mean) + 3 sigma (LSB)
     - Nominal offset, rising and falling (ps)
     - Settle (ps)
   * - tt
     - 57.13
     - -1.20, 2.28
     - 1.36, 2.01
     - 0.141
     - -1.12, +1.12
     - 877
   * - ss_cold
     - 68.62
     - -0.71, 2.64
     - 0.83, 2.09
     - 0.126
     - -0.60, +0.60
     - 1,536
   * - ss_hot
     - 71.72
     - -0.94, 2.72
     - 1.13, 2.40
     - 0.127
     - -0.85, +0.85
     - 1,166
   * - ff_cold
     - 45.82
     - -0.70, 1.85
     - 0.83, 1.76
     - 0.137
     - -0.62, +0.62
     - 640
   * - ff_hot
     - 47.99
     - -0.12, 2.02
     - 0.37, 2.01
     - 0.133
     - -0.12, +0.12
     - 610

The nominal offsets of the two polarities are equal and opposite, because the nominal run takes them against the mean of its own two apertures. At the nominal point a rising tap flips 0.2 to 2.2 ps earlier in STOP than a falling one:

.. list-table:: Nominal apertures, STOP's pin at the flip less the free tap's crossing, in ps (``benches/arbiter_nominal.toml`` from the nominal runs of ``signoff sim signoff/primitives.toml arbiter --samples 0`` at commit e0a3838)
   :header-rows: 1

   * - Corner
     - Rising tap
     - Falling tap
     - Rising less falling
   * - tt
     - -131.52
     - -129.29
     - -2.23
   * - ss_cold
     - -148.14
     - -146.94
     - -1.19
   * - ss_hot
     - -165.90
     - -164.20
     - -1.70
   * - ff_cold
     - -106.61
     - -105.38
     - -1.23
   * - ff_hot
     - -118.67
     - -118.43
     - -0.24

Much of the spread over the samples comes from the clock generator, whose devices each sample draws for itself, while the block's nine arbiters share one generator. A rising tap is held by its clock finger on CK and a falling one by its finger on CKB, and each sample's offset follows that clock's arrival. ``python3 studies/arbiter/generator_spread.py`` runs each sample's own deck with the skew bench's 15 ps edge at the STOP pin and relates the offsets to the arrivals. On the 40 samples at tt of the same run it printed:

.. list-table:: Offsets at tt against the arrival of the clock that holds the tap (``python3 studies/arbiter/generator_spread.py`` on the run of commit 166edc4)
   :header-rows: 1

   * - Polarity
     - Offset sigma (ps)
     - Clock, arrival sigma (ps)
     - Offset per ps of the clock
     - Offset sigma without the clock (ps)
   * - rising
     - 2.28
     - CK, 1.85
     - -0.68 ps
     - 1.90
   * - falling
     - 2.01
     - CKB, 1.50
     - -1.08 ps
     - 1.19

A clock that holds the tap 1 ps later thus moves the flip 0.7 to 1.1 ps earlier. ``python3 benches/arbiter_samples.py``, which writes the table of the samples' offsets for the DNL bench, makes the same clock run of every sample's deck and keeps each sample's arrival of CK's rise and CKB's fall after STOP in benches/arbiter_samples.toml. The DNL bench takes each arbiter's own arrival out of its offset and puts in those of one generator shared by the nine (doc/ring_tdc.rst, DNL). Over the 40 samples CK less CKB has a sigma of 1.9 to 2.4 ps at the five corners, and the arrival of CK alone 1.6 to 2.0 ps and of CKB 1.3 to 1.6 ps (the table made from the run of commit 166edc4). With the narrower generator the first was 2.3 to 3.0 ps.

Hand check
~~~~~~~~~~

The kit's mismatch model gives each device a threshold sigma of delvto_mm / sqrt(W L), with 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos. The latch's NMOS pair (0.60 um by 0.13 um) therefore differs by 19.75 mV at one sigma and its PMOS pair (0.45 um by 0.13 um) by 12.86 mV. EN powers the foot one inverter delay before ENB powers the head. On a rising tap the head floats level with T and REFH, so the PMOS pair stays off until ENB and the NMOS pair decides alone. On a falling tap the head is still charged near VDD from the high tap, so the PMOS pair conducts from that charge before EN and both pairs regenerate together.

``benches/arbiter_hand.py`` (part of ``make handcheck``) predicts the offset's sigma as the deciding threshold difference over the held difference's slope at the flip, from the nominal run. A rising tap takes the NMOS pair alone. A falling tap takes both pairs, each weighted by its share of the latch's gm and added in quadrature, as sqrt((w\ :sub:`n` 19.75 mV)\ :sup:`2` + ((1 - w\ :sub:`n`) 12.86 mV)\ :sup:`2`) with w\ :sub:`n` = gm\ :sub:`n` / (gm\ :sub:`n` + gm\ :sub:`p`). The two gm are those of one latch NMOS and one latch PMOS at the trip point of the inverter they form. They come from one ngspice operating-point run per corner at the corner's process and temperature, with the device sizes read from the arbiter's netlist. The check fails if such a run fails, prints no figure or a garbled one, or finds no trip point between the rails. Each sample of the bench draws a clock generator of its own, and a clock that holds the tap 1 ps later moves the flip about 1 ps earlier, so the prediction adds, in quadrature, the sigma over the 40 samples of the arrival of the clock that holds the tap, CK for a rising tap and CKB for a falling one, from the clock runs of benches/arbiter_samples.toml (Figures). It requires the measured sigma to lie between 0.8 and 1.5 times the prediction at every corner and polarity, and nothing in the prediction is fitted to the measured sigmas.

.. list-table:: Latch inverter at its trip point (``python3 benches/arbiter_hand.py`` on ``signoff run signoff/primitives.toml`` at commit fe70b0a, whose 40 samples are those of the run of commit 166edc4)
   :header-rows: 1

   * - Corner
     - Trip point (V)
     - gm\ :sub:`n` (uS)
     - gm\ :sub:`p` (uS)
     - w\ :sub:`n`
   * - tt
     - 0.569
     - 82.7
     - 59.7
     - 0.581
   * - ss_cold
     - 0.579
     - 36.0
     - 29.4
     - 0.550
   * - ss_hot
     - 0.564
     - 66.4
     - 48.0
     - 0.580
   * - ff_cold
     - 0.573
     - 112.9
     - 81.8
     - 0.580
   * - ff_hot
     - 0.557
     - 140.6
     - 97.2
     - 0.591

.. list-table:: Hand check (the same run, with the clock arrivals of benches/arbiter_samples.toml)
   :header-rows: 1

   * - Corner, polarity
     - Pairs
     - Held slope (mV/ps)
     - Latch sigma (ps)
     - Clock sigma (ps)
     - Predicted sigma (ps)
     - Measured sigma (ps)
     - Ratio
   * - tt, rising
     - NMOS
     - 11.70
     - 1.688
     - 1.849
     - 2.503
     - 2.283
     - 0.912
   * - tt, falling
     - NMOS and PMOS
     - 14.75
     - 0.860
     - 1.498
     - 1.727
     - 2.012
     - 1.165
   * - ss_cold, rising
     - NMOS
     - 9.55
     - 2.068
     - 1.859
     - 2.781
     - 2.638
     - 0.949
   * - ss_cold, falling
     - NMOS and PMOS
     - 13.04
     - 0.944
     - 1.530
     - 1.798
     - 2.090
     - 1.163
   * - ss_hot, rising
     - NMOS
     - 9.47
     - 2.085
     - 2.034
     - 2.912
     - 2.718
     - 0.933
   * - ss_hot, falling
     - NMOS and PMOS
     - 11.35
     - 1.116
     - 1.643
     - 1.986
     - 2.399
     - 1.208
   * - ff_cold, rising
     - NMOS
     - 15.47
     - 1.276
     - 1.599
     - 2.046
     - 1.854
     - 0.906
   * - ff_cold, falling
     - NMOS and PMOS
     - 17.72
     - 0.715
     - 1.331
     - 1.510
     - 1.761
     - 1.166
   * - ff_hot, rising
     - NMOS
     - 14.79
     - 1.335
     - 1.802
     - 2.243
     - 2.020
     - 0.901
   * - ff_hot, falling
     - NMOS and PMOS
     - 15.56
     - 0.823
     - 1.485
     - 1.698
     - 2.008
     - 1.183

The ratios lie between 0.90 and 1.21 on this run, rising below 1 and falling above it at every corner. Without the clock's term the prediction takes the latch pairs alone, and the ratios read 1.28 to 1.51 rising and 2.15 to 2.46 falling, outside the window for every falling tap and for a rising one at ff_hot. With the 0.3 um latch NMOS and the narrower generator the check read 1.03 to 1.18 (the arbiter run of commit 8243cd9). On the clean-clone run of commit d0b4865, with the three-inverter generator and STOP on a 15 ps edge, the latch alone gave ratios between 1.06 and 1.44. Taking the NMOS pair alone on a falling tap, as on a rising one, gave falling ratios of 0.68 to 0.82 there, and swapping the two polarities' slopes takes the rising ratio out of the window at ss_cold (tests/test_arbiter_hand.py).
