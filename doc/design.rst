Tile design
===========

The tile is an integer-N charge-pump PLL that multiplies a 40 MHz reference by N = 16 + P from a 1.2 V supply. Its VCO must span the rows vco_low and vco_high at every corner, so that the loop locks for N = 16 to 24 everywhere, and the divider's moduli reach 31 for lower references. The tile's area is set by its circuit. The loop-filter capacitor C2 is a stripe array of inversion-mode nfet_01v8_lvt gates, and the ripple capacitor C1 is a MIM capacitor stacked over it. The limits are those of the specification, ``signoff/pll.limits.toml`` and ``signoff/primitives.limits.toml``.

The loop follows the compact 45 nm PLL paper ("We present a fully integrated Phase Locked Loop in an advanced 45nm CMOS technology"). Section II, PLL design, gives the tri-state PFD with a lock detector, the charge pump with source-switched PMOS and NMOS current sources, and the modular chain of divide-by-2/3 cells. Section IV, Design and layout of the stacked loop filter-resonator structure, gives C2 as an NMOS inversion capacitor cut into stripes whose source and drain strips are joined only at the centre, laid under the VCO's inductor. The tile replaces the paper's LC oscillator with a ring, and stacks C1 over C2 in the inductor's place.

The tile
--------

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Block
     - Cell
     - Circuit
   * - Bias
     - pll_bias
     - The reference current enters IBIAS and is mirrored to the pump, the VCO's bleed source and the amplifier tails.
   * - PFD and lock detector
     - pll_pfd
     - Two resettable flip-flops with a delayed AND reset, so both outputs pulse for about 200 ps in lock and the PFD has no dead zone. The lock detector asserts LOCK after 32 consecutive reference cycles whose UP and DN pulses are all shorter than a 2 ns window. One longer pulse clears the count.
   * - Charge pump
     - pll_cp
     - PMOS and NMOS current sources of 20 uA, each switched at its source, the pfet switches as two in series. A replica branch carries the same sources with their switches held on. The UP sources take their gate from a trim diode, whose current is a fixed 20 uA plus the difference current of a folded-cascode nfet pair that compares the replica's output with VCTRL, so the loop settles where the replica's UP current equals its DN current with the replica at VCTRL. A third nfet of the pair, on VCTRL's side, takes a reference of 0.33 to 0.50 V over the corners, so the pair sees the larger of the two and below it the trim keeps its value there. Where the pair runs out of headroom at the slow corners, its output current falls to zero and the trim diode's fixed current alone holds UP near 20 uA. Grounded nfet and pfet capacitors on the replica's output make it the loop's dominant pole. The matched sources are drawn as common-centroid mirrors. While LOCK is low, a second unit of the same current, biased from the plain pfet mirror rather than from the trim, drives the C2 node below R2, so acquisition charges the filter at twice the pump current with no step across R2. The net off-state current of the switches into VCTRL and into the C2 node must stay at or below 0.4 uA at every corner, because the loop cancels it with a DN pulse that counts against the lock detector's window. Short pulses are the pump's weak point. A 200 ps UP pulse delivers no charge at the slow corners, because the wide sources' nodes charge through the series switches, and equal UP and DN pulses leave a net charge in every cycle (design review findings Y2 and Y3). The PFD's 200 ps overlap does not remove the dead zone with this pump, so a loop closed on this pump with that overlap limit-cycles instead of locking. The Charge pump document describes the block as built.
   * - Loop filter
     - pll_filter
     - R2 (xhigh_po poly) in series with C2 (the nfet_01v8_lvt stripe array), and C1 (cap_mim_m3_1) from VCTRL to VSS, stacked over C2. The C2 node is a port of the block, for the acquisition unit.
   * - VCO
     - pll_vco
     - A three-stage pseudo-differential ring of lvt inverters at L = 0.35 um, with feed-forward inverters and keepers, starved at a common nfet foot whose current runs between two levels mirrored from IBIAS, moved between them by a degenerated nfet V-to-I on VCTRL through a folding node. A mirror comparator and two inverters give a full-swing CLK at every VCTRL from 0 to VDD. The ring, its foot, the comparator and the CLK buffer are drawn as one ring core with each node's devices together and short gate-zone tracks, and the bias and V-to-I in rows beside it. The VCO document describes the block as built.
   * - Divider
     - pll_div
     - Four divide-by-2/3 cells in a modular chain. Cell k divides by 3 once per output cycle when P[k] is high, so N = 16 + P. The first cell toggles at the VCO frequency, and the whole chain must divide above the VCO's frequency at VCTRL = VDD by the margin of the row div_margin at every corner. Every cell must also divide at the lowest clock of its place in the chain, the VCO's frequency at VCTRL = 0 divided down, where a dynamic latch of lvt devices loses its state through pfet leakage at the fast and hot corners. The cells after the first therefore use static latches, and the first cell true single-phase latches, which hold at the VCO's lowest frequency. The chain leaves room for the range extension (moduli from 8) that a later fractional-N modulator needs. The Divider document describes the cell as built.
   * - Tile
     - pll
     - Blocks, rings, supply straps and pins, laid out whole. The VCO sits in a deep n-well ring inside a substrate tap ring.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - supply
     - Ground and substrate
   * - IBIAS
     - input
     - 20 uA reference current, sunk by the tile
   * - REF
     - input
     - 40 MHz reference, CMOS levels
   * - P[3:0]
     - input
     - Modulus, N = 16 + P
   * - CLK
     - output
     - VCO clock. The VCO's buffer is sized for the divider's input stage alone, so a load outside the tile needs a buffer of its own.
   * - FB
     - output
     - Divider output, for test
   * - LOCK
     - output
     - High once the loop is locked
   * - VCTRL
     - analog
     - The loop-filter node. Leave it open in use, and drive it only in open-loop tests.

