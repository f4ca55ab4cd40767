CI time table
=============

CI must end within 60 minutes on a two-core machine, and the target for the whole run is 40 minutes. Every step of ``.ci/run`` is timed on each run and printed at the end of its log. The table keeps the measured time of each step, so that a step that grows shows up before the limit is reached.

The times below come from one run of ``.ci/run`` on 2026-12-20 in a clean clone of main at commit 44a1245, which added the settle and Monte Carlo benches, ``diasc check dft4`` and the quarter-width fault (issue 10). It was pinned to two cores with ``taskset -c 0,1`` and started with an empty HOME, while other work ran on the machine's other cores. The Python packages were already present, so the install step took no downloads.

.. list-table::
   :header-rows: 1
   :widths: 30 56 14

   * - Step
     - What runs
     - Time (s)
   * - install
     - apt packages and pip packages that are missing, the diasc package
     - 11
   * - netlists
     - xschem netlists of share2, share2u, sharemul, sampler, tgate and dft4
     - 1
   * - layouts
     - Magic device cells and the klayout.db placement of share2
     - 1
   * - pytest
     - 814 tests and 14 expected failures
     - 127
   * - ``diasc check share2u``
     - feedthrough at tt, ss and ff
     - 11
   * - ``diasc check sharemul``
     - noise, feedthrough and settling at tt, ss and ff
     - 54
   * - ``diasc check share2``
     - noise, trnoise, feedthrough and settling at tt, ss and ff
     - 177
   * - ``diasc check sampler``
     - the two release events and the trnoise transient at tt, ss and ff; the ff transient, with 5 ps holds, takes about 8 minutes of it
     - 634
   * - ``diasc check dft4 --corners tt``
     - the tone and settle benches at tt and the ten events of bin 1 (the matrix run and one run an event)
     - 200
   * - ``signoff run``, spec
     - the tone bench at tt, ss and ff, the settle bench at ss and the 30 Monte Carlo samples at tt, besides drc, lvs and pex of share2 (12 s)
     - 526
   * - ``signoff run``, faults
     - ktc_doubled, worst_corner and frozen_weights (their tests), mim_halved (the tone bench again at tt, ss and ff) and switch_quarter (the settle bench at ss, void at once)
     - 370
   * - total
     -
     - 2117

The whole run took 35 minutes 17 seconds, inside the 40-minute target. Against the run of issue 9 (32 minutes 13 seconds) the settle bench and the Monte Carlo samples added 271 s to the spec check, ``diasc check dft4`` at tt took 200 s in place of the 110 s of the event check it now holds, and pytest grew by 23 s. Before it joined, the Monte Carlo deck was timed alone: 30 samples at tt took about 14 s each on one core, and two samples at once 21 s.

``diasc check dft4 --corners tt,ss,ff --mc 30 --seed 7`` is not part of CI. It took 18 minutes on five cores (doc/dft4_check.rst), about an hour of one core, of which the 90 Monte Carlo samples take half.

The generated tables, decks and the first sizing are not made in CI. ``python3 kit/switch_tables.py`` writes the switch tables in 87 s, ``make sampler-table`` writes the sampler table in 431 s with four runs at once, ``make sizing`` writes the sizing in 61 s, and ``make tone-bench`` and ``make settle-bench`` write their decks in about a second (runs of 2026-12-20 on this machine).
