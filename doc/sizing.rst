Sizing
======

``diasc size dft4 --fs 100e6 --vdd 1.8 --objective area`` (``make sizing``) chooses the sizes of dft4 for the least drawn area under every row of the specification at every corner, writes them to ``blocks/dft4/sizing.yaml`` and prints a report. ``--objective energy`` makes the energy per transform least instead, under the same rows with the area row among them. The block may be named or given as the path of its description, as ``diasc explain`` takes it.

Variables
---------

.. list-table::
   :header-rows: 1
   :widths: 26 22 12 40

   * - Variable
     - Range
     - Grid
     - Bound by
   * - unit MiM side (square)
     - 5.9 to 8 um
     - 0.01 um
     - the area model and the array's wiring model, both drawn over this range
   * - sampling nfet width (pfet twice)
     - 1 to 4 um
     - 0.05 um
     - the area model and the sampler table's widths
   * - processing nfet width (pfet twice)
     - 0.42 to 1 um
     - 0.01 um
     - the area model and the kit's least width
   * - bottom-plate nfet width
     - 2 to 8 um
     - 0.25 um
     - the area model
   * - V_CM
     - 0.5 to 0.9 V
     - 0.05 V
     - the sampler table
   * - V_FS
     - 0.1 to 0.3 V
     - 0.01 V
     - the sampler table
   * - tracking time
     - 2 to 8 ns
     - 0.5 ns
     - the frame and the sampler bench's period

The processing phases take the rest of the frame after the four sampling instants, the release and grounding times (0.2 and 0.3 ns), three gaps of 0.5 ns, 10 ns of read-out and the tracking time. The drivers are the least inverters (0.42/0.84 um), as the sampler table is made with them. dft4 has no stealing capacitor, because its twiddle factors 1 and -j are wiring, and the report says so.

Rows and room
-------------

Every row of the locked specification is a constraint at every corner but the objective's own row and the stretch rows, which are printed and not held. The figures come from the model of ``diasc explain``, with the drawn layout in it:

* every operand node carries the capacitance that the drawn array adds to it (``diasc/layout_caps.py``, fitted to arrays extracted at three unit sides), the least of it for noise and the largest for settling, with the mean diluting the capacitor mismatch;
* the noise is the flow graph's per bin, scaled by kT/C from one reference run, because every operand node carries the same capacitance;
* the capacitor mismatch is drawn once at a reference sigma and scaled by the unit's sigma, squared for the SNDR term and in dB for the Monte Carlo spurs; a test holds both to draws at the unit itself;
* the SNDR and spur take the sampler table at its interpolated point;
* the settling at ss takes the iterative-exponential shares with R(V) from the switch tables and the tracking from the opposite full scale, from the model and from the sampler table's own bench, whichever is worse;
* the energy adds the phase lines of the drawn floorplan, C V^2 once a frame, to the gate charge;
* the area is the area model of the drawn floorplan skeleton (``doc/caparray.rst``).

The room kept under each limit is stated once in ``diasc/size.py`` with its reason: 10 % of the noise in rms (the tolerance of the check of the flow graph against the event figure), 3 dB of SNDR and spur (the table is read between its points), 20 % of the settling limit (the settling tolerance of ``diasc check``) and half of the energy limit (the drawn sampler read 72 % more energy than the model, design review P5).

Search
------

SciPy's differential evolution searches the continuous variables from seed 7, with a population of 12 a variable and at most 40 generations, with every row's margin as a constraint. The point it finds is rounded to the grid, stepped one grid step at a time while a row is broken, and then walked to any neighbour one step away in one variable that meets every row at less cost, until none is left. Least area leaves the variables that the area does not depend on free, so ties go first to the least energy and then to the largest settling margin, each weighted at about one square micrometre, far under a grid step of the unit.

The sampler table holds one unit, one bottom-plate switch and one tracking time. The search reads it at those while it runs, and where it lands the table is made again at the landed point (``python3 -m diasc.sampler_table --unit --bottom --track``, about ten minutes with five runs at once) and the search runs again. It stops when the landed point is the table's, and fails after three rounds (``--rounds``). Every row is then evaluated again with the table held strictly to the sizing. The sizing file and the table are written only when the whole run succeeds, the sizing through a temporary file.

