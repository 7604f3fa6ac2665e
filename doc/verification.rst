Verification
============

Every figure that a specification row judges comes from a plain ngspice testbench in ``bench/``, which ``signoff`` runs on the extracted netlist of the block at every corner of the specification. A bench writes its waveforms into its run folder, and a measurement script in ``bhilo/`` reads them and prints ``name = value`` lines, with comment lines that start with ``*``. Where a figure can't be read, the script prints no value or a value that fails its row. Where a record is missing or garbled, the script exits with an error. A bad run therefore never passes.

You can run one bench at one corner while you work on the design::

    signoff sim signoff/pll.toml vco_ramp --corner tt

Two runs of one bench at the same time need their own folders, which you give with ``--out``.

To read a run folder again without simulating, set ``SIGNOFF_DIR`` to it and run the bench's post script (for example ``python -m bhilo.vcomeasure start ramp``).

VCO benches
-----------

All three VCO benches feed IBIAS with 20 uA from VDD and load CLK with a stand-in for the divider's first stage: two kit inverters on CLK (nfet_01v8_lvt 1/0.15 um, pfet_01v8_lvt 2/0.35 um), each driving one more. In the vco bench the VCO's VDD pin alone is fed through a 0 V source (``Vidd``), so its current is the VCO's own, including the CLK buffer that drives the stand-in, and excludes IBIAS and the stand-in.

.. list-table::
   :header-rows: 1
   :widths: 12 40 20 28

   * - Bench
     - Stimulus
     - Records
     - Figures
   * - vco
     - VCTRL at 0, 0.2, 0.3, 0.45, 0.55, 0.65, 0.75, 0.85 and 1.0 V and at VDD. Each point starts from the DC operating point and is disturbed only by a 10 uA, 50 ps current pulse into ring node ``ra1`` at 1 ns. Each run lasts 60 ns with a 20 ps maximum step.
     - ``clk_0`` to ``clk_1.0``, ``clk_top``, each with CLK, VCTRL, VDD and the current of ``Vidd``
     - ``f_low_mhz`` (0.2 V), ``f_win_low_mhz`` (0.45 V), ``f_win_high_mhz`` (0.85 V), ``f_high_mhz`` (1.0 V), ``f_max_mhz`` (VDD), ``swing_min_pct``, ``stalled_points``, ``vlock_n16_v`` and ``kvco_n16_ghz_per_v`` at 640 MHz, ``vlock_n24_v`` and ``kvco_n24_ghz_per_v`` at 960 MHz, ``idd_800_ua`` (supply current at 800 MHz)
   * - vco_ramp
     - Every node at 0 V, VDD ramped to the corner's supply in 100 ns, no kick, 200 ns with a 50 ps maximum step, VCTRL at 0.2 and 1.0 V.
     - ``start_ramp_0.2``, ``start_ramp_1.0``
     - ``start_swing_pct`` and ``start_diff_pct`` for each record
   * - vco_equal
     - VDD on, both outputs of each ring stage held equal for the operating point (alternately high and low from stage to stage) and then released, no kick, 150 ns with a 50 ps maximum step, VCTRL at 0.2 and 1.0 V.
     - ``start_equal_0.2``, ``start_equal_1.0``
     - ``start_swing_pct`` and ``start_diff_pct`` for each record

The post script reads each record by the name that its bench gives it, and fails if a record is missing or if the run folder holds a record of the same kind that its bench does not write. Every record must carry the header that its bench writes, at least 100 samples, only finite values and a time that increases, and its supply must be positive at the end. Otherwise the script stops with an error.

Frequency is read from CLK only, over the second half of each run. A rising edge is timed at its VDD/2 crossing and counted only if CLK was below 20 % of VDD before it and reaches 80 % after it, so ripple near mid-supply is not counted twice. No frequency is printed unless CLK swings at least 80 % of VDD in that half and shows at least three counted edges. This matters because a stalled ring leaves millivolts of differential noise whose zero crossings would read as many GHz.

The start measure is told the kind of its bench (``start ramp`` or ``start equal``) and reads exactly the two records of that kind, one at each VCTRL point, so that no case is left unjudged. The start-up swing is CLK's peak-to-peak value over the last third of the run, as a share of the supply. ``start_diff_pct`` is the peak-to-peak value of ``ra3 - rb3`` over the same window, as a share of the peak-to-peak value of ``ra3`` alone. It is near 200 % when the two halves run in antiphase and near 0 when they run together, a mode in which CLK can still swing fully at a fraction of the frequency, so the rows vco_start_ramp_mode and vco_start_equal_mode ask for at least 100 %. The start benches cap the step at 50 ps, where the vco bench needs 20 ps for its frequencies. At ss_cold and ff_hot, runs of both start benches at a 20 ps cap (the CI run of commit 5204718) and at 50 ps gave swing and antiphase figures within 0.7 points of each other. Where ``ra3`` swings less than 10 % of VDD, ``start_diff_pct`` is printed as 0, which fails the mode row, and a comment line gives the reason.

