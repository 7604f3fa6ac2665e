Bench costs
===========

The benches run on the RC-extracted VCO, and its wiring resistors make them far slower than on the schematic. When you plan a bench, start from these figures, and set its ``minutes`` above its longest run.

Cost of a simulated microsecond
-------------------------------

``bash bench/vco_cost.sh``, run at commit f7b089e, runs the vco bench's circuit at tt and VCTRL = 0.6 V for 1 us on one thread with the KLU solver and the kit's ngspice settings, as signoff runs its benches, with a 20 ps maximum step, once on the extracted netlist that ``signoff extract`` writes and once on the schematic netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Netlist
     - Seconds per simulated us
     - Elements
     - f at 0.6 V
   * - Extracted with RC
     - 164
     - 112 device fingers, 2,326 resistors and 353 capacitors (the ring core of commit f7b089e)
     - 810.1 MHz
   * - Schematic
     - 28
     - 55 devices
     - 1043.8 MHz

The extracted run is 5.9 times slower than the schematic run. Two other single-thread ngspice runs shared the 8-core machine during this measurement. Before KLU the extracted VCO of commit e7269af cost 451 s per simulated microsecond, and ``signoff sim signoff/pll.toml vco --corner ss_hot`` at commit f0bcdee took 215 s with the default solver and 67 s with KLU, with the same figures to four digits.

Sign-off checks
---------------

These seconds come from the clean-clone CI run of commit b2df788 (``HOME=$(mktemp -d) bash .ci/run`` on the 8-core machine, with up to two other single-thread ngspice runs beside it), whose ``signoff run signoff/pll.toml`` ended SIGNOFF OPEN. Both sign-off configurations solve with KLU. The spec check runs the three VCO benches at nine corners, several at a time.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Check
     - Seconds
   * - drc (KLayout deck and Magic)
     - 5
   * - lvs
     - 1
   * - pex
     - 3
   * - spec
     - 288

Each bench run's own wall time, from its deck's creation to its measurement's log, was read with the loop below, which you can run in the same way after any sign-off run::

    for d in build/signoff/pll/spec/*/*/; do
      echo "$d $(( $(stat -c %Y $d/post.log) - $(stat -c %Y $d/run.sp) ))"
    done

.. list-table::
   :header-rows: 1
   :widths: 16 28 14 14 14 14

   * - Bench
     - Simulated time per corner
     - Least (s)
     - Most (s)
     - Nine corners (s)
     - Per simulated us (s)
   * - vco
     - 10 points of 60 ns
     - 107
     - 140
     - 1092
     - about 200
   * - vco_ramp
     - 2 runs of 200 ns
     - 59
     - 72
     - 588
     - about 165
   * - vco_equal
     - 2 runs of 150 ns
     - 40
     - 55
     - 435
     - about 160

The three benches take 2,115 core seconds (35 core minutes) in all, against 4,425 before KLU (the run of commit 4287709). On 8 cores the spec check took 5 minutes. On a 2-core machine it would take about 18 minutes. A lock run of the extracted tile (up to 11 us of a larger circuit) costs at least 11 x 164 s, about 30 minutes on one thread at the cost of a simulated microsecond above, so the tile's lock rows need one job for each lock case to fit CI.

Mirror bench
------------

The mirror bench solves one operating point of the three extracted mirror sizes at each corner and VDD, 18 runs in all. In ``signoff run signoff/primitives.toml -v -j 3`` at commit 37be49b, each run took 0.5 to 1.2 s from its deck's creation to its measurement's log (read with the loop above, in ``build/signoff/primitives/spec/mirror/``), 13 s in all, and the spec check reported 6 s.

.. list-table::
   :header-rows: 1
   :widths: 16 28 14 14 14 14

   * - Bench
     - Simulated per corner
     - Least (s)
     - Most (s)
     - Nine corners (s)
     - Elements
   * - mirror
     - 2 operating points (VDD 1.08 and 1.32 V)
     - 0.5
     - 1.2
     - 13
     - 66 device fingers (dummies included), 2,302 resistors

Charge pump benches
-------------------