Exit status
-----------

A description that can't be read, an unknown objective, or a --fs or --vdd other than the description's (the frame, the benches and the tables are made for 100 MS/s and 1.8 V) exits with 2 and one line naming the file or the option and what was expected. A request that no sizing meets exits with 1 and names the row that fails with its best figure. The objective's own row is made least rather than held, so a sizing whose least area misses the area row is written, and the report says that the row is not met.

The sized point
---------------

``make sizing`` on 2026-12-21 ran one round, because the sampler table had already been made at the point it landed on, and took 2 minutes 36 seconds on one core for 1,428 points of the model. The runs before it that made the table again took 16 to 17 minutes for three rounds, of which each table took 6 to 10 minutes with five or six runs at once. One schematic tone run of dft4 at tt took 2 minutes 1 second on one core (``signoff sim signoff/dft4.toml tone --corner tt --schematic -j 1``), so the search alone takes 1.3 times as long, and a round that makes the table again about five times as long. Nearly all of the search's time goes to the settling loops of the model (400 steps for every share and 2,000 for every tracking, at every point), and the rest to the noise and mismatch, which are scaled from one reference run each.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Variable
     - First sizing
     - ``diasc size``
     - Set by
   * - unit MiM side
     - 6.9 um (99.4 fF)
     - 6.03 um (76.4 fF)
     - the noise row at ss, with 10 % of room, by the model's noise, which leaves out the bottom-plate switches' noise at read-out
   * - sampling nfet/pfet
     - 2/4 um
     - 1/2 um
     - the least the table holds
   * - bottom-plate nfet
     - 4 um
     - 2 um
     - the least the area model covers
   * - processing nfet/pfet
     - 0.42/0.84 um
     - 0.42/0.84 um
     - the kit's least width
   * - V_CM
     - 0.5 V
     - 0.5 V
     - the least the table holds
   * - V_FS
     - 0.2 V
     - 0.1 V
     - the least the table holds, with the SNDR row 5.8 dB inside its room at ss
   * - tracking time
     - 5 ns
     - 8 ns
     - the largest settling margin, the longest the range holds
   * - phi1 and phi2
     - 16.5 ns
     - 15 ns
     - the frame, after the tracking time
   * - drawn area (area model)
     - 32,126 um2
     - 29,047 um2
     - the objective; the 15,000 um2 row is not met

