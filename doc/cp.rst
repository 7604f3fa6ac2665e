Charge pump (pll_cp)
====================

The pump drives the loop filter with 20 uA UP and DN currents from PMOS and NMOS sources, each switched at its source. A replica branch, whose switches are held on, carries copies of both sources. The UP sources take their gate from a trim diode, and a folded-cascode amplifier adds to the diode's fixed current until the replica's output sits at VCTRL, so that the replica's UP current equals its DN current at the very drain voltage that the main sources see. While LOCK is low, an acquisition unit of 20 uA UP and DN drives the C2 node below R2. Every transistor is nfet_01v8_lvt or pfet_01v8_lvt at L = 0.35 um or longer, one xhigh_po resistor sets the clamp reference, and the block has 60 instances.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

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
     - 20 uA reference current, sunk by a diode-connected nfet
   * - UP, DN
     - input
     - PFD pulses, active high. The pump makes the complements that its switches need.
   * - LOCK
     - input
     - High turns the acquisition unit off
   * - VCTRL
     - analog
     - The loop filter's top node, driven by the main sources
   * - C2
     - analog
     - The node below R2, driven by the acquisition unit

Circuit
-------

The schematic is ``xschem/pll_cp.sch``, written from the sizing netlist ``runs/cp_sizing/pll_cp.spice`` by ``runs/vco_sizing/mk_xschem.py``. Edit the sizing netlist and rerun the script.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Part
     - Devices
     - Size and purpose
   * - DN sources
     - XMN0, XMNDN, XMNRD, XMNI0
     - nfet W = 60 um, L = 6 um, 6 fingers each: the IBIAS diode, the main DN source, its replica and the trim diode's fixed 20 uA. Each source has a 4/0.5 um switch, held on where the source is a replica, so every source sees the same drop.
   * - UP sources
     - XMPT, XMPUP, XMPRU
     - pfet W = 120 um, L = 3 um, 12 fingers each: the trim diode, the main UP source and its replica. Each has two 16/0.5 um switches in series, held on for the diode and the replica.
   * - Trim amplifier
     - XMA1 to XMA3, XMTH, XMFA, XMFB, XMCA, XMCB, XMNA, XMNB, XMOA, XMOB, XMQA, XMQO
     - An nfet pair (40/0.5 um) with a 16 uA tail compares the replica's output X with VCTRL. Its drain currents fold through pfet cascodes into nfet diodes, and mirrors add the difference to the trim diode's current. XMA3, in parallel with the VCTRL input, takes the clamp reference VREF.
   * - Clamp reference
     - XMPR, XRR
     - 10 uA from the plain pfet mirror into an xhigh_po resistor of L = 4.5 um, 0.33 to 0.50 V over the corners
   * - Dominant pole
     - XCXN, XCXP
     - nfet and pfet gate capacitors of 200 um2 each on X
   * - Acquisition unit
     - XMPAU, XSAU1, XSAU2, XMNAD, XSAD
     - 20 uA UP from the plain pfet mirror and 20 uA DN from IBIAS, into C2
   * - Plain pfet mirror
     - XMNP, XMPD, XMPAU, XMPR, XMFA, XMFB
     - 10 uA into the diode XMPD, mirrored to the acquisition unit, the reference and the fold
   * - Switch drive
     - XIU1 to XIU3, XID1, XID2, XIL, XNAN1 to XNAP2, XIA2, XIA3, XNON1 to XNOP2
     - UP's complement through three inverters that grow to 4/8 um for the two series pfet switches, DN through two inverters, and the acquisition unit's gates, UP and not LOCK through a NAND and two inverters, DN and not LOCK through a NOR

The DN current is the mirror of IBIAS, so it is set to the row's 18 to 22 uA by the diode and its switch alone. The trim makes UP equal to DN. Its loop has one high-impedance node, the replica's output X, whose two gate capacitors (each about 1.7 pF where its channel is inverted) set the loop's bandwidth, and the trim diode keeps the UP gate a low-impedance node.

The clamp works in the amplifier's input pair. XMA3 sits beside the VCTRL input, so the pair compares X with the larger of VCTRL and VREF. Below VREF the replica is held at VREF and the trim keeps the value it has there, so UP keeps its current when the loop starts at the low rail. Where the pair's tail runs out of headroom, at the cold corners below about 0.4 V, the pair's output current falls to zero and the trim diode's fixed 20 uA alone sets UP, which still matches DN to within the mirrors' accuracy.

The pfet switches are two in series, because a single pfet_01v8_lvt switch leaks about 0.1 uA per um of W when it is off at fs and 85 C, and that leakage reaches VCTRL through the source that it switches. Two in series leak far less than one of the same drop.

Layout
------

