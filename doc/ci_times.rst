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

The generated tables and the first sizing are not made in CI. ``python3 kit/switch_tables.py`` writes the switch tables in 87 s, ``make sampler-table`` writes the sampler table in 431 s with four runs at once, and ``make sizing`` writes the sizing in 65 s (runs of 2026-12-20 on this machine).
