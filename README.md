# epitile

epitile draws area-lean layout primitives for IHP SG13G2 1.2 V CMOS and tiles them into blocks. Its central block is the fine quantizer core of a ring-TDC pipelined-SAR ADC, a nine-stage NAND ring with taps and arbiters, laid out whole. Beside it sits a 6T SRAM capture buffer tiled from the same primitives.

Every cell starts as a Python description in `cells/` (device, W, L, fingers and the side of each pin). A primitive generator turns the description into a `Placement`, and the SPICE netlister and the GDS writer both read only that `Placement`, so the netlist and the layout cannot come from different code paths. Devices are `sg13_lv_nmos` and `sg13_lv_pmos`, drawn by epitile's own geometry so that fingers share diffusion with their dummies and neighbours. The layer map and every rule value come from the kit's KLayout files under `$PDK_ROOT/ihp-sg13g2`, read at run time.

## Cells in this release

| Cell | Primitive | Contents |
|---|---|---|
| nmos_row | device row | one NMOS of four 0.74 um fingers with a dummy finger at each end, over a ptap rail |
| pmos_row | device row | the PMOS counterpart, in NWell under an ntap rail |
| guarded_nmos_row | device row and guard ring | a two-finger NMOS row inside a closed ptap ring contacted to Metal1 along its length |
| guarded_pmos_row | device row and guard ring | a two-finger PMOS row inside a closed ntap ring in NWell |
| nand_stage | NAND delay stage | three ring stages in one diffusion row, each a NAND2 with its tap inverter, so the middle stage carries its ring load |
| cross_pair | cross-coupled pair | two NMOS of 1.0 um in two fingers each, drawn A B B A on a shared source, each gate on the other's drain |
| arbiter | rising-edge arbiter | a latch on the held tap and a held copy of REF, powered once STOP has risen, gated into a NAND SR latch, in one NMOS and one PMOS row with every signal net on a Metal1 lane between them (doc/arbiter.rst) |
| grid_* | device row, guard ring, NAND delay stage, cross-coupled pair, rising-edge arbiter | the size grid of `cells/size_grid.py`, described below |
| ring_tdc | tiler, ring stage tiles, rising-edge arbiter, guard ring | the nine-stage ring laid out whole in folded order, each stage with its frozen tap and its LAP-buffer load, the arbiters' shared reference with its counter fingers on CKB, above each stage its arbiter turned upright, and the clock generator from STOP, inside a ptap guard ring (doc/ring_tdc.rst) |

A cross-coupled pair takes one finger per device or an even count, drawn common-centroid, and any other count is refused when its description is loaded.

The NAND2 is drawn B A A B. Its NMOS row holds two series stacks in parallel, and both ends of every stage sit on the supplies, so neighbouring stages share diffusion and only the row ends carry dummies.

ring_tdc has these ports (doc/ring_tdc.rst, Ports):

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.2 V and ground |
| START | input | launches the ring on its rising edge |
| STOP | input | samples the ring on its rising edge, through the block's own clock generator to the nine arbiters |
| LAP | output | buffered T9, one transition a lap |
| Q1 to Q9 | output | Qk high when tap Tk stood above REF at STOP's rising edge, in stage order |

STOP drives only the clock generator's input inverter, 5.6 um of gate, so its edge moves CK against CKB by at most 0.44 ps (studies/stop_edge). The block's code edges and DNL figures were taken with STOP from a kit sg13g2_buf_4, a 29 to 45 ps edge at the pin (studies/stop_edge). After STOP has been held high through power-up, START must wait for the arbiters' reference to settle (doc/ring_tdc.rst, Ports).