``make`` builds the layout with the block builder. The matched sources are drawn as common-centroid mirrors by ``bhilo.mirror`` (the Layout library document, section Current mirror), listed in ``MIRRORS`` in ``bhilo/cells/pll_cp.py``:

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Mirror
     - Devices
     - Units
   * - MN
     - XMN0 (diode), XMNDN, XMNRD, XMNI0
     - 2 units of 3 fingers each, two rows of four with a dummy at each end
   * - MP
     - XMPT (diode), XMPUP, XMPRU
     - 4 units of 3 fingers each, two rows of six
   * - MB
     - XMPD (diode), XMPAU, XMPR, XMFA, XMFB
     - 2 fingers to a unit, 16 units in two rows of eight

The block is 148.06 x 155.45 um (23,016 um2 with its deep n-well and tap rings), against the 2,500 um2 that the Tile design document budgets for the pump, the amplifier and the bias. The three mirrors take 10,066 um2 of it for 3,160 um2 of gate, and their dummies, tap strips and metal-3 bar zones take the rest. The devices are sized for the 40-sample row (section Sizing), so the area can shrink only with a design that needs less matched area, which design review finding Y1 follows.

Sizing
------

Every sample of the 40-sample row must hold 5 %. The mismatch of UP against DN is that of the main sources against their replicas, (dUP_main - dUP_replica) - (dDN_main - dDN_replica), so its standard deviation is about twice that of one source. A single source's current at 20 uA varies, over 60 seeds at tt on the kit's mismatch models, by 0.55 % (nfet W = 40 um, L = 4 um), 0.36 % (nfet 60/6), 0.82 % (pfet 80/2) and 0.52 % (pfet 120/3). The headroom sets how strongly inverted the sources can be: the DN source must stay in saturation at VCTRL = 0.3 V, and the UP source at 0.9 V with 1.08 V of supply, which leaves both in moderate inversion, where the current follows the threshold most steeply. The 60/6 and 120/3 sources give about 1 % of standard deviation, so the worst of 40 samples stays near 3.5 %. These figures come from scratch decks of the sizing, which are not kept, so they name no run.

The source switches carry the same current as their source, and the current depends on the switch's drop as it does on the gate voltage (about 20 % per 10 mV in moderate inversion). Every source therefore has a switch of its own size, the replica's and the diodes' held on, and the mirrors keep each source next to its replica, so that the drops and the ground they reach match. A first layout that placed the sources and their switches in ordinary rows gave 11 to 15 % of mismatch at the cold corners after extraction, because the switches' drops differed by 4 to 8 mV (``signoff sim signoff/pll.toml cp`` at commit 443616c with the rows of that build, not kept).

Design route
------------

The first amplifier, a pfet-follower pair for low VCTRL beside a direct nfet pair, lost its gain at 1.08 V: the followers reach VDD by VCTRL = 0.5 V at sf_cold, and the pair behind them then shorted the load diodes together. A rail-to-rail pair does not fit either, because at sf_cold and 1.08 V a pfet pair works only below about 0.32 V and an nfet pair only above about 0.45 V. The built design therefore uses one nfet pair, folded so that its drains sit near VDD, and lets the trim fall back to the fixed diode current where the pair has no headroom. Driving the UP gate from a diode keeps that node at low impedance, so the replica's output is the loop's only slow node and the capacitors there make it dominant.

Results
-------

The rows are judged on the RC-extracted layout (``signoff run signoff/pll.toml -v -j 8`` at commit 7d8920e). Every row of the specification on the pump and the project's leakage row is met.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Row
     - Limit
     - Worst, where
     - Margin
   * - cp_mismatch
     - at most 5 %
     - 3.08 %, ss_cold, 1.08 V, VCTRL = 0.35 V
     - 1.92 points
   * - cp_mismatch_mc
     - at most 5 % in every sample
     - 2.89 %, tt, 1.08 V, sample 28 (mean 2.11 %, standard deviation 0.40 %)
     - 2.11 points
   * - cp_current
     - 18 to 22 uA
     - 19.09 uA (ss_cold, 1.08 V) and 20.40 uA (sf_cold, 1.32 V)
     - 1.09 uA
   * - cp_acquisition
     - at least 30 uA
     - 33.16 uA at 0.85 V and 33.80 uA at 0.05 V, both sf_cold, 1.08 V
     - 3.16 uA
   * - cp_leak (own)
     - at most 0.4 uA
     - 0.193 uA, fs_hot, 1.08 V
     - 0.207 uA
   * - cp_mismatch_wide (own, stretch)
     - at most 5 %
     - 40.1 %, fs_hot, 1.08 V, at VCTRL = 1.0 V
     - missed: at 1.08 V the UP sources lose their headroom above 0.9 V

