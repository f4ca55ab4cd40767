CI time table
=============

CI must end within 60 minutes on a two-core machine, and the target for the whole run is 40 minutes. Every step of ``.ci/run`` is timed on each run and printed at the end of its log. The first table keeps the measured time of each step, so that a step that grows shows up before the limit is reached. The second gives a budget on two cores for every step that is still to join, so that the limit is seen before it is reached.

Measured steps
--------------

The times below come from one run of ``.ci/run`` on 2026-12-21 in a clean clone of main at commit b9aa868, which added ``diasc size`` and its sized point (issue 17). It was pinned to two cores with ``taskset -c 0,1`` and started with an empty HOME, while other work ran on the machine's other cores. The Python packages were already present, so the install step took no downloads.

.. list-table::
   :header-rows: 1
   :widths: 30 56 14

   * - Step
     - What runs
     - Time (s)
   * - install
     - apt packages and pip packages that are missing, the diasc package
     - 12
   * - netlists
     - xschem netlists of share2, share2u, sharemul, sampler, swgroup, tgate, driver, caparray and dft4
     - 2
   * - layouts
     - Magic device cells and the klayout.db drawing of share2, driver, tgate, swgroup, the sampler test cell and the capacitor array
     - 11
   * - pytest
     - 1094 tests and 14 expected failures, among them the drawing tests, which run Magic, the array drawn twice and read back, one floorplan skeleton for the area model, one array extraction for the wiring model, and the tests of ``diasc size`` (about 100 s, the reduced grid and the search on it)
     - 313
   * - ``make array-check``
     - the array's extraction and its check at tt, ss and ff
     - 4
   * - ``make area-report``
     - two floorplan skeletons drawn, at the sizing and at the least unit of the noise row
     - 17
   * - ``diasc check share2u``
     - feedthrough at tt, ss and ff
     - 14
   * - ``diasc check sharemul``
     - noise, feedthrough and settling at tt, ss and ff
     - 68
   * - ``diasc check share2``
     - noise, trnoise, feedthrough and settling at tt, ss and ff
     - 255
   * - ``diasc check sampler``
     - the two release events and the trnoise transient at tt, ss and ff, at the sized sampler
     - 589
   * - ``diasc check dft4 --corners tt``
     - the tone and settle benches at tt and the ten events of bin 1 (the matrix run and one run an event)
     - 267
   * - ``signoff run``, drc, lvs and pex
     - share2, swgroup, tgate, driver, the sampler test cell and the capacitor array. Sign-off runs them beside the spec benches and reported drc 150 s, lvs 141 s and pex 140 s of wall time.
     - (beside spec)
   * - ``signoff run``, spec
     - the tone bench at tt, ss and ff, the settle bench at ss and the 30 Monte Carlo samples at tt
     - 558
   * - ``signoff run``, faults
     - ktc_doubled, worst_corner and frozen_weights (their tests), mim_halved (the tone bench again at tt, ss and ff) and switch_quarter (the settle bench at ss, void at once)
     - 354
   * - total
     -
     - 2474

The whole run took 41 minutes 14 seconds, past the 40-minute target and inside the 60-minute limit, against 41 minutes 4 seconds for issue 16's run at commit 12e90de. The tests of ``diasc size`` and the layout models add about 150 s to pytest, and the sampler check is 170 s shorter at the sized sampler.

``diasc check dft4 --corners tt,ss,ff --mc 30 --seed 7`` is not part of CI. It took 18 minutes on five cores (doc/dft4_check.rst), about an hour of one core, of which the 90 Monte Carlo samples take half.

The generated tables, decks and the first sizing are not made in CI. ``python3 kit/switch_tables.py`` writes the switch tables in 87 s, ``make sampler-table`` writes the sampler table in 377 s with four runs at once, ``make sizing`` writes the sizing in 61 s on an idle machine (98 s beside other runs), ``make cell-sizes`` draws and checks the switch cells at three widths in about 60 s, ``make area-model`` draws the three skeletons of the area model in 22 s, ``make layout-caps`` draws and extracts the arrays and skeletons of the layout models in about 40 s, ``make sizing`` searches in 2 min 36 s on one core when the sampler table is already at its point, and ``make tone-bench`` and ``make settle-bench`` write their decks in about a second (runs of 2026-12-20 on this machine).

Budget of the steps to join
---------------------------

Each budget is an estimate on two cores, with the basis it rests on. Each step is timed on two cores before it joins, and the measured time then takes its place in the table above.

.. list-table::
   :header-rows: 1
   :widths: 34 8 10 48

   * - Step to join
     - Order
     - Budget (s)
     - Basis
   * - switch_quarter on a width that can be quartered
     - 7
     - 45
     - one settle run at ss (45 s on one core), today void at once
   * - drc, lvs and pex of dft4
     - 8
     - 360
     - 64 MiMs, 160 transistors and their wiring
   * - the tone bench at tt, ss and ff on the extracted netlist
     - 8
     - 250 more than today
     - 1.5 times the schematic's time of about 230 s a corner on one core. The extracted sampler test cell ran its linearity bench 1.1 times as long as its schematic, and dft4's wiring will add more elements.
   * - the 30 Monte Carlo samples and the settle bench on the extracted netlist
     - 8
     - 135 more than today
     - 1.5 times today's 14 s a sample and 45 s of settling
   * - mim_halved on the layout
     - 8
     - 250 more than today
     - the tone bench at three corners on the extracted netlist, as above
   * - ``diasc check dft4 --corners tt`` on the extracted netlist
     - 8
     - 110 more than today
     - 1.5 times today's 213 s
   * - total to join
     -
     - 1150
     -

With every step of the table joined, CI would take about 2474 + 1150 = 3624 s, 60 minutes, at the 60-minute limit and far past the 40-minute target. Before step 8 joins, at least 10 minutes must therefore come out of the steps that run today, by making benches cheaper, never by dropping a check. The largest candidates are the ff transient of ``diasc check sampler`` (about 480 s for a cell that the layout does not change) and the tone run at tt that ``diasc check dft4`` and sign-off both make (about 200 s).
