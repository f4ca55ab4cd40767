Cell checks
===========

``diasc check CELL`` holds the model library to ngspice on small cells before any block is sized with it. Each bench runs through ``signoff sim`` on the cell's schematic, so models, corners and seeds are those of sign-off, in a folder of its own under ``build/check/CELL/``. Every prediction takes its capacitances and switch widths from the netlist that the bench simulates, its temperature, supply and passive corner from the locked limits, and its switch resistance and edge charge from the switch tables. One row is printed for each figure, with the prediction, the simulated value, the tolerance and a verdict. The command exits with 1 on any failing row or on any run that could not be read, and with 2 on a bad cell, corner or option.

Cells
-----

The cells are characterisation cells. They have schematics and symbols in ``blocks/dft4/xschem/`` and no layout, and they use the unit capacitor and the 1/2 um transmission gate with its own inverter driver of share2.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Cell
     - Contents
   * - share2
     - the two-point share of dft4: two operands of two units each (179.6 fF at tt) and one transmission gate
   * - share2u
     - a share of unequal operands, two units on a and four on b, for the residual feedthrough of Eq. 4.2
   * - sharemul
     - a two-point share-and-multiply: operands a and b of two units, a stealing capacitor s of two units (m = 2/3), a gate from each operand to s and a reset gate from s to the pin vr

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Bench
     - Cells
     - What it measures and what the model predicts
   * - feedthrough
     - all three
     - Every node starts at 0.5, 0.9 or 1.3 V and the switch closes for 20 ns. The residual is the change of each node over the whole phase. The prediction is Eq. 4.2 (share) or Eq. 4.3 (share-and-multiply) with the edge charge of the switch from the tables.
   * - settling
     - share2, sharemul
     - The operands start at opposite full scale (V_FS = 0.4 V) around five levels from 0.3 to 1.3 V. The tool picks each phase so that its model leaves 0.2 % of V_FS, the specification's limit. The model then starts 200 ps after the rising edge from the simulated voltages, which leaves the edge itself out, and runs to 50 ps before the falling edge. The figure is half the inter-copy difference as a share of V_FS, and the model is Eq. 4.30 or 4.31 with R(V) from the tables.
   * - share2_noise
     - share2
     - 4kT Re(Z) between the copies integrated from 1 MHz to 1 THz with the switch held closed, against 2 kT/C_node
   * - sharemul_noise
     - sharemul
     - the same integral at the two release events: on s with the reset gate closed (kT/C_s, whose share on the result is the (1 - m)^2 kT/C_s of Eq. 5.23), and on a, on a - b and on s with the share gates closed (Eq. 5.19, the copy difference with the exact correlation -m/(2 - m), and Eq. 5.20)
   * - trnoise
     - share2
     - the copy difference frozen by 1200 share operations in a transient, with a noise source of density 4kT R_on in series with the switch

The trnoise bench can't place a source inside the cell, so a replica share2 carries it. The replica has the noise on one terminal and the other held, and its switch current, which is exactly the current that a series source drives through the switch, is copied between the operands of the cell under test. The replica's own edge charge comes along, but it is the same in every operation and moves the mean only. The noise is Gaussian samples held for a fixed time (trrandom), because ngspice's trnoise draws anew on every run whatever the seed. The tool sets the density from kT and R_on of its tables at the chosen level, the hold to at most a twentieth of the time constant, and the on time to three time constants.

Tolerances
----------

Each tolerance is stated once in ``diasc/check.py`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Tolerance
     - Compared on
   * - static noise (share2_noise, sharemul_noise)
     - 5 %
     - variance
   * - trnoise, 1200 operations
     - 15 %
     - variance
   * - feedthrough residual
     - 20 % or 0.1 mV, whichever is wider
     - residual in mV
   * - settling error
     - 25 % of the error
     - error in % of V_FS

Results
-------

The tables below are the output of ``diasc check share2u -j 3``, ``diasc check sharemul -j 3`` and ``diasc check share2 -j 4`` at tt, ss and ff, run on 2026-12-20 on the sources of the commit that adds this file. Every figure passed. Noise rows are variances in uV^2.