The worst point of cp_mismatch printed Iup = 19.0879 uA and Idn = 19.6851 uA, and by hand abs(19.0879 - 19.6851) / ((19.0879 + 19.6851) / 2) = 0.5972 / 19.3865 = 3.080 %, the 3.0801 % that the bench printed. That point lies where the trim pair runs out of headroom at ss_cold, so UP follows the trim diode's fixed current (19.1 uA at 0.30 and 0.35 V, 19.9 uA from 0.40 V up). Below 0.3 V the clamp holds the trim, and UP stays at 20.0 uA at 0.2 V. The acquisition unit's UP source gives 14.0 to 17.3 uA into C2 where the row is judged, less than the main pump's 20 uA, because its source has less headroom at 0.85 V and 1.08 V.

The layout passes drc and lvs (68 devices and 8 ports), and pex gives 5,233 fF and 11,602 resistors of wiring.

The worst point of cp_mismatch may be a second operating point of the extracted pump rather than its only one. In that run UP reads 19.11 and 19.09 uA at 0.30 and 0.35 V at ss_cold, 1.08 V, where the trim has fallen back to its diode's fixed current, but the same deck and netlist give 19.93 and 19.90 uA with the trim still working when the node shunts are 10 Gohm or absent. The schematic shows no such step, and sweeping VCTRL up and down through 0.2 to 0.6 V gives the same currents both ways (design review finding C1).

Planted fault
-------------

``tests/faults/pump_pmos_half_w.patch`` is a deliberate test bug that makes the layout build draw the main UP source (XMPUP) at half its W, in 6 of its 12 fingers, while the schematic keeps it whole. Its two entries in ``signoff/pll.toml`` expect lvs and cp_mismatch to fail. LVS catches it (XMPUP at W = 60 um against 120 um). The cp_mismatch entry catches nothing yet, and stands on the open list. With the benches' 1 Tohm node shunts, the planted pump's DC sweeps find no operating point at ff_cold, fs_cold and sf_cold at both supplies, so the item ends in error rather than failure (``signoff run`` at commit 7d8920e, 1,486 s for the fault check). With 1 Gohm shunts every planted run converges and reads 45 to 55 % of mismatch (commit ba7b969), but the clean pump's runs then stopped on false points, 537.8 uA of Iup at tt and 1.32 V and a leak of 1,859 uA at ff_hot and 1.32 V, at single points of their sweeps. Node sets on the logic and bias nodes let the planted pump reach its first operating point at sf_cold with 1 Tohm shunts, but its first sweep had not finished after 3.5 minutes, and that variant was not tried on the clean pump. In the CI run of commit 5204718 seven of the planted pump's eighteen runs had not finished after signoff's default 30 minutes, and its fault check took 3,303 s, so the cp bench now ends a run at 6 minutes (``minutes`` in ``signoff/pll.toml``), half as long again as its longest clean run (234 s in the CI run of commit a1b615a, with two runs to a core). In the CI run of commit ba33a70, which also ended runs at 6 minutes, the ten planted runs at tt and the hot corners read 48 to 55 % of mismatch, and the eight at the cold corners went through gmin and source stepping and ngspice's transient operating point and ran out of time, so the item still ends in error. Up to 500 Newton iterations (``.option itl1=500 itl2=500``) let the planted run at ss_cold and 1.08 V converge in 234 s when ngspice ran it with its own settings, and it read 44.7 % of mismatch. With signoff's ngspice settings the same run still found no operating point after ten minutes, so the bench keeps the default limits.

Study on the schematic
----------------------

``runs/cp_study/study.py`` runs the schematic at every corner and both supplies (``corners``), over 40 mismatch seeds (``samples``), after steps of VCTRL (``step``) and under 200 ps pulses at 40 MHz (``pulse``). Its reports in ``runs/cp_study/`` come from commit 7d8920e.

* Mismatch over 0.3 to 0.9 V: at most 2.49 % (ff_hot, 1.08 V). The clamp reference runs from 0.33 to 0.50 V, and the pump draws 127 to 156 uA from VDD, less the 20 uA reference.
* 40 seeds at 1.08 V: worst 3.14 % at tt, 3.45 % at sf_cold and 3.47 % at ss_cold.
* Steps of VCTRL settle with no ringing left after 2 us, and the replica follows a 300 mV step to within 12 mV.
* Pulses: a 200 ps UP pulse delivers under 1 fC at 13 of the 18 corner and supply cases, and DN alone gives +0.7 to -38 fC in the twelfth cycle against the 4 fC of 20 uA for 200 ps. Source switching with wide sources has a dead zone of the order of a nanosecond (design review findings Y2 and Y3).