Kvco at a lock point is the slope of the segment between two neighbouring tuning points that brackets 640 or 960 MHz, and the lock point is found on that segment. Neighbours are paired along the whole tuning curve in order of VCTRL. A segment with an end that has no value is not used, so a stalled point is never bridged by its two neighbours. Where no segment brackets the target, neither the lock point nor Kvco is printed.

The supply current of a tuning point is the average of the current of ``Vidd`` over whole CLK periods, from the first to the last counted rising edge of the half in which the frequency is read. It is integrated linearly between samples and printed in uA for each point, and a point without a frequency has no current. ``idd_800_ua`` is interpolated linearly in frequency between the two tuning points of the segment that first brackets 800 MHz, found as for a lock point, and it is not printed where no segment brackets 800 MHz.

The measure is compared with a second simulation in ``tests/test_vco_bench.py``, which runs ngspice with the kit's own settings (its ``spinit``) and the options of ``[spice]`` in ``signoff/pll.toml``, as signoff does. At tt, the bench's own runs (its step and length, read from the deck) at VCTRL = 0.6 and 0.7 V must agree within 2 % with the frequency that ngspice's own ``meas`` reads over 200 cycles of a 400 ns run at a 5 ps step, Kvco within 5 %, and the swing within 1 % of ngspice's peak-to-peak measure. The bench's supply current at VCTRL = 0.65 V must agree within 2 % with ngspice's own ``meas tran avg`` of the current of ``Vidd`` in a second run of the same transient, between the same two edges. The same file runs a ring with no bleed current (``tests/cases/starved_ring.spice``), which stalls at VCTRL = 0.2 V and must give no value. If you change a start bench's VCTRL points or record names, change ``START_POINTS`` in ``bhilo/vcomeasure.py`` with them, because ``tests/test_vcomeasure.py`` compares the two.

Charge pump benches
-------------------

Both charge pump benches feed IBIAS with 20 uA from VDD, like the VCO benches, and drive UP, DN and LOCK from ideal sources at 0 V or at the supply. VCTRL and C2 are held at the voltage of one source (``Vfilter``), each through its own 0 V source (``Vvctrl`` and ``Vc2``), so the current that the pump pushes into each node is read apart. A current is positive where it leaves the pump. Both benches run DC sweeps only, because the row cp_mismatch_mc runs the cp bench once for each of its 40 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 12 40 20 28

   * - Bench
     - Stimulus
     - Records
     - Figures
   * - cp
     - LOCK high, with UP alone on and then DN alone on, VCTRL and C2 swept together from 0.2 to 1.0 V in steps of 0.05 V. Then LOCK low with UP alone on, VCTRL and C2 at 0.05 and 0.85 V.
     - ``cp_up``, ``cp_dn``, ``cp_acq``
     - ``mismatch_pct`` once, ``current_ua`` for Iup and Idn at each of the 13 points from 0.3 to 0.9 V, ``mismatch_wide_pct`` once, ``acq_up_ua`` at 0.05 and at 0.85 V
   * - cp_leak
     - UP and DN low, with LOCK high and then LOCK low, VCTRL and C2 swept together from 0.3 to 0.9 V in steps of 0.1 V.
     - ``leak_lock_high``, ``leak_lock_low``
     - ``leak_ua`` at each of the 7 points in each LOCK state, with ``leak_vctrl_ua`` and ``leak_c2_ua`` beside it (no row judges these two)

Every record holds the sweep voltage, VCTRL, C2 and the currents of ``Vvctrl`` and ``Vc2``, one line for each point. The post script (``python -m bhilo.cpmeasure cp`` or ``cp_leak``) computes the figures as follows.