Both pump benches solve DC sweeps of the extracted pump (68 device instances, 11,602 resistors and 5,233 fF of wiring in the netlist that ``signoff extract`` writes), the cp bench at each corner and VDD and for 40 mismatch samples at tt and 1.08 V, the cp_leak bench at each corner and VDD. These seconds come from ``signoff run signoff/pll.toml -v -j 8`` at commit 7d8920e on the 8-core machine, with two single-thread ngspice studies beside it, read with the loop above. The spec check reported 565 s for the five benches of the tile together.

.. list-table::
   :header-rows: 1
   :widths: 16 34 12 12 12 14

   * - Bench
     - Simulated per run
     - Least (s)
     - Most (s)
     - Runs
     - All runs (s)
   * - cp
     - two sweeps of 17 points and one of 2 points
     - 30
     - 64
     - 58
     - 2,374
   * - cp_leak
     - two sweeps of 7 points
     - 5
     - 18
     - 18
     - 201

The pump's benches take 2,575 core seconds (43 core minutes), more than the three VCO benches' 1,883 in the same run, because the 40 mismatch samples run the whole cp bench each. On a 2-core machine they alone would take about 22 minutes.

Divider benches
---------------

These seconds come from the clean-clone CI run of commit 134f9d4 (``HOME=$(mktemp -d) bash .ci/run`` on the 8-core machine), read with the loop above in ``build/signoff/pll/spec/`` and ``build/signoff/primitives/spec/``, except the div23 and div23_low lines, which come from ``signoff sim signoff/primitives.toml div23`` and ``div23_low -j 3`` at the same commit. The extracted pll_div holds 172 device fingers, 2,964 resistors and 2,263 capacitors. At a 20 ps step on one thread it costs about 380 s per simulated microsecond (the div run at ss_cold and N = 31, 57 s for 150 ns).

.. list-table::
   :header-rows: 1
   :widths: 16 34 12 12 12 14

   * - Bench
     - Simulated per run
     - Least (s)
     - Most (s)
     - Runs
     - All runs (s)
   * - div23
     - 25 ns at a 5 ps step, three cells at 1.1 GHz
     - 27
     - 30
     - 4
     - 114
   * - div23_low
     - three runs of 18 clock periods at 50 steps a period, at 330, 165 and 41.25 MHz
     - 19
     - 22
     - 18
     - 364
   * - div
     - 5 N + 10 cycles at 1.1 GHz, 20 ps step
     - 26
     - 57
     - 32
     - 1,329
   * - div_low
     - the VCO and pll_div, 20 ns and 5 N + 8 cycles at 400 MHz, 50 ps step
     - 54
     - 124
     - 18
     - 1,578
   * - margin
     - the VCO for 60 ns, then pll_div for 1,250 cycles at 1.21 times its frequency, 50 ps step
     - 479
     - 652
     - 9
     - 5,228
   * - margin_first
     - the VCO for 60 ns, then div23_l for 11 runs of 40 cycles, 10 ps step
     - 85
     - 106
     - 9
     - 851
   * - div_idd
     - 160 ns at 800 MHz, 10 ps step
     - 87
     - 87
     - 1
     - 87

The divider's benches took 9,551 core seconds (159 core minutes), and the spec check of ``signoff run signoff/pll.toml`` 1,590 s on 8 cores, against 546 s before them. The margin bench alone took 87 core minutes against the 15 aimed at. The CI run would then have taken about 67 minutes, so the commit after it runs the margin chain and div_low at a 100 ps step, reads the VCO for 45 ns in margin and margin_first, and clocks div23_l at 1.0 to 1.6 times the VCO in margin_first, and ``.ci/run`` runs the two sign-off configurations side by side. On a 2-core machine the divider's benches alone would take well over an hour.

Benches since commit ba33a70
----------------------------

The machine that ran the CI of commit 5204718 ran every bench about twice as slowly as the runs above, and that CI took 7,360 s. Commit ba33a70 cut the benches' cost without changing what they judge. The margin and margin_first benches run the VCO in a deck of its own and then clock the divider from its frequency in a second deck, because the VCO's netlist had stayed in the matrix of the chain's transient with its supply cut. div, vco_ramp and vco_equal cap their step at 50 ps, and cp ends a run after a set time (``minutes``). The Verification document gives each change's comparison with the runs before it.

