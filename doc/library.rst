Layout library
==============

The library lays out a block from the SPICE netlist that xschem writes for it, so every device size is entered once, in the schematic. Magic's sky130 generators draw the devices, and klayout.db places them in rows, wires every net, draws the rings and labels the ports.

Building a block
----------------

``make`` builds every block that the Makefile lists. To build one alone, run::

    .venv/bin/python -m bhilo.build CELL NETLIST OUT_GDS [--build-dir build] [--no-rings]

For example, ``.venv/bin/python -m bhilo.build pll_vco build/xschem/pll_vco.spice build/gds/pll_vco.gds``. The builder prints its progress and, at the end, the block's bounding box against the summed area of its drawn devices (each device's own footprint as Magic draws it). Intermediate files (the Magic script, each device's ``.mag`` and GDS) go to ``build/CELL/``.

How a block is drawn
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - What is drawn
   * - Netlist
     - ``bhilo.netlist.read`` returns the subcircuit's ports and each device by instance name with its model, nets, W, L and fingers. Only sky130_fd_pr models are accepted, and a device with ``m`` or ``mult`` other than 1 is refused, because a repeated device is drawn as its own instance.
   * - Devices
     - ``bhilo.magic.draw`` writes one Tcl script that draws each distinct device once with ``magic::gencell``, with no guard ring and gate contacts on one side, and runs one Magic process for the block.
   * - Rows
     - nfets are placed in rows with their gates up and pfets in mirrored rows with their gates down. Each row has its own tap strip and a wide metal-1 rail (VSS under nfets, VDD over pfets), so every device is tapped within the latch-up distance.
   * - Pairs
     - An nfet and the pfet above it that share gate and drain (one inverter) are placed in one column. Their gates join in metal 1 and their drains in metal 2 across the gap between the rows, so a ring node needs no long track.
   * - Signals
     - Every other signal net runs on a metal-3 track in its row's channel, reached by metal-2 stubs from the device terminals. A net that spans rows is joined by a metal-4 column.
   * - Supplies
     - Metal-2 supply lines run down the sides (VSS on the left, VDD on the right) and join the rails and ring straps.
   * - Rings
     - ``bhilo.rings.dnwell_ring`` draws a deep n-well under the block with an n-well ring and n+ tap strapped to VDD. ``bhilo.rings.tap_ring`` draws the p+ substrate ring around it, strapped to VSS. Each ring is one closed loop on every layer it uses.
   * - Ports
     - Signal ports run out on metal 3 to the edge and are labelled there. VDD and VSS are labelled on the ring straps.

A block may have a placement hint, ``bhilo/cells/CELL.py``, whose ``ROWS`` list gives the device order of each row from the bottom up. Without it, the builder orders the devices to keep nets short.

Ring sizes
----------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Ring
     - Smallest strap
     - Distance from the inner box
   * - ``tap_ring``
     - 0.25 um (tap, li1 and metal 1)
     - 0.63 um to the tap, 1.005 um to the outer edge
   * - ``dnwell_ring``
     - 0.25 um
     - 0.63 um to the tap, 1.37 um to the deep n-well edge, 1.77 um to the outer edge

The gap to the tap is 0.63 um rather than the diffusion spacing alone, because the inner block's implant may reach 0.125 um past its diffusion and the ring's own implant must clear it by 0.38 um.

Net capacitance
---------------

``python -m bhilo.netcap FILE [NET ...]`` prints each net's total wiring capacitance in an extracted netlist, largest first. The pieces of a net that RC extraction splits (``NET__*``) count as the net, and a capacitor between two nets counts in full for both. Use it on the netlist that ``signoff extract signoff/pll.toml pll_vco`` writes to ``build/extracted/pll_vco.spice``.
