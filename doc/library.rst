Layout library
==============

The library lays out a block from the SPICE netlist that xschem writes for it, so every device size is entered once, in the schematic. Magic's sky130 generators draw the devices, and klayout.db places them in rows, wires every net, draws the rings and labels the ports. A ring core and each current mirror are drawn by their own generators from the same netlist and placed as macros.

Building a block
----------------

``make`` builds every block that the Makefile lists. To build one alone, run::

    .venv/bin/python -m bhilo.build CELL NETLIST OUT_GDS [--build-dir build] [--hints FILE] [--no-rings]

For example, ``.venv/bin/python -m bhilo.build pll_vco build/xschem/pll_vco.spice build/gds/pll_vco.gds``. The build prints its progress and, at the end, the block's bounding box against the summed area of its drawn devices (each device's own footprint as Magic draws it). Intermediate files (the Magic script, each device's ``.mag`` and GDS) go to ``build/CELL/``.

From Python, ``bhilo.build.build(cell, netlist, gds)`` does the same and returns a summary whose ``layout`` entry holds the result of every phase below.

How a block is drawn
--------------------

Each phase is a module that takes the result of the phase before it and returns its own, so you can run or test any phase alone.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Phase
     - What it does
   * - Netlist
     - ``bhilo.netlist.read`` returns the subcircuit's ports and each device by instance name with its model, nets, W, L and fingers. Only sky130_fd_pr models are accepted, and a device with ``m`` or ``mult`` other than 1 is refused, because a repeated device is drawn as its own instance.
   * - Devices
     - ``bhilo.magic.draw`` writes one Tcl script that draws each distinct device once with ``magic::gencell``, with no guard ring and gate contacts on one side, and runs one Magic process for the block. ``PDK_ROOT`` must be set.
   * - Footprints
     - ``bhilo.footprint.measure`` puts each drawn device in its row frame (diffusion corner at the origin, gates above) and names its pins: the source and drain columns from the left, the gate pads, or a resistor's two heads. ``bhilo.footprint.macro`` does the same for a drawn macro whose named pins you give.
   * - Placement
     - ``bhilo.placement.place`` finds the supplies from the bodies, puts nfets in rows with their gates up and pfets in mirrored rows with their gates down, orders each row, and places each inverter (an nfet and the pfet above it that share gate and drain) in one column.
   * - Channel routing
     - ``bhilo.channel.route`` gives each signal net a metal-3 track in its row's channel, reached by metal-2 stubs, lifts unpaired ring drains onto their net's track, joins a net that spans rows by one metal-4 column, runs each signal port's track to the nearer side and stacks the rows.
   * - Artwork
     - ``bhilo.artwork.draw_block`` draws the device instances, each row's tap strip and wide metal-1 rail (VSS under nfets, VDD over pfets), wells and implants, gate bars, stubs and tracks, the metal-2 supply spines down the sides (VSS left, VDD right), the metal-4 columns and each inverter pair's metal-1 gate strap and metal-2 drain riser, and fills notches between near via pads.
   * - Rings
     - ``bhilo.rings.enclose`` draws a deep n-well under the block with an n-well ring and n+ tap strapped to VDD, and the p+ substrate ring around it strapped to VSS, joins the pfet rows' wells to the ring's n-well and runs each spine to its strap. Each ring is one closed loop on every layer it uses.
   * - Ports
     - ``bhilo.ports.label_ports`` runs signal ports out on metal 3 to the edge and labels them there. VDD and VSS are labelled on the ring straps, or on the spines of a block built with ``--no-rings``.

``bhilo.block.lay_out`` runs the phases from placement to ports in one call.

Row hints
---------

A product block may have a row hint, ``bhilo/cells/CELL.py``, whose ``ROWS`` list gives the device order of each row from the bottom up. The build reads it unless you pass other hints. A hint for any other block (a test case, for example) lives beside its netlist, and you pass it with ``--hints FILE`` or ``bhilo.placement.read_hints``. Without a hint, the placement orders the devices to keep nets short and cuts long rows into stacked pairs.

Macros
------

A macro is a drawn cell that the placement treats as one wide device, for example the ring core below. Make its footprint with ``bhilo.footprint.macro(cell, pins, rails)``, where ``pins`` maps each pin name to its layer (``met1`` or ``met2``) and box, and ``rails`` maps a supply net to a metal-1 rail that runs from the macro's left edge to its right edge. Pass it to the build as ``bhilo.placement.Macro(name, kind, nets, footprint)`` with the row kind (``n`` or ``p``) and the net of each pin. The channel reaches each pin by a metal-2 stub from the channel side of the row and leaves every other shape of the macro alone, so the macro must keep metal 2 clear over each pin on that side, keep its own metal 3 at least 1 um from that edge and draw nothing on metal 4 or above, where the channel's columns may cross it. The artwork carries each rail sideways to its supply's spine (VSS to the left, VDD to the right) with a via array at the spine, so a rail must not meet any other metal 1 on its way there. The build refuses a rail whose way to its spine crosses another part of the row. A macro rail that runs less than 0.28 um above its row's own rail of the same net is joined to it, so that the two wide pieces of metal 1 stand as one. Put a macro at the right end of its row when its VDD rail runs at the height of other devices in the row, and at the left end when its VSS rail does.

Ring core
---------

``bhilo.ring`` draws a starved pseudo-differential ring, its foot, and the stages that follow the ring as one macro, from the block's netlist. A product block names its core in ``CORE`` in ``bhilo/cells/CELL.py``:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Key
     - Meaning
   * - ``name``
     - The macro's name, as the row hint lists it.
   * - ``foot``
     - The nfet whose drain is the ring's foot node and whose source is ground. Its gate is the core's bias pin.
   * - ``groups``
     - The nodes left to right. Each group holds every nfet and pfet whose drain is that node. Ring nodes come first, then nodes whose nfets take their source from ground (the comparator and the CLK buffer).
   * - ``order``
     - Optional, for each node, its nfets left to right.
   * - ``partners``
     - Optional, the antiphase pairs, whose gate-zone tracks are kept out of neighbouring slots where the order allows.

The pfets lie in a row at the bottom with their gates up and the nfets in a mirrored row above them, so the gates of both rows face one gate zone. Each nfet is stacked over a pfet of the same finger count (those with the same gate first), and the stacked pairs of a group that share finger width, length and source are drawn as one device of several fingers, each finger with its own gate, so their drains are joined in diffusion. Metal 1 covers each drain only at its gate end, where a metal-2 bar joins the drains of a row and a metal-3 riser joins the two bars. A finger whose nfet and pfet share a gate has one metal-1 strap across the zone. The zone's metal-2 tracks join each node's riser to its gates. The foot node runs on a metal-2 rail over the nfet row, the foot lies above it with its gates facing down onto the bias bar, and the ground rail with its p+ tap strip closes the top. The VDD rail with its n+ tap strip, doubled in metal 2, closes the bottom. The bias pin and every node that leaves the core (for a VCO, CLK) rise on metal 2 to the top edge.

``bhilo.ring.plan`` refuses a core that it can't draw: a foot that is not an nfet, a node not driven by both an nfet and a pfet, a node of the ring that leaves the core, or a net other than the supplies, the bias and a ground-sourced node that crosses the core's edge.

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

Current mirror
--------------

``bhilo.mirror`` draws an nfet or pfet current mirror from its parameters and returns its cell and its netlist. Every unit is one Magic device of a few fingers on its own diffusion, so branches with their own source nets never share a column, and the units stand 0.8 um apart in a row. The units of each branch are spread evenly over the row (interdigitated, ``ABAB...``), or split over two rows, the upper row being the lower one reversed, so that each branch's centroid lies at the array's centre (common-centroid). Dummy units close both ends of each row, with gate, source and drain joined in metal 1 to the body net, which LVS drops as shorted dummies. The joint is a comb, a strip over each column and one across the gate pads, because one plate over a unit of wide fingers would be wide metal, which needs 0.28 um to its neighbours.

The body's tap strip lies under a metal-1 rail, doubled in metal 2, along the bottom edge, and a common-centroid array has a second rail over its upper row, joined to the first at both sides. Sources on the body run straight down to their row's rail in metal 1. Every other drain and source, and each row's gate bar, rises on metal 2 to a metal-3 bar of its net above the gate pads, one set of bars for each row. Each net's pin rises on metal 2 beside the array, on the right, to the top edge, and crosses the bars of both rows, so the metal 3 ends at least 1.1 um below the top and the mirror can be placed as a macro.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Parameter
     - Meaning
   * - ``model``
     - ``sky130_fd_pr__nfet_01v8_lvt`` or ``sky130_fd_pr__pfet_01v8_lvt``.
   * - ``w``, ``l``
     - Finger width and length in um. L must be at least 0.35 um.
   * - ``fingers``
     - Fingers of one unit.
   * - ``branches``
     - Each branch's device name, drain net, source net and number of units. The ratio is that of the unit counts. A common centroid needs an even number of units in every branch.
   * - ``gate``, ``body``
     - The shared gate net and the body net.
   * - ``diode``
     - The branch whose drain is the gate, or none (a gate driven from outside).
   * - ``dummies``
     - Dummy units at each end of each row.
   * - ``order``
     - ``interdigitated`` (one row) or ``common-centroid`` (two rows).

The netlist holds one device for each branch, with W = finger W x fingers x units and nf = fingers x units. ``bhilo.mirror.check`` refuses a mirror with a branch of no units, an unknown order, an L under 0.35 um, another model, a diode whose drain is not the gate, or a branch other than the diode with its drain on the gate.

A product block lists its mirrors in ``MIRRORS`` in ``bhilo/cells/CELL.py``, and a test case in its hint file beside the netlist, which ``--hints`` reads too:

.. code-block:: python

    MIRRORS = [{"name": "MN", "devices": ["XMN0", "XMNDN", "XMNRD"], "diode": "XMN0",
                "order": "common-centroid", "fingers": 2, "dummies": 1}]

The build takes the listed devices out of the rows, refuses them unless they share model, L, finger width, gate and body and split into whole units, and places each mirror as a macro under its ``name``, which the row hint lists. A pfet mirror goes in a pfet row, which the placement mirrors, so its pins face that row's channel as well. Put an nfet mirror at the left end of its row and a pfet mirror at the right end, because its body rail runs at the height of the row's devices.

Mirror sizes
------------

``make`` draws three sizes, each with its ports labelled in its top cell, to ``build/gds/NAME.gds`` and writes the netlist that the drawing returns to ``build/mirror/NAME.spice``. Each has two dummy units, one at each end of each row, and each finger is 2 um wide with 2 fingers to a unit.

.. list-table::
   :header-rows: 1
   :widths: 14 14 8 8 14 18 14 10

   * - Cell
     - Device
     - L (um)
     - Ratio
     - Units (IN, OUT)
     - Order
     - Area (um2)
     - Error (%)
   * - ``mirror_s``
     - nfet_01v8_lvt
     - 1
     - 1:1
     - 1, 1
     - interdigitated
     - 16.86 x 6.70 = 113.0
     - 0.0015
   * - ``mirror_m``
     - pfet_01v8_lvt
     - 0.5
     - 1:4
     - 1, 4
     - interdigitated
     - 20.87 x 6.75 = 140.8
     - 0.0203
   * - ``mirror_l``
     - nfet_01v8_lvt
     - 1
     - 1:8
     - 2, 16
     - common-centroid
     - 42.55 x 12.00 = 510.6
     - 0.0353

Ports are IN (the gate and the diode's drain), OUT and the body (VSS, or VDD for ``mirror_m``). The error is the worst of the nine corners at VDD 1.08 and 1.32 V, on the RC-extracted layouts, from ``signoff run signoff/primitives.toml`` at commit 37be49b, whose row mirror_error (at most 2 %) passed with all three sizes. The bench ``bench/mirror.spice`` takes 20 uA into IN and holds OUT at the voltage of IN, and ``bhilo.mirrormeasure`` prints 100 x abs(Iout / (ratio x Iin) - 1) for each size. The worst corner is ff_cold for ``mirror_s`` and ``mirror_l`` and fs_hot for ``mirror_m``, and VDD changes no figure, because the output is held at the input's voltage. The models carry no mismatch at these corners, and ``signoff sim signoff/primitives.toml mirror --corner tt --schematic`` at the same commit gives at most 0.000003 % on the schematic netlists, so the figures above are the extracted wiring's own error. Mismatch is not simulated, so this row says nothing about the random error of a unit pair.

Net capacitance
---------------

``python -m bhilo.netcap FILE [NET ...] [--twice A:B ...]`` prints each net's total wiring capacitance in an extracted netlist, largest first. The pieces of a net that RC extraction splits (``NET__*``) count as the net, and a capacitor between two nets counts in full for both. ``--twice`` counts the coupling between two nets twice for each, as for antiphase nodes, which switch in opposite directions. Use it on the netlist that ``signoff extract signoff/pll.toml pll_vco`` writes to ``build/extracted/pll_vco.spice``.

Two-row logic cell
------------------

``bhilo.logic`` draws a small CMOS logic cell from its devices alone, with no row hint. The pfets lie in one row under the VDD rail and the nfets in one row over the VSS rail, each rail on metal 1 over its own tap strip, so cells placed side by side share their rails. The devices are drawn by the generator itself rather than by Magic, so that neighbours can share diffusion:

* Each device is split into equal fingers no wider than the row allows (``widest``, in um for each row), and its W is rounded down to a whole number of fingers on the 10 nm grid (``bhilo.logic.normalise``). The netlist that the cell returns carries the rounded W.
* A pfet finger and an nfet finger with the same gate net are drawn on one poly line. The fingers are then placed left to right, greedily, so that each shares a diffusion contact with its left neighbour where both the net and the finger width agree. Among the fixed seeds 0 to 299 the placement of least area is kept, so the result does not change from one run to the next.
* Every gate is reached by a poly pad on its net's metal-1 track in the channel between the rows. Every diffusion contact that is not on a supply rises or falls on a metal-2 strap to its net's track. Tracks are assigned by the left-edge rule. The contacts stand at least 0.4 um apart and the pads of different nets at least 0.48 um apart, so no strap or poly line can cross another, and any track order is legal.
* Ports are labelled on their tracks, VDD and VSS on the rails.

``bhilo.logic.draw_cell(layout, name, devices, ports, widest)`` returns the cell with its rows and tracks. It refuses a device that is not an lvt MOSFET or is under 0.42 um wide, and a port that no device touches, and it checks that the rows it drew hold exactly the devices it was given (fingers merged) before it draws them. ``bhilo.logic.netlist`` writes the matching subcircuit.

Divide-by-2/3 cell
------------------

``bhilo.div23`` builds the divider's cell in three latch styles (tspc, static and jam) with the logic cell generator, and ``make`` draws its three signed-off sizes to ``build/gds/NAME.gds`` with their netlists in ``build/div23/NAME.spice``:

.. code-block:: text

    .venv/bin/python -m bhilo.div23 div23_m build/gds/div23_m.gds build/div23/div23_m.spice

Its ports are CKI (clock in), CKO (divided clock out), MI (modulus in), MO (modulus out), P, VDD and VSS. The Divider document describes the circuit and its figures.

Divider
-------

``bhilo.divider`` draws the four-cell divider pll_div (``make divider``) to ``build/gds/pll_div.gds`` with its netlist in ``build/div/pll_div.spice``:

.. code-block:: text

    .venv/bin/python -m bhilo.divider build/gds/pll_div.gds build/div/pll_div.spice

It renames each cell's devices and inner nets by its place (``C0`` to ``C3``), places each group on its own with ``bhilo.logic.arrange`` at its own widest fingers, sets the groups side by side with a diffusion break between them, and draws the whole strip with one call of ``bhilo.logic.draw_cell``, so that the rails, taps and channel tracks are the block's own and the nets between neighbouring cells run on short tracks.
