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

Rules for benches not built yet
-------------------------------

These rules come from the second reading of the plan (doc/design_review.rst, cases A, C and D).

- The DNL bench reads the nine single-stage bins in lap 2 and in lap 3 of every mismatch sample and prints the largest of the eighteen values of abs(DNL), because each lap shows every stage in one direction only.
- Each arbiter's decision offset, with its mismatch sample and its direction, always moves the bin edges in the DNL bench, and the 0.3 LSB row holds that total.
- The SRAM pattern bench writes each pattern to row 0 and its complement to row 7 and then reads row 0 and row 7, so every read follows opposite bitline data.