These seconds come from the clean-clone CI runs of commits 5204718 and ba33a70 on the same 8-core machine, read with the loop above (from ``header.spice`` to ``command.log`` for the two command benches), with up to 17 runs sharing the 8 cores, so each run took several times as long as it does with fewer beside it. The cp run at ss_cold and 1.08 V took 21 s with three other runs on the machine, and 65 s in the first CI.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 16 16

   * - Bench
     - Runs
     - Least (s)
     - Most (s)
     - All runs, ba33a70 (s)
     - All runs, 5204718 (s)
   * - vco
     - 9
     - 263
     - 536
     - 4,329
     - 3,712
   * - vco_ramp
     - 9
     - 42
     - 67
     - 468
     - 1,339
   * - vco_equal
     - 9
     - 35
     - 50
     - 356
     - 1,192
   * - cp
     - 58
     - 40
     - 146
     - 5,571
     - 4,283
   * - cp_leak
     - 18
     - 11
     - 49
     - 491
     - 535
   * - div
     - 32
     - 63
     - 126
     - 2,699
     - 4,061
   * - div_low
     - 18
     - 63
     - 142
     - 1,817
     - 2,500
   * - margin
     - 9
     - 450
     - 613
     - 4,816
     - 8,576
   * - margin_first
     - 9
     - 28
     - 43
     - 303
     - 1,952
   * - div_idd
     - 1
     - 216
     - 216
     - 216
     - 251
   * - planted pump's cp runs
     - 18
     - 79
     - 358
     - 3,755
     - 10,957
   * - div23
     - 4
     - 128
     - 131
     - 521
     - 365
   * - div23_low
     - 18
     - 123
     - 184
     - 2,715
     - 2,456
   * - mirror
     - 18
     - 2
     - 6
     - 60
     - 40

The spec check of the pll run took 2,756 s against 3,624 s, and its faults check 1,146 s against 3,303 s. signoff runs a planted circuit's bench on half the cores that it is given, so in the faults check four cp runs ran at a time, and the eight cold ones each ran into the limit of 6 minutes that ba33a70 set (5 minutes since). The benches whose decks did not change took 10 to 43 % longer than in the first CI (vco 17 %, cp 30 %, div23_low 11 %), because the primitives run and the tests shared the machine with them.

CI as a whole
-------------

The CI run of commit ba33a70 took 3,961 s, over its 60 minutes, and its runs add up to about 484 core minutes against about 702 in the CI of commit 5204718. The 625 tests took 718 s beside the pll run, ``signoff run signoff/pll.toml`` took 3,904 s (drc 48 s, lvs 17 s, pex 96 s) and ``signoff run signoff/primitives.toml`` 491 s beside it. By that sum a 2-core machine of the same speed would take about four hours.

Commit a1b615a gives the pll run twice the machine's cores (``-j``), so that its faults check runs eight planted runs at a time, and starts the primitives run on half the cores only once that check has begun. Its CI run took 3,591 s: the tests 1,011 s beside the pll run, the pll run 3,548 s (spec 2,911 s, faults 636 s, drc 24 s, lvs 7 s, pex 47 s) and the primitives run 523 s in the pll run's faults check. With two runs to a core each run took about twice as long, so its runs add up to about 830 core minutes, against the 479 that 8 cores give in that wall time. The margin runs took 1,278 to 1,440 s each and ended the spec check, because signoff starts a bench's runs in the order of the rows that read it, and the locked rows put the margin bench fourth. The clean cp runs took up to 234 s, so the next commit ends a cp run at 6 minutes, and not 5 as in a1b615a.

The extracted netlists' supply meshes are the lever that remains. The supplies hold 2,327 of pll_div's 2,964 resistors, 10,113 of pll_cp's 11,602 and 1,787 of pll_vco's 2,378, and each block is over its line of the plan's element budget.