* Iup is the current into VCTRL with UP on, and Idn the current out of VCTRL with DN on. The current into C2 is recorded but is not part of either.
* The mismatch at a point is \|Iup - Idn\| / ((Iup + Idn) / 2), in percent. ``mismatch_pct`` is the largest over the points from 0.3 to 0.9 V, and ``mismatch_wide_pct`` the largest over every point from 0.2 to 1.0 V.
* ``current_ua`` is printed for Iup and then Idn at each point from 0.3 to 0.9 V in order of VCTRL, so that every value is judged against the row cp_current.
* ``acq_up_ua`` is the sum of the currents into VCTRL and into C2 with LOCK low and UP on.
* ``leak_ua`` is the absolute value of the sum of the currents into VCTRL and into C2. The filter's R2 joins the two nodes at DC, so the loop sees only the net current. Its two parts are printed with their signs.

The post script fails, and prints no figure, if a record is missing, if the run folder holds another record of the same kind, or if a record does not carry the bench's header and exactly the bench's sweep points in order, with VCTRL and C2 within 1 uV of each point. An unparsed or non-finite value fails in the same way. If Iup or Idn is under 10 nA at any point from 0.2 to 1.0 V, the pump is dead there and the cp run fails as a whole. Note that a pump that is dead at 0.2 or 1.0 V alone therefore fails the binding cp rows too, although only the stretch row cp_mismatch_wide reads those points.

A leak under 0.4 nA is less than a thousandth of the row's 0.4 uA, which signoff would otherwise refuse as a figure printed without its unit's prefix, so the cp_leak bench lists ``leak_ua`` in its ``as_printed``.

The sweep points are also written in ``bhilo/cpmeasure.py`` (``SWEEP``, ``ACQ_POINTS`` and ``LEAK_POINTS``). If you change a deck's sweep, change them with it. ``tests/test_cp_bench.py`` runs both decks in ngspice on an ideal pump of behavioural current sources (``tests/cases/ideal_pump.spice``) and checks every printed figure against the pump's own currents, so a sweep, a sign or a LOCK state that does not match the measure fails there. Both decks shunt every node to ground with 1 Tohm (``rshunt``), which gives the nodes between two off switches a DC path and draws 1 pA at 1 V, and solve to a relative tolerance of 1e-4. At the default 1e-3 the extracted pump's sweeps stopped on a false point now and then, for example 595 uA of Iup at a single point of one mismatch sample, with no warning from ngspice.

Divider benches
---------------

The div23 and div23_low benches run the three extracted divide-by-2/3 cells side by side, each driving one inverter, with MI high and P set by the row's modulus (2 or 3). The div23 bench clocks every size at 1.1 GHz through its own copy of the VCO's CLK buffer. The div23_low bench clocks each size alone at the lowest clock of its place in the divider, div23_l at 330 MHz, div23_m at 165 MHz and div23_s at 41.25 MHz, in three transients of 18 clock periods at 50 steps a period.

Each record (``div23_s``, ``div23_m`` and ``div23_l``, or ``low_s``, ``low_m`` and ``low_l``) holds ``time clk out vdd``. The post script (``python -m bhilo.divmeasure div23`` or ``div23_low``) reads the modulus from ``SIGNOFF_MODULUS``, times the rising edges of the clock and of the output as the VCO measure does, skips the first output period and counts the input edges in each later one. ``ratio_error`` is the largest difference of a count from the modulus, an integer. A record gives no value where fewer than three output periods follow the first or more than twice the modulus of input edges follow the last output edge, and then the script prints the other sizes' values and exits with an error, so the run fails as a whole. A missing, foreign or garbled record, or a modulus outside the bench's range, fails the same way. ``tests/test_divmeasure.py`` holds a record whose edges stand at listed times, checked against the counts that those times give, and records that divide by N + 1, drop an input pulse, stop dividing or stay low.

The div, div_low, margin, margin_first and div_idd benches run the extracted pll_div, and every deck writes its records with 15 digits (``set numdgt=15``), because ngspice takes steps of a few zeptoseconds at some edges and its default digits print them as equal times, which the measure refuses.

