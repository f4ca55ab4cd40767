CI time table
=============

CI must end within 60 minutes on a two-core machine, and the target for the whole run is 40 minutes. Every step of ``.ci/run`` is timed on each run and printed at the end of its log. The table keeps the measured time of each step, so that a step that grows shows up before the limit is reached.

The times below come from one run of ``.ci/run`` on 2026-12-20 in a clean clone of main at the commit that added the sampler cell, the event noise method and the first sizing (issue 8, commit e32d4e3), pinned to two cores with ``taskset -c 0,1`` and started with an empty HOME. The Python packages, SciPy among them, were already present on the machine, so the install step took no downloads.

.. list-table::
   :header-rows: 1
   :widths: 14 56 12

   * - Step
     - What runs
     - Time (s)
   * - install
     - apt packages and pip packages that are missing, the diasc package
     - 7
   * - netlists
     - xschem netlists of share2, share2u, sharemul and sampler
     - 0
   * - layouts
     - Magic device cells and the klayout.db placement of share2
     - 1
   * - test
     - ``make test``: pytest (68 s), ``diasc check share2u`` (10 s), ``diasc check sharemul`` (54 s), ``diasc check share2`` (194 s), ``diasc check sampler`` (707 s, of which the trnoise transient at ff, with 5 ps holds, takes about 8 minutes on its own) and ``signoff run signoff/dft4.toml`` (29 s, of which the ktc_doubled, worst_corner and frozen_weights faults 18)
     - 1063
   * - total
     -
     - 1071

Issue 9 adds three steps that the run above did not hold. Their times were taken by hand on 2026-12-20, one ngspice thread each, while other simulations shared the machine, and the closing note of that change gives the time of the whole CI run that holds them.

.. list-table::
   :header-rows: 1
   :widths: 30 56 14

   * - Step
     - What runs
     - Time (s)
   * - tone bench at tt, ss and ff
     - ``signoff sim signoff/dft4.toml tone --corner C --schematic``, eight frames and the event matrices of one frame; sign-off runs it at the three corners for the sndr, spur, noise and energy rows
     - about 140 each, the three at once
   * - mim_halved fault
     - sign-off's faults check plants the halved capacitor and runs the tone bench again at every corner
     - 327 (faults check alone, four cores)
   * - event check at tt
     - ``python3 -m diasc.dft4_noise check --corner tt --bin 1 -j 2`` in ``make check``, the matrix run and the AC integral of each of the ten events
     - 99 to 173

The generated tables and the first sizing are not made in CI. ``python3 kit/switch_tables.py`` writes the switch tables in 87 s, ``make sampler-table`` writes the sampler table in 431 s with four runs at once, and ``make sizing`` writes the sizing in 65 s (runs of 2026-12-20 on this machine).