Device rules
------------

The analog path (bias, pump, amplifier, filter and VCO) uses nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um or longer. The PFD, the lock detector and the divider may use nfet_01v8_lvt at L = 0.15 um with pfet_01v8_lvt at 0.35 um where speed at 1.08 V needs it. No kit cell or macro is used, and no ideal element is left in a signed-off cell. An own subcircuit is never given m=, because ngspice can drop it, so repeat the instance instead.

Loop
----

Every value in this table is a starting value. The loop sizing code (step 4 of the order of work) computes the final ones from simulated inputs and writes them in its sizing report, which then replaces this table.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Quantity
     - Starting value
     - Where it comes from
   * - Icp
     - 20 uA, and 40 uA during acquisition with the second 20 uA into the C2 node
     - The 20 uA setting of the rows cp_current and cp_acquisition
   * - Kvco
     - 1.5 GHz/V at the tt, N = 24 lock point
     - Replaced by the VCO bench's measured Kvco at each corner's lock points (the VCO document, section Results)
   * - N for sizing
     - 24, with the phase margin balanced between N = 16 and 24
     - The lock rows run N = 16 and 24
   * - Crossover
     - 1 MHz at N = 24, 1.4 MHz at N = 16
     - Sizing target
   * - b = 1 + C2/C1
     - 12, which gives 57 degrees at both N, about 52 with the PFD's half-period delay
     - Sizing
   * - R2
     - 5.3 kohm
     - Sizing
   * - C2
     - 87 pF at its least capacitance in the lock window
     - Sizing and the C-V sweep
   * - C1
     - 7.9 pF
     - Sizing

The sizing takes Icp, the measured Kvco, N, the crossover target and the least capacitance that the stripe array shows in the lock window. The lock window is the span of VCTRL over which the loop locks for N = 16 and 24, and each corner's C-V curve is read at that corner's own lock points. The C-V sweep runs from 0.2 to 1.0 V at every corner, and the sizing report also prints the least capacitance over 0.3 to 0.9 V.

An inversion-mode lvt capacitor loses much of its density towards 0.3 V, so a C2 sized there would not fit the area limit. The VCO must therefore keep its lock points between 0.45 and 0.85 V at every corner (the stretch rows vco_win_low and vco_win_high, not yet met at the slow corners after extraction, as the VCO document, section Results, shows), and the top of that window leaves the pump headroom at 1.08 V. C2 grows with Kvco, so the VCO's spread of Kvco over the corners is what the area budget rests on. The linearised-loop bench measures phase margin with the capacitance at each corner's actual lock point.

The loop bench predicts bandwidth and phase margin from the sizing report's R2, C2 and C1 and the corner's measured Kvco and Icp, and simulates the loop with the extracted filter. A layout that loses part of C2 therefore shows up as a disagreement in the rows loop_bw and loop_pm. During acquisition the current into the C2 node raises the loop gain without a zero, and with the starting values the margin falls to about 45 degrees, which is still stable.

Lock time budget
----------------

