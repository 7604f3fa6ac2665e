Divider
=======

The divider is a modular chain of four divide-by-2/3 cells, as in a Vaucher chain. Each cell divides its clock by 2, or by 3 once in every output cycle of the chain when its P is high, so the chain divides by N = 16 + P with P[0] on the first cell. The first cell toggles at the VCO's frequency, and each later cell is clocked by the output of the one before it. The divide-by-2/3 cell is drawn and signed off at three sizes. The four-cell block pll_div is not drawn yet.

The cell
--------

Each cell holds two flip-flops clocked on the rising edge of its clock: q, its divided output, and m, the modulus flag. With MI the cell's modulus input,

* q takes not (q or (m and P)),
* m takes q and MI.

q is high for one input period and low for one, or for two when m and P are both high, and m is high for exactly one input period in each cycle in which MI is high. MO carries m to the cell before. That cell samples its MI on its own rising edges, which fall inside this cell's input periods, so MO is stable whenever it is sampled. The last cell's MI is tied high, so every cell divides by 3 exactly once in each output cycle of the chain when its P is high.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - CKI
     - input
     - Clock, divided on its rising edges
   * - CKO
     - output
     - Divided clock, q, the next cell's CKI or the divider's FB
   * - MI
     - input
     - Modulus input, from the next cell's MO, or high in the last cell
   * - MO
     - output
     - Modulus output, m, to the cell before
   * - P
     - input
     - High to divide by 3 once in each output cycle
   * - VDD, VSS
     - supply
     -

Latches
-------

The cell comes in two latch styles, because no single style met both the first cell's speed and the last cell's lowest clock at the allowed devices.

* **True single-phase (tspc)**, for the first cell. Each flop is a TSPC flip-flop of nfet_01v8_lvt at L = 0.15 um and pfet_01v8_lvt at L = 0.35 um, with the logic merged into its first stage, so the clock drives only five devices. A keeper loop holds q and m while the clock is low, and a keeper pfet holds each precharged node high while the clock is high. On the schematic, driven through a copy of the VCO's CLK buffer, the largest size divides by 2 and 3 at 1.2 times the drawn VCO's f(VDD) at every corner, but not at 1.35 times at ss_cold, sf_cold and fs_hot. Its other dynamic nodes still lose their state at slow clocks. It divides by 1 below 160 MHz at fs_hot and below 120 to 160 MHz at ff_hot, while the VCO runs at 410 to 516 MHz with VCTRL at 0 V, so the first cell keeps a factor of about 2.6 over its floor.
* **Static**, for the later cells. Each flop is a master-slave pair of transmission-gate latches with clocked feedback, and two inverters buffer the clock so that CKI sees one gate. The cell holds its state at any clock and divides at 10 MHz at the hot corners. It is slower and larger: on the schematic it reaches 1.1 GHz at ss_cold and ss_hot at drive 1.75, but not 1.2 times the VCO's top at drive 2 to 3, because its larger clock load slows the CLK buffer copy.

The figures in this section come from ``.venv/bin/python runs/div_study/study.py speed floor extracted`` (report ``runs/div_study/report.txt``).

Sizes
-----

The drive scales every device but the keepers and the clocked feedback, which stay at the least size. ``make`` draws the three signed-off sizes with the two-row logic cell generator (the Layout library document, section Two-row logic cell), with fingers at most 3 um wide in the pfet row and 1 um in the nfet row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Latches
     - Drive
     - Place in the chain
     - Devices (fingers drawn)
     - Area (um2)
     - Wiring (fF)
     - Resistors
   * - div23_l
     - tspc
     - 2
     - first
     - 34 (50)
     - 309.1
     - 81.2
     - 1,125
   * - div23_m
     - static
     - 2
     - second
     - 46 (63)
     - 390.5
     - 100.8
     - 1,426
   * - div23_s
     - static
     - 1.75
     - third and fourth
     - 46 (63)
     - 378.5
     - 96.7
     - 1,408

The areas, wiring and resistors come from ``signoff run signoff/primitives.toml --only lvs,pex -v`` after ``make``, with the cells as the commit that adds this document draws them. The cells pass drc, lvs and pex.

Results
-------

Two benches drive each size alone, its output loaded by one inverter. The div23 bench clocks every size at 1.1 GHz through a copy of the VCO's CLK buffer. The div23_low bench clocks each size at the lowest clock of its place in the chain with 20 % to spare: div23_l at 330 MHz, div23_m at 165 MHz and div23_s at 41.25 MHz, below the 410 MHz, half of it and an eighth of it that the VCO gives at VCTRL = 0 V at its slowest corner. P is held high for division by 3. The measure ``python -m bhilo.divmeasure`` counts the input cycles in each output period after the first and prints ``ratio_error``, the largest difference from the modulus, where at least three such periods exist and the output keeps toggling to the end of the record. Otherwise the run fails, so a cell that stops dividing cannot pass.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Row
     - Limit
     - Result after RC extraction
   * - div23_low
     - at most 0.01 cycles
     - Met at every corner by 2 and by 3, for all three sizes (``signoff run signoff/primitives.toml -v``).
   * - div23_speed
     - at most 0.01 cycles at 1.1 GHz, ss_cold and ss_hot
     - Not met. No size divides at 1.1 GHz at ss_cold or ss_hot, and the runs give no value. Open.

The drawn cells lose half their speed to wiring. At ss_cold the extracted div23_l divides by 2 and 3 at 500 MHz, by 2 but not by 3 at 700 MHz, and by neither at 900 MHz, and div23_m and div23_s divide at 500 MHz but not at 700 MHz (``runs/div_study/report.txt``), against 1.1 GHz on the schematic. The generator puts every cell in one row 37 to 46 um long, so the clock nets and the flags cross the whole cell on channel tracks, with 5 to 18 fF of wiring on each node. A layout that keeps each flop's devices together, in two row pairs for example, is the next attempt.

Budgets
-------

The architecture's lines for the divider are 1,500 um2, 120 extracted devices and 1,500 resistors. The four cells alone (div23_l, div23_m and two div23_s) take 1,456 um2, 239 device fingers and about 5,400 resistors, before the block's own routing. The static cell needs 46 transistors: four latches of eight, the two gates of the flops' logic, and the clock buffer. A chain of static cells after the first therefore cannot meet the line of 120 devices at any layout. The divider's line is open until the block is drawn and its element count is set against the tile's total.

Open items
----------

* The block pll_div, its layout, and the benches div (every modulus at 1.1 GHz at ss_cold and ss_hot), margin (div_over_vco against the VCO's f(VDD)) and div_low (the chain at N = 16 and 31 from the VCO at VCTRL = 0), with the supply current at 800 MHz and N = 20.
* div23_speed after extraction, through a more compact drawing.