ring_tdc is tiled from the plan `plans/ring_tdc.toml`. A tile plan names the rows of tiles with their kinds and nets, the pitch, the mirroring, the dummy edges and the guard-ring style, and a row may go without end tiles and hold a count of its own (ring_tdc's arbiter row). The tiler refuses a garbled or inconsistent plan before anything is placed. Its intent is the xschem schematic `cells/ring_tdc.sch`, which `make intent` netlists with xschem and matches against the placement netlist with netgen. signoff/ring_tdc.toml signs it off after resistance and capacitance extraction.

## Device sizes

A device is given by its total W, its L and its finger count. Any finger width from the kit's minimum Activ width (Act_a, 0.15 um) upward and any gate length from the kit's minimum (Gat_a1 for NMOS, Gat_a2 for PMOS, both 0.13 um) upward can be drawn, on the kit's 5 nm grid. A device row takes any finger count from one upward. A description whose finger width or length is below the kit's minimum, or off its grid, is refused when it is loaded, and the message names the cell, the device, the value and the kit's rule with its value. `make` builds every cell before it writes any file, so a refused description leaves nothing behind.

A finger narrower than a contact with its enclosure (0.30 um) is contacted on a wider landing of diffusion, kept Gat_d clear of the gate, so W in the netlist stays the drawn channel width. An odd finger count ends on the drain, and the dummy at that end stands on its own diffusion across a break, so that every dummy has gate, source and drain on its supply.

`cells/size_grid.py` describes 97 cells from parametrised tables. The three rings are listed in `signoff/ring_tdc.toml` beside the block whose plan they take, and the rest in `signoff/primitives.toml`:

| Part of the grid | Sizes |
|---|---|
| NMOS and PMOS rows | finger widths 0.15, 0.2, 0.3, 0.5, 1.0 and 2.0 um with 1, 2 and 4 fingers, and 0.15 and 1.0 um with 3 and 8 fingers |
| long gates | L = 1.0 um at 0.15, 0.5 and 2.0 um with 1 and 4 fingers, and L = 0.135 um (half a grid step each side of the gate's centre) |
| guard rings | ptap and ntap rings around rows of 0.15, 0.3 and 2.0 um with 1 and 2 fingers |
| NAND stages | every device at 0.15 um, every device at 2.0 um, mixed widths, L = 0.135 um and L = 1.0 um |
| cross-coupled pairs | NMOS and PMOS at finger widths 0.15, 0.5 and 2.0 um with 1 and 2 fingers per device, 0.5 um with 4 fingers, and an NMOS pair at L = 1.0 um |
| rings | ring_tdc's plan, arbiters and clock generator included, with stage 5's NAND2 three times as wide (4.44 um a device), with every stage device at the least two-finger width (the clock fingers at the least that joins the tap's rails, 0.95 um), and with every stage gate at L = 0.5 um |
| arbiters | every finger at 0.15 um, every finger at 2.0 um, unequal widths in both rows, and every gate at L = 1.0 um |

## Tools

The project needs these on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off (DRC with the kit's KLayout deck, LVS with Magic and netgen, extraction, benches and faults) |
| xschem 3.4 | netlists the intent schematics |
| ngspice 45 with the kit's OSDI models and its KLU solver | benches and studies |
| Magic, netgen, KLayout | called by `signoff` |
| Python 3.11 | the compiler, with the packages pinned in `pyproject.toml` |
| the ihp-sg13g2 kit under `$PDK_ROOT` | layers, rules, models |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which is not a sign-off.

The Python packages are pinned in `pyproject.toml`. This release imports only klayout (and pytest for the tests), so the Makefile installs only those. numpy, scipy, spicelib and matplotlib are pinned in the `benches` extra for the DNL, jitter and datasheet work of the next releases and are installed when that code arrives.

## Commands

```
make            # every layout and netlist from source, and the xschem netlist of the intent, into build/
make test       # unit tests, the wide-metal check, signoff run on every configuration, the hand checks, the intent and budget checks, then signoff/pending
make wide_metal # the kit's space rules beside wide metal lines (M1.e to M5.f) on every layout, which the kit's deck misses where the two lines are one polygon
make intent     # the xschem schematic of ring_tdc against its placement netlist, with netgen
make budget     # the capacitance of every ring node of the extracted ring_tdc against its budget
```

On first use either command makes the Python environment in `$HOME/.cache/epitile-venv` (set `VENV` to put it elsewhere) and installs the packages pinned in `pyproject.toml` into it. It is brought up to date when `pyproject.toml` changes. `.ci/run` installs the system packages and then calls `make test`, whose stages each print a line of wall and CPU time (`time: signoff ring_tdc ...`). The CPU time of every bench and fault, and the 45-minute budget on two cores, which this release exceeds at 54 minutes, are in doc/benches.rst.

## Layout

| Folder | Contents |
|---|---|
| epitile/ | kit reader, placement, netlister, GDS writer, row geometry, primitives, cross-coupled pair, arbiter, tiler, ring tiles, description loader, intent, budget and wide-metal checks |
| cells/ | cell descriptions and the xschem intent schematics |
| plans/ | tile plans |
| benches/ | ngspice decks, their post scripts and the hand checks |
| signoff/ | configurations, the locked limits and the pending list |
| studies/ | design studies with their scripts |
| tests/ | pytest suites, tests/cases for inputs written here, tests/faults for planted bugs |
| doc/ | design review table, misses, method notes |

Build outputs, GDS, waveforms and extraction files are never committed. Measured figures and the runs that made them are in doc/benches.rst, the review table in doc/design_review.rst and known weaknesses in doc/misses.rst.
