Divider
=======

The divider is a modular chain of four divide-by-2/3 cells, as in a Vaucher chain. Each cell divides its clock by 2, or by 3 once in every output cycle of the chain when its P is high, so the chain divides by N = 16 + P with P[0] on the first cell. The first cell toggles at the VCO's frequency, and each later cell is clocked by the output of the one before it. The divide-by-2/3 cell is drawn and signed off at three sizes, and the four-cell block pll_div is drawn from them and passes drc, lvs and pex. After extraction the block divides at the VCO's lowest frequency at every corner but not at 1.1 GHz at the slow corners, so its speed rows are open.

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

The cell comes in three latch styles, one for each place in the chain, because no single style met both the first cell's speed and the last cells' lowest clock with few devices.

* **True single-phase (tspc)**, for the first cell. Both flops are TSPC flip-flops of nfet_01v8_lvt at L = 0.15 um and pfet_01v8_lvt at L = 0.35 um, with the logic in the nfet evaluation stages rather than in a pfet stack, so that no pfet stack is higher than two. A p-latch holds q (xq) while the clock is low, y1 is precharged high and falls through xq, or through m and P, while the clock is high, and an n-latch of y1 holds not q. CKO is an inverter on not q, so the next cell's clock load stays off the q loop. The modulus flop shares xq, and y1 takes m from a p-latch of MO and an inverter, because MO falls just after the edge on which y1 needs the old m. No node has a keeper: every dynamic node is written in every clock period, and keepers cost 20 to 26 % of the top clock. On the schematic the cell divides at 160 MHz at fs_hot and ff_hot and divides by 1 at 120 MHz, so it keeps a factor of about 2 below the 330 MHz of its place, and it divides by 2 and 3 at 1.35 times the drawn VCO's f(VDD) at every corner but sf_cold, where it misses by 3 (``.venv/bin/python runs/div_study/study.py speed floor extracted``, report ``runs/div_study/report.txt``).
* **Static**, for the second cell. Each flop is a master-slave pair of transmission-gate latches with clocked feedback, and two inverters buffer the clock. It is the fastest static cell drawn, and the largest.
* **Jam**, for the third and fourth cells. Each flop is a master-slave pair of transmission-gate latches clocked by CKI and one inverter, and a weak unclocked inverter (nfet 0.42/2 um, pfet 0.42/0.5 um) holds each latch node. The pass gate overpowers it on a write at ss_cold and sf_cold at 1.08 V, and it holds against the lvt leakage at 10 MHz at the hot corners. Every device is one finger, with fingers up to 4 um in the pfet row and 1.5 um in the nfet row. MO is the m slave's node, so it changes just after the rising edge, as in the TSPC cell.

The TSPC cell was chosen from about 70 drawn variants, and the jam cell from about 40, by two studies of extracted cells driven through the copy of the VCO's CLK buffer with MI tied high. Their scripts and records are not in the repository, so their figures below name no run that you can repeat. The first study split the loss of the previous TSPC cell (34 devices, 50 fingers, with keepers) at ss_cold between its parasitics: its top clock by 2 and by 3 was 1316 and 1288 MHz on the schematic, 1250 and 1109 MHz with the junction capacitance alone, 838 and 706 MHz with the wiring capacitance alone and 763 and 603 MHz with all of it. The wiring capacitance of the 37 um long cell was the main loss, so the new cell is small rather than strong. The CLK buffer copy's slow edges cost a further 25 to 30 %, and a clock buffer inside the cell made it slower. The second study found that a latch held by a weak inverter saves two devices a latch, and that holding each master from its slave through one long nfet (34 devices) failed to divide at 165 MHz at sf_cold.

The block
---------

pll_div is drawn by ``python -m bhilo.divider`` (``make divider``) as one two-row strip. Each cell is placed on its own by the logic cell generator, and the cells then stand side by side with a diffusion break between them, from the input buffer on the left to the output buffer on the right, so that the nets between neighbouring cells run on short channel tracks. The strip's rails, taps and channel tracks are drawn once for the whole block.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - The VCO's CLK, divided on its rising edges
   * - P0 to P3
     - input
     - Modulus bits, N = 16 + P, with P0 on the first cell
   * - FB
     - output
     - Divided clock, rail to rail, one rising edge in every N cycles of CLK
   * - VDD, VSS
     - supply
     -

The first cell's clock load is too heavy for the VCO's CLK buffer at the VCO's top frequency. With CLK on the first cell itself, the buffer copy in the margin bench swung between 0.55 and 1.0 V at 1.65 GHz on the schematic at ss_cold. CLK therefore enters through two inverters of the block's own (nfet 0.84 and 2 um, pfet 2 and 4 um), which give the first cell full-swing edges and load the VCO with one small gate. FB is the last cell's divided clock through two inverters, so the PFD's input does not load the chain. The last cell's MI is tied high through a tie-high pair, so that no gate sits on a supply track.

Sizes
-----

The drive scales every device but the clocked feedback and the jam keepers. ``make`` draws the three signed-off sizes with the two-row logic cell generator (the Layout library document, section Two-row logic cell).

.. list-table::
   :header-rows: 1

   * - Cell
     - Latches
     - Drive
     - Place in the chain
     - Devices (fingers drawn)
     - Area (um2)
     - Resistors, on VDD and VSS
   * - div23_l
     - tspc
     - 1
     - first
     - 25 (25)
     - 158.0
     - 280, 206
   * - div23_m
     - static
     - 2
     - second
     - 46 (63)
     - 390.5
     - 922, 661
   * - div23_s
     - jam
     - 0.75
     - third and fourth
     - 36 (36)
     - 292.2
     - 544, 415
   * - pll_div
     - 
     - 
     - the block
     - 172 fingers
     - 1,374.0
     - 2,964, 2,327

