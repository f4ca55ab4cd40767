CI time table
=============

CI must end within 60 minutes on a two-core machine, and the target for the whole run is 40 minutes. Every step of ``.ci/run`` is timed on each run and printed at the end of its log. The table keeps the measured time of each step, so that a step that grows shows up before the limit is reached.

The times below come from one run of ``.ci/run`` on 2026-12-19 in a clean clone of main at the commit that added the model library, pinned to two cores with ``taskset -c 0,1`` and started with an empty HOME. The Python packages, SciPy among them, were already present on the machine, so the install step took no downloads.

.. list-table::
   :header-rows: 1
   :widths: 14 56 12

   * - Step
     - What runs
     - Time (s)
   * - install
     - apt packages and pip packages that are missing, the diasc package
     - 11
   * - netlists
     - xschem netlist of share2
     - 0
   * - layouts
     - Magic device cells and the klayout.db placement of share2
     - 1
   * - test
     - ``make test``: pytest (13.9 s, of which the share2 noise bench and the switch check bench run through ``signoff sim``) and ``signoff run signoff/dft4.toml`` (15.2 s, of which drc 9, lvs 3, pex 3 and the ktc_doubled and worst_corner faults 6)
     - 30
   * - total
     -
     - 43

The switch tables are not made in CI. ``python3 kit/switch_tables.py`` writes them in 87 s on this machine (run of 2026-12-20), three corners one after the other.