The pump must move VCTRL from a rail to the lock point, and a cycle-slipping tri-state PFD drives its output 65 to 70 % of the time on average. The charges below are estimates from the starting loop values and the capacitance over each climb, and the lock bench of step 6 replaces them with measured lock times.

.. list-table::
   :header-rows: 1

   * - Case
     - Charge
     - Slew at the acquisition current
     - Detector
     - Settling
     - Total
   * - ff_cold, N = 16, from 1.32 V down to 0.45 V
     - about 113 pC
     - 4.0 to 4.4 us
     - 0.8 us
     - 1.5 us
     - 6.3 to 6.7 us
   * - ss_hot, N = 24, from 0 V up to 0.85 V
     - about 85 pC
     - 3.0 to 3.3 us
     - 0.8 us
     - 1.5 us
     - 5.3 to 5.6 us

The slow case is decided by the pump's UP current near the top of the window at 1.08 V and by its current at VCTRL near 0 V with LOCK low. The row cp_acquisition holds both.

Area budget
-----------

The lines are budgets, and each is replaced by the block's drawn bounding box as the block is built. The VCO's drawn area is in the VCO document, section Results.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Part
     - um2
   * - C2 stripe array at an assumed 5 fF/um2 in the lock window and 85 to 90 % fill, with C1 stacked above
     - 20,000
   * - VCO with its deep n-well and tap rings
     - 2,500
   * - Pump, replica amplifier and bias (drawn: 23,016, the Charge pump document, section Layout)
     - 2,500
   * - PFD and lock detector
     - 1,200
   * - Divider
     - 1,500
   * - R2, routing channels, supply straps and pins
     - 3,800
   * - Tile
     - 31,500

The C2 line is taken from the bounding box of a drawn stripe pitch once the stripe array exists, and its density from the C-V sweep, both in step 4. With the pump as drawn, the lines add up to about 52,000 um2, above the area row's 40,000 um2, so the pump's matched area or the C2 line must shrink before the tile is assembled (design review finding Y1).

Power budget
------------

The supply row (supply_current) is judged locked at 800 MHz at tt. Each block's bench prints its own share, and those figures replace the lines below as they come.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Block
     - uA at 800 MHz, tt
   * - VCO with its comparator and CLK buffer
     - 600
   * - Divider, first cell at 800 MHz
     - 400
   * - Pump with amplifier and replica, acquisition unit off (141 at 1.08 V and 137 at 1.32 V at tt on the schematic, design review finding Y6)
     - 120
   * - PFD, lock detector and bias
     - 100
   * - Tile
     - 1,220

Library
-------

Each primitive is a Python function that takes its size parameters and returns a laid-out cell and its netlist. Each is signed off at its smallest, a middle and its largest size.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Primitive
     - Parameters
     - Row
   * - Current mirror with dummies
     - device, finger W, L, fingers per unit, branches (drain, source, units), gate, body, diode, dummies, unit order
     - mirror_error
   * - Common-centroid pair
     - device, W, L, fingers, pattern
     - pair_offset
   * - MOS-cap stripe array
     - stripe W and L, stripes, centre join
     - moscap_model, moscap_density
   * - Substrate tap ring
     - inner box, ring width
     - none of its own
   * - Deep n-well ring
     - inner box, ring width
     - none of its own
   * - Divide-by-2/3 cell
     - drive, latch style
     - div23_speed, div23_low

Magic 8.3's sky130 generators draw the devices, and klayout.db places, wires and rings them. A block takes every device's W, L and fingers from the netlist that xschem writes for it, so you enter each size once, in the schematic. The Layout library document describes the builder. Schematics and benches are xschem 3.4 files and plain ngspice decks, simulated with ngspice 45 and the kit's combined model library.

Order of work
-------------

1. The VCO, from schematic to a signed-off layout, with the project's skeleton and CI, and the measured cost of a simulated microsecond.
2. The current mirror primitive, and the charge pump with its replica amplifier and acquisition unit.
3. The divide-by-2/3 cell at three sizes, the four-cell divider and the row div_margin.
4. The stripe array at three sizes, its C-V sweep, the loop sizing code, and the loop filter with the row filter_c.
5. The PFD with the lock detector, the acquisition current step and the bias block.
6. The tile, its rings, the ring-continuity check, and the lock, power and area rows.
7. The linearised-loop bench, phase margin, spur and jitter.
8. The common-centroid pair and both rings at three sizes, and the area report over every primitive.
9. The hand-over views (symbol, LEF, Verilog model and datasheet), the corner characterisation and the crossing study.