The areas and fingers are those that ``python -m bhilo.div23`` and ``python -m bhilo.divider`` print, and the resistors are counted in the netlists that ``signoff extract`` writes, at commit 134f9d4. Most resistors lie on the supplies, in the mesh that joins every device's source and body to the rails. The rails' tap contacts are therefore spaced 2.72 um apart, with an mcon where each supply contact meets the rail, which took div23_l of the previous drawing from 1,125 to 681 resistors.

Results
-------

Every figure in this section is after RC extraction. The div23 and div23_low benches drive each size alone with MI high, its output loaded by one inverter. The div, margin and div_low benches drive pll_div, and P0 to P3 at the block's own ports, so bits wired in the wrong order inside the block fail them. The measure ``python -m bhilo.divmeasure`` counts the input cycles in each output period after the first and prints ``ratio_error``, the largest difference from the modulus, where at least three such periods exist and the output keeps toggling to the end of the record; otherwise the run fails.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Row
     - Limit
     - Result
   * - div23_low
     - at most 0.01 cycles
     - Met at every corner by 2 and by 3 for all three sizes, each at the lowest clock of its place with 20 % to spare (``signoff sim signoff/primitives.toml div23_low`` at commit 134f9d4).
   * - div_low
     - at most 0.01 cycles
     - Met at every corner at N = 16 and 31, with pll_div clocked by the extracted VCO at VCTRL = 0 V (``signoff sim signoff/pll.toml div_low`` at commit 134f9d4).
   * - div23_speed
     - at most 0.01 cycles at 1.1 GHz, ss_cold and ss_hot
     - Not met. div23_l divides by 2 at ss_hot, misses one period by 2 at ss_cold (counts 2 2 2 2 2 2 2 4 2 2) and misses by 3 at both corners (5 5 5 at ss_cold). div23_m and div23_s give no value (``signoff sim signoff/primitives.toml div23`` at commit 134f9d4). Open.
   * - div_moduli
     - at most 0.01 cycles at 1.1 GHz, every modulus, ss_cold and ss_hot
     - Not met. pll_div gives no output period at any modulus (``signoff sim signoff/pll.toml div`` at commit 134f9d4). On the schematic it divides at N = 16, 17, 22, 25 and 31 at ss_cold. Open.
   * - div_margin
     - at least 1.2
     - Not met. pll_div clocked at 1.21 to 1.24 times the extracted VCO's f(VDD) misdivides every modulus at tt and the slow corners, the odd moduli at ff_hot, and every modulus with P0 or P1 high at ff_cold and fs_cold (CI run of commit 134f9d4, at a 50 ps step). Open.

The same study clocks each extracted cell alone at ss_cold through the CLK buffer copy at 0.5, 0.7, 0.9 and 1.1 GHz: div23_l divides by 2 and 3 up to 0.9 GHz and by 2 at 1.1 GHz, div23_m divides at 0.5 GHz and misses at 0.7 GHz, and div23_s misses at 0.5 GHz, above the 0.33 GHz that the jam cell reaches. The first cell alone reaches, at 1.2 times the VCO's top, both moduli at tt, ff_cold, ff_hot, sf_hot and fs_cold, only division by 2 at ss_hot and fs_hot, and neither at ss_cold and sf_cold, where it divides up to 1100 MHz by 2 and 950 MHz by 3 in 50 MHz steps (first-cell study). The margin_first bench prints its highest factor over the VCO (``first_over_vco``) as the stretch row div_first_margin; at ss_cold it misses by 3 already at 1.0 times the VCO.

The chain is slower than its cells because the cells' loop through MI sets its speed, which the single-cell benches do not exercise. Each cell samples its MI, the next cell's MO, on its own rising edge, so one period of a cell's clock must hold its own clock-to-CKO delay, the next cell's clock-to-MO delay and its setup. In a run of the div bench's circuit at ss_cold with its clock at 0.8 GHz and inner nodes written (not a committed bench), div23_m took 1.19 ns from its clock edge to CKO and div23_s 0.97 ns from there to MO, so MO arrived 0.22 ns before div23_m's next edge, 2.5 ns after the last. div23_m's modulus flop never set, and the chain divided by 16 at N = 17. The same circuit divided by 17 with its clock at 0.5 GHz. The next attempt takes MO of the jam cell from its master, half a period earlier, and shortens the static cell's clock-to-CKO delay, and then the first cell's y2 path, which must hold MI through its evaluating phase.

Supply current
--------------

The div_idd bench clocks pll_div at 800 MHz through the CLK buffer copy at N = 20 and tt, and averages the block's own supply current over whole output periods. It prints ``idd_800_ua`` for the stretch row div_idd against the 400 uA that the power budget gives the divider (the Tile design document, section Power budget). The measure's test compares it with a hand calculation (100 uA and 100 fC a cycle at 800 MHz give 180 uA).

Budgets
-------

The architecture's lines for the divider are 1,500 um2, 120 extracted devices and 1,500 resistors. pll_div takes 1,374.0 um2 with its buffers, within its area line, but 172 device fingers and 2,964 resistors, so it outgrows its element lines and is not accepted as drawn. A static latch needs a bistable loop and a pass gate, so three static cells of 36 to 46 devices and a first cell of 25 cannot meet 120 devices, and the cells would have to share their clock inverters or the architecture's line move. Most of the resistors lie on the supplies.

Open items
----------

* div23_speed, div_moduli and div_margin after extraction, through the chain's timing above and a faster first cell.
* The element lines of the CI budget, against which pll_div has 172 device fingers and 2,964 resistors.
