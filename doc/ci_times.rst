CI time table
=============

CI must end within 60 minutes on a two-core machine, and the target for the whole run is 40 minutes. Every step of ``.ci/run`` is timed on each run and printed at the end of its log. The table keeps the measured time of each step, so that a step that grows shows up before the limit is reached.

The times below come from one run of ``.ci/run`` on 2026-12-20 in a clean clone of main at the commit that added the cell checks (issue 4), pinned to two cores with ``taskset -c 0,1`` and started with an empty HOME. The Python packages, SciPy among them, were already present on the machine, so the install step took no downloads.

.. list-table::
   :header-rows: 1
   :widths: 14 56 12

   * - Step
     - What runs
     - Time (s)
   * - install
     - apt packages and pip packages that are missing, the diasc package
     - 12
   * - netlists
     - xschem netlists of share2, share2u and sharemul
     - 0
   * - layouts
     - Magic device cells and the klayout.db placement of share2
     - 2
   * - test
     - ``make test``: pytest (30 s), ``diasc check share2u`` (13 s), ``diasc check sharemul`` (56 s), ``diasc check share2`` (233 s, of which most is the three trnoise transients) and ``signoff run signoff/dft4.toml`` (16 s, of which drc 8, lvs 1, pex 1 and the ktc_doubled and worst_corner faults 6)
     - 350
   * - total
     -
     - 364

The switch tables are not made in CI. ``python3 kit/switch_tables.py`` writes them in 87 s on this machine (run of 2026-12-20), three corners one after the other.