Predicted figures at the sized point, from ``diasc size`` (the model with the drawn array's wiring, phase lines and area):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Row
     - tt
     - ss
     - ff
     - Limit
   * - noise (uV rms)
     - 298.1
     - 314.7
     - 279.9
     - 350
   * - SNDR (dB)
     - 49.49
     - 48.78
     - 49.99
     - 40 (stretch 46)
   * - spur (dBc)
     - -78.35
     - -61.28
     - -76.77
     - -36
   * - Monte Carlo spur (dBc)
     - -62.95
     - -59.00
     - -63.13
     - -36
   * - settling (% of V_FS)
     -
     - 0.0982
     -
     - 0.2
   * - energy (pJ)
     - 1.605
     - 1.256
     - 1.907
     - 8
   * - area (um2)
     - 29,047
     - 29,047
     - 29,047
     - 15,000 (stretch 8,000)

The binding rows are the noise at ss, tt and ff. The model's noise leaves out the bottom-plate switches' noise at read-out, with which the noise row is missed. The energy at ff is 0.753 pJ for the sampling and bottom-plate switches with their drivers, 0.297 pJ for the processing switches with theirs and 0.857 pJ for the phase lines of the drawn floorplan. Every switch's width and settling margin at ss is in the report: the tracking leaves 0.062 % of V_FS inside the room and the worse processing phase 0.159 %.

The stretch area row is not met by the area model at the sized point, 29,047 against 8,000 um2, and neither is the area row. No other row holds the area back: the noise row sets the unit, and at the least unit the noise row allows (5.9 um, MiMs alone) the skeleton is still 28,600 um2. The floorplan itself holds it back, the array's channels and the switch strips (doc/caparray.rst).

The quarter-width processing switch of design review DR7 is decided at this point. The search keeps the processing gates at the kit's least width, 0.42/0.84 um, with 15 ns phases. A quarter of that, 0.105 um, lies under the kit's smallest model bin of 0.42 um, so the fault can't be drawn or simulated and stays a listed miss. The model gives 0.0009 % of V_FS at ss for the drawn gate and 3.2 % for one of four times its resistance, so the settle bench would catch it if it could be drawn.

The check at the sized point
----------------------------

``diasc check dft4 --corners tt,ss,ff --mc 30 --seed 7 -j 5`` printed the figures below on 2026-12-21 on the schematic at the sized point, in 19 minutes 31 seconds on five cores. 97 of 105 figures pass and every run could be read. The first sizing's figures from the same command (doc/dft4_check.rst, 2026-12-20) are in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 28 8 16 16 16 16

   * - Figure
     - Corner
     - Predicted
     - Simulated
     - Tolerance
     - Verdict
   * - noise of each bin (uV^2)
     - tt
     - 1.078e5
     - 1.057e5
     - 10 %
     - pass
   * - SNDR, worst bin (dB)
     - tt
     - 48.67 (55.66)
     - 48.58 (55.73)
     - 3 dB
     - pass
   * - spur, worst tone (dBc)
     - tt
     - at most -70
     - -80.33 (-84.33)
     -
     - pass
   * - energy per transform (pJ)
     - tt
     - 0.8745 (1.234)
     - 0.9966 (1.346)
     - 25 %
     - pass
   * - noise of each bin (uV^2)
     - ss
     - 1.173e5
     - 1.153e5
     - 10 %
     - pass
   * - SNDR, worst bin (dB)
     - ss
     - 48.09 (51.1)
     - 47.64 (52.89)
     - 3 dB
     - pass
   * - tracking up, worst (%)
     - ss
     - 0.0272
     - 0.0317
     - 25 % or 0.005
     - pass
   * - phi1 and phi2 at the row (%)
     - ss
     - 0.2
     - 0.2175, 0.2241
     - 25 %
     - pass
   * - energy per transform (pJ)
     - ss
     - 0.6787 (0.9526)
     - 0.7818 (1.06)
     - 25 %
     - pass
   * - SNDR, worst bin (dB)
     - ff
     - 49.05 (56.26)
     - 49.11 (56.31)
     - 3 dB
     - pass
   * - spur, worst tone (dBc)
     - ff
     - at most -70
     - -70.26 (-77.99)
     -
     - pass
   * - tracking up and down (%)
     - ff
     - 3.0e-12, 1.4e-12
     - 0.0079, -0.0079
     - 25 % or 0.005
     - FAIL
   * - Monte Carlo spur, median of 30 (dBc)
     - tt, ss, ff
     - -68.9
     - -52.17, -41.59, -53.15 (-59.7, -50.74, -60.59)
     - 4.2 dB
     - FAIL
   * - Monte Carlo spur, worst of 30 (dBc)
     - tt, ss, ff
     - -63.37
     - -45.93, -33.72, -50.38 (-57.02, -32.01, -57.67)
     - 5.7 dB
     - FAIL

The rows that the model predicts from the layout (noise with the array's wiring, energy with the phase lines) are predicted here for the schematic, which holds neither, so the noise reads about 8 % higher in rms and the energy 0.86 pJ lower at ff than the sizing's report.

Two kinds of row fail. The tracking at ff reads 0.008 % of V_FS against a model that has settled completely after 8 ns, just past the check's floor of 0.005 %. The model leaves out the switches' own capacitance and charge, which sets what remains at the end of a long track. The Monte Carlo rows fail at every corner, as they did at the first sizing (design review P3, P4), because the model's spread comes from the capacitors alone and the samples are set by the threshold mismatch of the switches. At the sized point that is worse than before at tt and ff, because the sampling gates are half as wide and V_FS half as large, so the same threshold spread is a larger share of the signal. At ss the worst of the 30 samples reads -33.7 dBc, past the -36 dBc spur row (-32.0 dBc at the first sizing). The search does not see it, because the model has no transistor mismatch, and sign-off's spur_mc row runs at tt, where every sample meets it (worst -45.9 dBc).