* **div** clocks pll_div at 1.1 GHz through a copy of the VCO's CLK buffer with P0 to P3 at the bits of N - 16, for 5 N + 10 input cycles at a 50 ps step, and writes the record ``div``. At ss_hot and N = 16 and 31, FB's edges lay within 8 ps of those of a run at a 20 ps step, which took twice as long.
* **div_low** clocks pll_div straight from the extracted VCO at VCTRL = 0 V, started by a 50 ps kick, for 20 ns and 5 N + 8 cycles at 400 MHz, below the VCO's lowest frequency of 410 MHz, at a 100 ps step, and writes ``div_low``.
* **margin** runs two decks in the run's folder through ``python -m bhilo.vcofirst margin``. The first, ``bench/vco_top.spice``, runs the extracted VCO at VCTRL = VDD with the vco bench's load for 45 ns at a 20 ps step and writes ``vco``, whose second half gives the VCO's frequency as the measure reads it. The second, ``bench/margin.spice``, holds no VCO, so its long transient solves only the divider. At tt, with the chain clocked at 0.7 times the same VCO frequency for 400 cycles, where it divides, the deck of commit 5204718 (the VCO in the same deck with its supply cut) and the two decks gave the same 22 FB edges to 0.1 ps, in 542 s and 306 s of one thread each. It clocks pll_div through the CLK buffer copy at 1.21 times that frequency (the parameter ``fvco``) for 1,250 cycles at a 100 ps step, while PWL sources that the control block writes from the clock period step P through N = 16 to 31, each modulus for 3 N + 6 cycles after 20 cycles of start. It writes ``vco`` (``time clk vdd``) and ``chain`` (``time clk out vdd p0 p1 p2 p3``). The post script (``python -m bhilo.divmeasure margin``) reads the modulus of each window from the P bits, requires every modulus from 16 to 31 in turn, each with at least two whole output periods after its first output edge and its last two periods of exactly N cycles, and FB toggling to the end. The runner fails the run on an ngspice log line of a failed command or analysis, because ngspice exits with 0 in batch mode, and then calls the measure (``bhilo.divmeasure``), which prints ``f_vco_mhz`` and ``div_over_vco``, the chain's input frequency over the VCO's, rounded down at six decimals so that a factor under 1.2 never prints as 1.2.
* **margin_first** runs ``bench/vco_top.spice`` in the same way, then ``bench/margin_first.spice``, which clocks div23_l alone through the CLK buffer copy at 1.0, 1.1, 1.21, 1.3, 1.4, 1.5 and 1.6 times the VCO's frequency, 40 cycles each at a 10 ps step, by 2 for 16 cycles and then by 3. ``first_over_vco`` is the highest factor up to which every factor divided the last three periods of both moduli exactly. The third factor is 1.21 and not 1.2, because two readings of one clock's frequency differ by up to 0.05 %, and at tt a factor of 1.2 read as 1.2002 in the CI run of commit 5204718 and as 1.1996 with the VCO in a deck of its own (``signoff sim signoff/pll.toml margin_first --corner tt``).
* **div_idd** clocks pll_div at 800 MHz at N = 20 and tt for 160 ns, with the block's supply through its own 0 V source, and prints ``idd_800_ua``, the average over whole output periods after the first, rounded up at three decimals. A current at or below zero, or a division other than by 20, gives no value.

``tests/test_divmargin.py`` holds the margin, margin_first and div_idd records made from listed edges, with a hand count of the windows of N = 16 and 17, factors just under and over 1.2, a missing, misdivided or stopped modulus, first-cell misses in both orders, a VCO that does not swing, missing, foreign and garbled records, a current checked against a hand calculation, currents just over and under 400 uA and currents at or below zero. It also checks that the margin deck flips each P bit at the window starts that the measure's tests use. ``tests/test_vcofirst.py`` runs the two-deck runner with a stand-in ngspice that prints a given log: it checks both decks' contents, the frequency passed to the second, that a recovered singular-matrix warning leaves the run standing, and that an error in the VCO's log, a missing or stalled VCO record and a missing ``SIGNOFF_NETLIST`` fail the run, and that the margin_first deck's factors are those that the measure reads. ``tests/test_divider.py`` checks the block's netlist: each P bit reaches only its own cell, each cell clocks the next and takes its MI from the next cell's MO, CLK reaches only the input buffer, and the last cell's MI is tied high.

Lock bench
----------

The lock bench is built with the tile. When you write it, hold it to the following rules, because the lock rows read only what it prints.

* The run sets VCTRL and the C2 node to the starting rail with initial conditions and ends 2.5 us after LOCK rises, or at 11 us.
* Lock time is the start of the first 40 consecutive FB periods that all lie within 0.1 % of 25 ns.
* The frequency error is taken from CLK against N times 40 MHz over those 40 reference cycles, and no value is printed unless every FB period among them holds exactly N CLK cycles. A tile that locks at the wrong modulus therefore fails.
* No value is printed unless LOCK rises during the run and stays high to its end, with every FB period after the reported lock time within 0.1 %.
* The measure's tests include a record that never locks, one that enters the band only in its last cycles, one that rings through the band, one that divides by N + 1, one whose LOCK never rises and one whose LOCK falls again.
