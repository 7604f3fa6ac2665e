Design review
=============

This table holds every fault that a review of the tile's design found, with the case that shows it, how much it matters, what was done and which test or run covers it. Findings R1 to R10 come from the review of the first design, before any block was drawn. Findings S1 to S3 come from a second review of the same design. Findings V1 to V5 come from a review of the changed design once the VCO was built, given only the specification and the changed design. Findings W1 to W4 come from a review of the changed design after the first VCO layout, which looked for faults between the VCO's repair, the charge pump, the divider and the rest of the loop. That review worked its figures at the worst corner with short ngspice decks on the kit's models, and those decks are not in the repository, so the figures in W1 to W4 are the review's own and name no run. Findings X1 to X6 come from a review of the changed design after the fourth VCO attempt (the folded V-to-I and the ring core), given only the specification, the Tile design document, the VCO document and the VCO's schematic netlist. It too worked its cases with its own decks, which are not in the repository, with the ring's wiring modelled as 17 to 19 fF on each ring node, so the figures in X1 to X6 are the review's own unless a run is named. Findings Y1 to Y8 come from a review of the changed design once the charge pump was built, given only the specification, the Tile design document and the pump's schematic netlist. It worked its cases on the schematic with its own decks, which are not in the repository, so the figures in Y1 to Y8 are the review's own unless a run is named. Finding C1 comes from the pump's own sign-off runs, and finding D1 from the divider's own runs. A finding whose part is not built yet names the step of the Tile design document, section Order of work, that adds its cover. A row that exists already stands on the open list ``signoff/pending`` until it is met.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - With VCTRL at 0 V the pump's replica amplifier balances the replica by turning its PMOS off. The main UP sources share that gate, so UP carries leakage only and a loop that starts at the low rail stays there.
     - Blocks lock from the low rail
     - Fixed. The trim pair compares the replica with the larger of VCTRL and a reference of 0.33 to 0.50 V, so below the reference the trim holds its value there, and where the pair has no headroom the trim diode's fixed current holds UP. The acquisition unit is biased from the plain mirror, not from the trim. After extraction UP gives 20.0 uA at 0.2 V at ss_cold, and UP with the acquisition unit gives at least 33.80 uA at 0.05 V (sf_cold, 1.08 V).
     - Row cp_acquisition at 0.05 V, met (``signoff run signoff/pll.toml -v`` at commit 7d8920e). Lock rows from the low rail, step 6 of the Tile design document, section Order of work. A start over the 40 mismatch seeds in the corner characterisation, step 9.
   * - R2
     - Half the C2 stripes unwired. The slew charge halves and the phase margin stays near 45 degrees, so every lock case locks sooner and no lock row can catch the fault aimed at it.
     - Blocks the release
     - No fix without a weaker loop, which is not built. The lock-row fault entry is written as specified and stays a listed miss with this analysis. The row filter_c and a loop_pm entry catch it, and the patch opens the stripes' centre join so that no net loses its DC path.
     - Fault entries on lvs, filter_c, loop_pm and lock_time_fast, steps 4, 6 and 7 of the Tile design document, section Order of work. Open list row ``release:fault:c2_half_unwired*``.
   * - R3
     - CI on a 2-core machine. The lock runs alone, at 126 s per simulated microsecond before extraction, take 16 to 21 minutes each, and signoff's default 30-minute run limit can fail a passing lock run.
     - Blocks the schedule
     - Cost per simulated microsecond is measured on the extracted VCO now (the Bench costs document, section Cost of a simulated microsecond) and on the extracted tile in step 6 of the Tile design document, section Order of work. Lock runs end 2.5 us after LOCK or at 11 us, the power, spur and jitter benches start at the lock point, and each lock bench sets its own run limit. The CI split of the lock cases is revised from the tile's measured cost before the lock rows close.
     - The bench cost table in the Bench costs document. Open until step 6 of the Tile design document, section Order of work.
   * - R4
     - C2 sized at 5 fF/um2 at 0.4 V where the capacitor gives 4.3 to 4.7, with no stripe overhead and a loop table that mixed two values of Kvco. At 110 pF the tile reaches 40,300 um2.
     - Blocks the area row if Kvco is 1.5 GHz/V or more
     - One consistent sizing at Kvco 1.5 GHz/V and b = 12. Each corner's C-V curve is read at that corner's own lock points, which the VCO keeps between 0.45 and 0.85 V, and the area line comes from a drawn stripe pitch.
     - Stretch rows vco_win_low, vco_win_high, vco_kvco_n16 and vco_kvco_n24 at every corner, now. Sizing report and filter_c, step 4 of the Tile design document, section Order of work. Row area, step 6.
   * - R5
     - During acquisition VCTRL sits Icp times R2 above the C2 node, so at ss_hot and 1.08 V the climb to a lock point near 0.93 V ends at the pump's compliance.
     - Blocks lock_time_slow
     - The acquisition unit drives the C2 node below R2, and the VCO keeps the slow N = 24 lock point at or below 0.85 V. After extraction UP with the acquisition unit gives at least 33.16 uA at 0.85 V (sf_cold, 1.08 V).
     - Row cp_acquisition at 0.85 V, met (``signoff run signoff/pll.toml -v`` at commit 7d8920e). Stretch row vco_win_high (960 MHz or more at 0.85 V at every corner), missed at ss_hot with 941 MHz. lock_time_slow, step 6 of the Tile design document, section Order of work.
   * - R6
     - The VCO's top at ss is 1000 to 1100 MHz while the divider rows check only 1.1 GHz, so a divider built to its row cannot keep a 1.2 margin, and a divider that drops edges pins the loop at the top rail.
     - Blocks lock from the top rail
     - Not fixed. The divider as built misdivides at the VCO's f(VDD) at ss_cold and sf_cold, so lock from the top rail fails there. The VCO's current limit puts its knee above 1.1 GHz at ss, and the divider must divide at 1.2 times the VCO's frequency at VCTRL = VDD at every corner (row div_margin).
     - f_max_mhz printed at every corner and stretch row vco_knee, now. Row div_margin at nine corners, whose margin bench runs the extracted VCO and then pll_div, each in a deck of its own, and steps P through every modulus at 1.21 times the VCO's f(VDD), open: pll_div gives no value at ss_cold (the Divider document, section Results). Stretch row div_first_margin, the first cell alone over the VCO. Row div23_speed of each cell size at 1.1 GHz, open. lock_time_fast, step 6.
   * - R7
     - A lock bench that stops on LOCK or at 10 us can report lock after 8 in-band cycles at 9.8 us, and can stop while 2 ns of phase error still moves the frequency by 1 to 2 %.
     - Minor
     - Runs end at 11 us or 2.5 us after LOCK. Lock time is the start of 40 consecutive FB periods within 0.1 %, and no value is printed without them.
     - Unit tests of the lock measure (a record that never locks, one that enters the band in its last cycles, one that rings through the band), step 6 of the Tile design document, section Order of work. Not built yet.
   * - R8
     - A ring-continuity check that merges diffusion, contact and metal passes a tap-diffusion gap bridged by the metal strap, which leaves the substrate untapped.
     - Minor
     - Each ring layer is checked as its own closed loop.
     - Tests of the check with a diffusion-only gap and a metal-only gap, step 6 of the Tile design document, section Order of work. The rings are drawn as one closed loop on each layer now, and their tests check each layer on its own.
   * - R9
     - A later MASH 1-1-1 modulator needs moduli down to N - 3 and gives about 2.4 ns of phase error, so a 16-to-31 chain and a 2 ns lock window would limit fractional-N.
     - Minor now
     - The divider leaves room for the range extension, and the lock window is a parameter of the detector.
     - None in this release.
   * - R10
     - At ss, N = 25 needs about 1.0 V of VCTRL, outside the range over which the pump rows hold.
     - Minor
     - The datasheet states N = 16 to 24 at every corner, and 25 only where measured.
     - Corner characterisation table, step 9 of the Tile design document, section Order of work.
   * - S1
     - The lock rows read only FB. A tile whose modulus bits reach the divider in reverse order divides by 17 for N = 24, locks with FB at 25 ns and CLK at 680 MHz, and passes both lock rows. Any steady misdivision inside the tile hides in the same way.
     - Blocks the release
     - The lock bench takes the frequency error from CLK against N times 40 MHz over the 40 counted cycles, and prints no value unless every FB period in them holds exactly N CLK cycles.
     - Rule of the lock bench, step 6 of the Tile design document, section Order of work, with a measure test of a record that divides by N + 1. It stands in the reasons of the open rows ``pll:spec:lock_time`` and ``pll:spec:lock_error``. Not built yet. Row div_moduli, whose bench drives P0 to P3 at pll_div's own ports, so bits wired in the wrong order inside the block fail it, open after extraction (no value at 1.1 GHz), with every modulus tried dividing on the schematic. The margin bench steps P through all sixteen moduli at the block's ports in one run, and ``tests/test_divider.py`` checks that each P bit reaches only its own cell.
   * - S2
     - Every row passes with a LOCK output that never rises. A stuck counter bit or a detector window too short at one corner leaves the acquisition current on, and a microcontroller that waits for LOCK never takes CLK.
     - Blocks the release
     - The lock bench prints no value unless LOCK rises during the run and stays high to its end, with every FB period after the reported lock time within 0.1 %.
     - Rule of the lock bench, step 6 of the Tile design document, section Order of work, with measure tests of a record whose LOCK never rises and one whose LOCK falls again. It stands in the reasons of the open lock rows. Not built yet.
   * - S3
     - No bench powered the VCO up. An even ring has positive common-mode feedback in each half, so with both outputs of one stage high and both of the next low it can hold itself, and a supply ramp acts on both halves alike. The benches that start with VDD on and a kick would then measure a healthy ring.
     - Blocks the release
     - Two start-up benches at all nine corners with no kick: a supply ramp from 0 V in 100 ns with every node at 0 V, and a start with both outputs of each ring stage equal. CLK must reach at least 80 % of VDD in both, at VCTRL = 0.2 and 1.0 V.
     - Rows vco_start_ramp and vco_start_equal (benches vco_ramp and vco_equal), and vco_start_ramp_mode and vco_start_equal_mode, which also require the halves to run in antiphase, now. The tile's own power-up is part of the lock bench, step 6 of the Tile design document, section Order of work.
   * - V1
     - The VCO as built cannot reach the N = 24 lock frequency at the slow corners. At VCTRL = 1.0 V after extraction it runs at 777 MHz at ss_hot and 801 MHz at ss_cold (the VCO document, section Results), against 960 MHz, and the V-to-I is already at its limit, so the loop at ss_hot with N = 24 would stop with VCTRL at VDD and FB near 30 MHz, and LOCK would never rise.
     - Blocks vco_high, lock_time_slow, lock_error_slow and the loop rows at N = 24 at the slow corners
     - Partly fixed by attempt 4 (the VCO design attempts document). The ring core generator draws each node's devices together with short gate-zone tracks (12 to 16 fF on each node with the antiphase coupling counted twice), the ring is wider, and the foot current's top is mirrored from IBIAS. After extraction f(1.0 V) is at least 1016 MHz at eight corners, so N = 24 locks there, but 965.0 MHz at ss_hot, where f(0.85 V) is 941 MHz. At ss_hot N = 24 therefore still cannot lock, and the datasheet must say so until vco_high is met.
     - Row vco_high, on the open list with its best figure (``signoff run signoff/pll.toml -v`` at commit 26c96e1). Stretch rows vco_win_high and vco_knee at every corner.
   * - V2
     - CI time. The extracted VCO costs 451 s per simulated microsecond on one thread, more than three times the figure the CI budget was built on, so a 7 us lock run of the extracted tile would take about an hour by itself.
     - Blocks the 60-minute CI limit once the tile exists
     - The budget is rebuilt from the measured cost in the Bench costs document. Every sign-off configuration now solves with KLU, and the extracted VCO of the ring core costs 164 s per simulated microsecond (``bash bench/vco_cost.sh`` at commit f7b089e). Lock runs that end once 40 in-band FB cycles are seen, and one job for each lock case, are the planned remedies, decided with the tile's measured cost.
     - The bench cost table in the Bench costs document. Open until step 6 of the Tile design document, section Order of work.
   * - V3
     - Meeting vco_high does not keep the lock points inside 0.45 to 0.85 V. A VCO that gives just 1000 MHz at 1.0 V with 1.6 GHz/V locks N = 24 near 0.975 V, which leaves the pump 0.1 V at 1.08 V, and the pump rows are measured only up to 0.9 V. At the bottom a VCO that passes vco_low can lock N = 16 near 0.22 V at ff_cold, where the stripe capacitor is at its least.
     - Blocks the release
     - The window rows vco_win_low and vco_win_high (at most 640 MHz at 0.45 V, at least 960 MHz at 0.85 V) are printed at every corner. Attempt 4's V-to-I spreads the tuning evenly over the window, so after extraction every lock point lies inside 0.45 to 0.85 V except N = 24 at ss_hot (f(0.85 V) 941 MHz) and N = 16 at sf_hot and ff_hot (f(0.45 V) 676 and 642 MHz). Those lock points lie just outside the window, so the pump rows are to be extended to them. The window rows stay stretch rows until the VCO meets them.
     - Stretch rows vco_win_low and vco_win_high (``signoff run signoff/pll.toml -v`` at commit 26c96e1, the VCO document, section Results). The cp rows, and the stretch row cp_mismatch_wide, which reads the pump's mismatch from 0.2 to 1.0 V, step 2 of the Tile design document, section Order of work.
   * - V4
     - The measured Kvco spread (1.7 to 2.9 GHz/V at the N = 16 lock point and 1.9 to 3.5 GHz/V at N = 24 after extraction) breaks the loop table's 1.2 to 1.8 GHz/V. With b, Icp, N and the crossover fixed, C2 grows with Kvco, and the tile passes 40,000 um2 above a sizing Kvco of about 2.1 GHz/V.
     - Blocks the area row if the tt Kvco at N = 24 exceeds about 2.1 GHz/V
     - The loop sizing takes the measured Kvco at each corner's lock points. Raising the crossover with the square root of the sizing Kvco keeps C2 at 87 pF at the cost of about 3 degrees of margin.
     - Stretch rows vco_kvco_n16 and vco_kvco_n24 at every corner, now. Sizing report, step 4 of the Tile design document, section Order of work.
   * - V5
     - With the feed-forward and the keeper each at half the main inverter, their sum exactly ties the main inverter at a node, so the static state with every ra node low and every rb node high sits on a line of equilibria decided only by second-order effects.
     - Minor, not shown to latch
     - Fixed. The keeper is now 1/2 um, so the feed-forward and keeper sum to 2.5/5 um against the main inverter's 3/6 um. A keeper weaker still (0.75/1.5 um) let the halves oscillate together after the start-up cases, with CLK at full swing, so the start-up benches now also read the last stage's differential swing.
     - Static-state runs of the VCO study from ten patterns, this one among them, at nine corners and four VCTRL values, in which no pattern held (``.venv/bin/python runs/vco_study/study.py built_static`` at commit f04996d). Rows vco_start_ramp_mode and vco_start_equal_mode.
   * - W1
     - At fs_hot an lvt pfet source switch of the pump at L = 0.35 um leaks about 0.6 uA held off at W = 5 um and 1 uA at 10 um (5 to 8 nA at ss_hot). In lock the loop cancels that current with a DN pulse of 2.0 to 2.9 ns, longer than the lock detector's 2 ns window, so LOCK toggles and the acquisition unit turns on and off with it. The cp rows measure only switched-on currents, and no lock row runs a hot corner with fast pfets.
     - Blocks LOCK at fs_hot, and the reference spur
     - Fixed. Every pfet switch of the pump is two 16/0.5 um pfets in series. After extraction the net off-state current into VCTRL and C2 is at most 0.193 uA (fs_hot, 1.08 V), against the 0.4 uA that the Tile design document, section The tile, allows.
     - Row cp_leak of the project (bench cp_leak, UP and DN off, LOCK high and low, nine corners at 1.08 and 1.32 V), met (``signoff run signoff/pll.toml -v`` at commit 7d8920e).
   * - W2
     - A TSPC divide-by-2 of the allowed devices divides at 3 GHz at ss_hot, but divides by 1 below about 170 MHz at fs_hot and 130 MHz at ff_hot, because lvt pfet leakage flips a floating node. Locked at N = 16, the third and fourth cells run at 160 and 80 MHz, so FB runs fast and the loop rests at the low rail. The divider rows run only at 1.1 GHz and at the slow corners.
     - Blocks lock at ff_hot and fs_hot
     - Fixed in the cells. The cells after the first use static latches, which hold at 10 MHz at the hot corners. The first cell keeps true single-phase latches for speed, without keepers, and on the schematic divides at 160 MHz at fs_hot and ff_hot and by 1 at 120 MHz (``.venv/bin/python runs/div_study/study.py floor``, report ``runs/div_study/report.txt``), while the drawn VCO runs at 410 to 516 MHz with VCTRL at 0 V.
     - Own row div23_low, each size at the lowest clock of its place in the chain with 20 % to spare, by 2 and by 3, nine corners, met after extraction (``signoff sim signoff/primitives.toml div23_low`` at commit 134f9d4). Own row div_low, pll_div at N = 16 and 31 clocked by the extracted VCO at VCTRL = 0, nine corners, met after extraction (``signoff sim signoff/pll.toml div_low`` at commit 134f9d4).
   * - W3
     - More ring current barely raises the VCO's top at ss_hot, where the ring's own devices set it with VN near 60 mV. Doubling the limiting nfet gives 1.6 % more at ss_hot and 12 % more at ff_cold, and a foot 1.5 times wider gives 4.9 % and 11 %. Each percent gained at ss costs 2 to 7 % more top frequency at ff_cold, which the divider's margin must follow. Without another lever the redrawn ring must hold each ring node under about 7 fF.
     - Blocks vco_high and div_margin
     - Partly done in attempt 4. The ring core generator draws the ring with 12.0 to 15.7 fF on each node with the antiphase coupling counted twice, short of the 4 fF aim, the ring is wider, and the foot current's top is mirrored from IBIAS at 80:1, which holds f(VDD) at ff_cold at 1526 MHz. ss_hot reaches 965.0 MHz. A ratio that reaches 1001 MHz at ss_hot takes ff_cold to 1893 MHz, so the ratio was not raised (the VCO design attempts document, section Attempt 4 drawn by the ring core).
     - Row vco_high, on the open list, and the wiring on each ring node that ``python -m bhilo.netcap`` prints for the extracted VCO (the VCO document, section Layout), now.
   * - W4
     - A search for div_margin that bisects over every modulus runs about 10 us of simulated time a trial at nine corners, about 61 us for six steps. At the extracted divider's expected cost that is 50 to 150 core minutes, more than the budget line for all the small benches.
     - Blocks the CI budget
     - One transient per corner at 1.2 times the VCO's frequency at VCTRL = VDD, with P stepped through all sixteen moduli in that run, and the first cell alone searched for its own top frequency.
     - The margin bench, built with pll_div, and its cost in the Bench costs document, section Divider benches. In the CI run of commit 134f9d4 its nine corners took 5,228 core seconds (87 core minutes, 479 to 652 s each) at a 50 ps step, against the 15 core minutes aimed at. The step is now 100 ps, and the VCO runs in a deck of its own, so the chain's transient solves only the divider. The netlist's cost, most of it the supplies' resistor mesh, is the lever that remains (the Divider document, section Budgets). Not met.
   * - X1
     - The floor current at low VCTRL is 12.9 uA less twice 5.5 uA, so mismatch in the mirrors that make it is multiplied about six times. With the mirrors 1 um long, at sf_hot, 1.32 V and VCTRL = 0.2 V, f(0.2 V) spread with a standard deviation of 102 MHz over 40 mismatch samples, and 11 of 40 exceeded 600 MHz (9 of 40 exceeded 640 MHz, so N = 16 had no lock point). At ss_cold the floor current fell to 0.19 uA in one sample.
     - Breaks vco_low and lock at N = 16 in a share of parts
     - Partly fixed. ``XMPD``, ``XMPS``, ``XMPF``, ``XMX`` and ``XMXS`` are 4 um long. On the schematic at sf_hot and VCTRL = 0.2 V the standard deviation of the floor current fell from 0.66 to 0.24 uA and that of f(0.2 V) from 125 to 55 MHz, which puts 600 MHz about 2.1 standard deviations above the extracted 517 MHz. Building the floor in its own branch and adding the V-to-I's current, as the review proposes, is the remaining fix. The divider's cells must divide at the lowest clock that the spread allows.
     - ``.venv/bin/python runs/vco_study/mismatch.py`` at commit 26c96e1 (report ``runs/vco_study/mismatch.txt``). A mismatch row of f(0.2 V) is not built, because an own row that is not met can't stand on the open list. Rows div_low and div23_low, step 3 of the Tile design document, section Order of work.
   * - X2
     - N = 24 at ss_hot has no headroom. After extraction f(0.85 V) is 941 MHz and f(1.0 V) 965 MHz, so 960 MHz falls near 0.92 V, above the 0.9 V that cp_current covers at 1.08 V. The review measured a standard deviation of 11.7 MHz for f(1.0 V) over 40 mismatch samples and a supply slope of about 1.4 GHz/V, so 8 mV of supply drop removes the margin.
     - Blocks lock_time_slow, lock_error_slow and vco_win_high at ss_hot
     - Not fixed. It is finding V1, the open row vco_high. The VCO design attempts document, section Attempt 4 drawn by the ring core, holds what stands in the way.
     - Row vco_high and stretch row vco_win_high, on the open list and printed at every corner (``signoff run signoff/pll.toml -v`` at commit 26c96e1). The cp rows up to the highest lock point, step 2 of the Tile design document, section Order of work.
   * - X3
     - Kvco spreads from about 0.2 to 2.6 GHz/V at the N = 24 lock points, and one loop filter (Icp 20 uA, R2 5.3 kOhm, C2 87 pF, C1 7.9 pF) then gives, by the review's loop model with the PFD delay, 53 degrees at tt but 28 to 35 degrees at ss_hot with a settling time that takes the lock time to about 10.5 to 13.5 us, and 17 to 21 degrees in acquisition. Kvco at N = 24 is also above the 2.1 GHz/V that the area budget holds to at ff_cold (2.59) and fs_cold (2.25).
     - Blocks lock_time_slow and threatens loop_pm and the area row
     - Not fixed. The ss_hot figure comes from the bench segment above the knee of the foot current, where the N = 24 lock point sits because of X2. The loop sizing takes each corner's measured Kvco at its lock points and must include the PFD delay.
     - Stretch rows vco_kvco_n16 and vco_kvco_n24 at every corner, now. Sizing report and loop bench, steps 4 and 7 of the Tile design document, section Order of work.
   * - X4
     - The V-to-I adds phase lag that the loop model leaves out. The pole at ``VG`` (the 240 um foot's gate against the diode's gm, 12 to 35 MHz) lags the foot current by 3 to 8 degrees at 1.4 MHz, most near VCTRL = 0.4 V at fs_hot (8.0 degrees).
     - Threatens loop_pm and the phase_margin stretch row
     - Not fixed. The loop sizing must include the pole.
     - Sizing report and loop bench, steps 4 and 7 of the Tile design document, section Order of work.
   * - X5
     - The 80:1 foot mirror is split between the core's ground rail, which carries the ring's current, and the bias row. At ff_cold a millivolt of ground offset at ``XMD``'s source moves f by about 18 MHz at VCTRL = VDD and 16 MHz at the N = 24 lock point, so about 28 uV of 40 MHz ripple between the two grounds would reach the ref_spur stretch limit. ``XMD`` alone (3/0.35 um) has about 5.3 mV of threshold mismatch, about 95 MHz at the ff_cold top.
     - Threatens ref_spur, and the divider margin at ff_cold
     - Not fixed. The next core should draw ``XMD`` beside the foot on the foot's source strip, with more fingers at a lower ratio.
     - Stretch row ref_spur, step 6 of the Tile design document, section Order of work. Not built yet.
   * - X6
     - The divider must follow the VCO's top at the fast corners with margin. f(VDD) at ff_cold is 1526 MHz after extraction, IBIAS 10 % high adds about 4.7 %, and mismatch has a standard deviation of about 6 % there, so at three deviations and IBIAS +10 % the divider must divide at about 2.3 GHz for div_margin.
     - Threatens div_margin
     - Not fixed. The divider's margin bench takes the extracted VCO at each corner, and the divider cell is sized for 2.3 GHz at ff_cold.
     - Row div_margin and the margin bench, step 3 of the Tile design document, section Order of work. Not built yet.
   * - Y1
     - The pump's gate area alone is about 4,440 um2, seven of its sources 360 um2 each, and the drawn block is 23,016 um2 against the 2,500 um2 that the area budget gives the pump, the amplifier and the bias. With the drawn pump the budget's lines add up to about 52,000 um2, above the area row's 40,000 um2.
     - Blocks the area row
     - Not fixed. The sources are sized for the 40-sample row at the headroom that VCTRL = 0.3 and 0.9 V leave (the Charge pump document, section Sizing). Smaller sources, for example at L = 2 um, need a trim that works down to 0.3 V at the cold corners (Y4) to cancel their mismatch, and the mirrors' dummies and bar zones can shrink.
     - The pump's bounding box, printed by ``signoff run signoff/pll.toml`` as pll_cp.area_um2, now. Row area, step 6 of the Tile design document, section Order of work.
   * - Y2
     - A 200 ps UP pulse at 40 MHz delivers no charge into VCTRL at ss_cold and ss_hot, 1.08 V, against the 4 fC that 20 uA gives, and past this dead zone the charge grows at 74 to 183 fC per ns against 20. The source nodes of the wide sources charge through the series switches, and each pulse's charge on them empties into VCTRL after the switch opens.
     - Blocks every lock row. A loop closed on this pump with the planned 200 ps overlap limit-cycles instead of locking, at tt and ff_cold as well as at the slow corners. The Tile design document's PFD row, which counts on no dead zone, does not hold with this pump.
     - Not fixed. The switch buffers now swing the switches' gates fully, which the review found short at ss_cold (UPB fell only to 0.727 V), and the dead zone stays. Steering the sources' current between VCTRL and a node held at VCTRL by a buffer, so that the sources never turn off, or much smaller sources, is the fix, and it changes the plan's source-switched pump.
     - ``.venv/bin/python runs/cp_study/study.py pulse`` at commit 7d8920e (report ``runs/cp_study/pulse.txt``): with the full-swing buffers a 200 ps UP pulse still gives under 1 fC at 13 of the 18 corner and supply cases on the schematic, and DN alone gives +0.7 to -38 fC in the twelfth cycle. Loop bench and lock rows, steps 6 and 7 of the Tile design document, section Order of work.
   * - Y3
     - Equal 200 ps UP and DN pulses leave a net charge of -13 to -28 fC in every reference cycle (tt to ff_cold), -0.5 to -1.1 uA on average, most of it from the DN pulse. The loop cancels it with a longer UP pulse, as it does leakage, and that costs 1.3 to 2.8 times the 0.4 uA that the plan allows for leakage, so the static phase offset and the reference spur grow.
     - Threatens ref_spur and the lock detector's window
     - Not fixed, as Y2.
     - As Y2: equal pulses leave +4.9 to -30.1 fC in the twelfth cycle.
   * - Y4
     - Below about 0.45 V the trim pair's tail has no headroom at the cold slow corners, so the trim falls back to its fixed diode current and the mirrors' mismatch is not cancelled. Over 40 mismatch seeds at 1.08 V the worst mismatch was 7.45 % at sf_cold (2 of 40 over 5 %) and 6.10 % at ss_cold (1 of 40), and the study below found 9.55 % and 7.78 % with the pair as reviewed. The specification's 40-sample row runs at tt, where it is met.
     - Margin, outside the specification's sampled corner
     - Partly fixed. The pair is 160 um wide, four times the reviewed width, so it keeps its gain nearer 0.3 V: over the study's 40 seeds the worst is now 3.45 % at sf_cold and 3.47 % at ss_cold (3.14 % at tt). Below about 0.4 V at sf_cold the trim still falls back to its fixed current. A pair that works down to 0.3 V at 1.08 V at the cold corners is the full fix. At sf_cold a pfet pair works only below about 0.32 V and an nfet pair only above about 0.45 V, so it needs a level shift that does not collapse at the top of the range.
     - ``.venv/bin/python runs/cp_study/study.py samples --corner tt --corner sf_cold --corner ss_cold`` at commit 1e2d0d9 (the reviewed pair) and at commit 7d8920e (report ``runs/cp_study/samples.txt``). Row cp_mismatch_mc at tt.
   * - Y5
     - The clamp reference is not about 0.3 V. It runs from 0.33 V (ff_cold) to 0.41 V (tt) and 0.50 V (ss_hot, 1.08 V), so at ss_hot the replica is held at 0.50 V for every VCTRL below that, inside the lock window. At sf_cold the clamp does not hold, because the pair has no headroom there, and the trim keeps the fixed diode current.
     - Minor, margin only
     - The Charge pump document gives the reference's range. A lower reference starves the pair at tt and raised the worst of 40 samples at 0.3 V from 3.6 to 4.8 % in the sizing's scratch runs (not kept), so it was kept.
     - ``.venv/bin/python runs/cp_study/study.py corners`` (report ``runs/cp_study/corners.txt``, column VREF). Rows cp_mismatch and cp_acquisition.
   * - Y6
     - The pump draws 138 uA in DC and 140 uA with 200 ps pulses at tt, 1.2 V, against the power budget's 120 uA (137 to 141 uA at 1.08 and 1.32 V in the study below). The tile's sum becomes about 1,240 uA, still under the 1.5 mA row.
     - Minor
     - The power budget's line names the measured figure.
     - ``.venv/bin/python runs/cp_study/study.py corners`` (column IDD). Row supply_current, step 6 of the Tile design document, section Order of work.
   * - Y7
     - The acquisition unit's UP source gives 14.1 to 20.2 uA into C2 and its DN source 15.3 to 16.7 uA, not the pump's 20 uA, so acquisition runs at 34 to 40 uA rather than 40 uA and the lock-time budget's slews grow by up to a tenth.
     - Minor
     - Partly fixed. The DN source is 26 um wide, about 20 uA. The UP source falls at 0.85 V and 1.08 V for lack of headroom, and the row cp_acquisition is met there.
     - Row cp_acquisition, now. Lock rows, step 6 of the Tile design document, section Order of work.
   * - Y8
     - After a VCTRL step from 0.55 to 0.3 V the trim settles to 1 mV in 1.44 us at ss_cold and 1.88 us at sf_cold, against 0.24 to 0.44 us at the other corners, because the pair has no headroom near 0.3 V there.
     - Minor
     - Not fixed, as Y4. With the wider pair, 2 us after a 50 mV step X still sits 5 to 11 mV from VCTRL at sf_cold, ss_cold and ss_hot, part of it the clamp's own offset where VCTRL is near the reference.
     - ``.venv/bin/python runs/cp_study/study.py step`` at commit 7d8920e (report ``runs/cp_study/step.txt``).
   * - C1
     - The extracted pump may have a second operating point near VCTRL = 0.3 V at ss_cold and 1.08 V. In ``signoff run signoff/pll.toml`` at commit 7d8920e, UP read 19.11 and 19.09 uA at 0.30 and 0.35 V, with the trim fallen back to its diode's fixed current, which sets the row cp_mismatch's worst figure of 3.08 %. The same deck and netlist with 10 Gohm node shunts, or none, give 19.93 and 19.90 uA with the trim working. On the schematic, sweeps of VCTRL up and down through 0.2 to 0.6 V give the same currents.
     - Minor: both points meet cp_mismatch, but the row's worst figure depends on which one the solver finds
     - Not settled. A transient that ramps VCTRL slowly through 0.3 V at ss_cold on the extracted pump would show whether the circuit holds two states.
     - Row cp_mismatch, met with the lower of the two points (the Charge pump document, section Results).
   * - D1
     - The divide-by-2/3 benches tie MI high, so they never exercise the loop through which each cell samples the next cell's MO. In the chain one period of a cell's clock must hold its own clock-to-CKO delay, the next cell's clock-to-MO delay and its setup. After extraction at ss_cold with the divider clocked at 0.8 GHz, div23_m took 1.19 ns to CKO and div23_s 0.97 ns from there to MO, which reached div23_m 0.22 ns before its edge, and pll_div divided by 16 at N = 17, though each cell alone divides faster.
     - Blocks div_moduli and div_margin
     - Not fixed. The jam cell's MO is to come from its master, half a period earlier, and the static cell's clock-to-CKO delay is to shrink (the Divider document, section Results).
     - Rows div_moduli and div_margin, whose benches drive the whole chain, open.
