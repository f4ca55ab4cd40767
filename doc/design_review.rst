Design review
=============

The plan of dft4 went through a design review before design work began, and a second review of the plan and the specification followed. Each finding below keeps its number from the review that raised it (DR for the first, SR for the second, CR for the review of the noise method, LR for the review of the layout plan). Findings made while building the cells are numbered P. The last column names the test or run that covers a finding, or the step of the order of work that will cover it while it is not yet covered.

The order of work was revised twice: after the share cell landed, so that the dft4 benches come before the sizing search, and after the review of the layout plan, so that the drawn cells and the floorplan come before the search, whose area model they give. Its nine steps are:

1. the share cell through layout and sign-off in CI, with the static noise check and its fault;
2. the model library with its equation tests and the corner reduction;
3. the cell benches of ``diasc check`` on share2, share2u and sharemul;
4. the dft4 flow graph with its cascade noise, the sampler cell and its characterisation table, ``diasc explain`` and the first sizing;
5. the dft4 schematic, symbol and benches, with schematic results at tt, ss and ff, the Monte Carlo spur and ``diasc check dft4``;
6. the drawn cells and floorplan: the drawing helpers, the schematic split that puts every bench net on the top level, the switch cells clean in drc, lvs and pex, the capacitor array, the floorplan skeleton and its area model, and the sampler's extracted figures;
7. ``diasc size`` with its search, the quarter-width decision and the benches rerun at the sized point;
8. the dft4 layout, extracted results and the capacitor and switch faults;
9. the LEF, Verilog-A model and datasheet, and the complete ``build`` and ``signoff`` commands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - No.
     - Severity
     - Fix
     - Covered by
   * - DR1
     - serious
     - Multiplication by -j takes the new real part from the imaginary wires unchanged and the new imaginary part from the real wires crossed (Im+ from Re-, Im- from Re+). A plain exchange of Re and Im would give j conj(b) and send a 90 degree bin-1 tone wholly into X3.
     - Covered on the schematic. tests/test_flowgraph.py holds the matrix of the dft4 flow graph to numpy's FFT on random complex inputs, and a graph with -j drawn as a plain exchange of Re and Im fails the same comparison. The schematic is generated from that graph, and the static frames of the tone bench hold every output of it, with its sign, to the exact DFT at tt, ss and ff. Step 8: the extracted netlist.
   * - DR2
     - serious
     - Each bottom plate is grounded again once its bank's top-plate switch is open, and stays grounded through phi1, phi2 and read-out, so that a share between banks can move net charge.
     - Covered on the schematic. The phase timing of the sizing file keeps bot n high outside its release, and the tone bench's static frames and tones meet the exact DFT at tt, ss and ff. Step 8: the extracted netlist.
   * - DR3
     - serious
     - A floating bottom-plate node holds only the two copies of one input wire of one bank, which takes 16 bottom-plate switches. The sampler table is made on that drawn topology.
     - Covered on the schematic. Each switch group of dft4 releases the two copies of one input wire of one bank on their own bottom-plate net, which the capacitor array puts under their four MiMs. The sampler characterisation cell (a switch group, its drivers and four MiMs) carries the benches and the characterisation table. Step 8: the extracted netlist.
   * - DR4
     - serious
     - Each bin is driven at two start phases 45 degrees apart (22.5 and 67.5 degrees), with no zero sample. One complex gain per bin is fitted over both, and the ideal is taken at the real sampling instants. The Monte Carlo deck uses 22.5 degrees, and sampler linearity has its own off-bin bench.
     - Covered on the schematic. tests/test_tone.py reads a synthetic third-harmonic sampler at the two phases and a halved capacitor against the flow graph's spur. The mim_halved fault halves s0_qn1, whose sample is not zero at either phase, and spec:spur fails on the schematic. Step 8: the same fault on the layout.
   * - DR5
     - serious
     - One deck loads the models once and runs all its tones, and the Monte Carlo deck runs one phase per tone. The time of every CI step on two cores is measured and kept in the CI time table, with 40 minutes as the target.
     - Covered for the schematic. The tone deck runs its eight frames and the event matrices in one transient, the Monte Carlo deck holds the three 22.5 degree tone frames and nothing else, and doc/ci_times.rst gives every CI step measured on two cores. Step 8: the extracted netlists.
   * - DR6
     - moderate
     - One complex gain is fitted per bin, so a response that differs from bin to bin, such as the sampler's RC lag, is not counted as distortion.
     - Covered. tests/test_tone.py fits one complex gain per bin, and a pure delay of 0.1 ns reads as no error.
   * - DR7
     - moderate
     - The quarter-width butterfly switch fault is decided when the sizing lands. If a quarter of the chosen width cannot be drawn or its error cannot be caught, the fault stays a listed miss with that analysis. Switches are not widened and phases are not shortened to catch it.
     - Tried on the first sizing and not caught. A quarter of the 0.42/0.84 um processing gate is 0.105/0.21 um, under the kit's smallest model bin of 0.42 um, so ngspice finds no model and the planted settle run is void. The model gives 2.4 % of V_FS at ss for a gate of four times the resistance, so it would be caught if it could be drawn. tests/faults/switch_quarter.patch is a fault entry and stays a listed miss. Step 7 decides the fault for good. Pending rows diasc:fault:switch_quarter and dft4:faults:switch_quarter.
   * - DR8
     - moderate
     - The settle bench runs a set of static patterns in which every processing switch sees full-scale operands of opposite sign, and reports the worst operation.
     - Covered on the schematic. The settle bench runs four static full-scale patterns. tests/test_settle.py finds a pattern with opposite full-scale operands for each of the 32 processing switches, and no set of three of the four covers them all. The bench prints no figure when a switch does not find its operands at opposite full scale in its pattern. Step 8: the extracted netlist.
   * - DR9
     - moderate
     - Energy is the supply voltage times the charge drawn from vdd over a frame, plus V_high times the charge each phase source delivers on its rising edges. The integral of v times i would count only part of the gate charge of a source with slow edges.
     - Covered. The tone bench prices a known 100 fF load through 100 ohm driven like phi1 in every run and prints no energy when it is more than 2 % off C V^2. tests/test_tone.py holds the same arithmetic.
   * - DR10
     - moderate
     - V_FS and the sampling switch width are chosen together, the bottom-plate switches are sized for their own current, and the sizing report gives the energy of every switch class at ff.
     - Partly covered. ``diasc explain dft4 --term energy`` gives the energy of every switch class at every corner for the first sizing. Steps 5 and 7: spec:energy at ff.
   * - DR11
     - moderate
     - The static share bench reads the difference of the two copies, whose variance is 2 kT/C_node, and its bias resistors have their corner far below the start of the sweep, so their own noise stays out of the reading.
     - Covered. The share2 noise bench has its bias corner near 9 Hz, five decades below the 1 MHz start of the sweep. tests/test_share2_noise.py holds it to the model at tt, and the ktc_doubled fault entry makes sign-off's faults check plant a doubled kT/C factor and see that test fail. See also P1.
   * - DR12
     - moderate
     - The trnoise transient runs on the share cell over 1200 share operations, where the 15 % tolerance is five standard errors, and not on the whole dft4.
     - Covered. ``diasc check share2`` runs the trnoise bench over 1200 share operations at tt, ss and ff and holds it to 2 kT/C_node within 15 % (doc/cell_checks.rst).

Second review
-------------

These cases were found by reading the plan and the specification. Both concern benches of dft4 that are not built yet, so neither could be simulated. Each rule is written into the reason of the pending row of the part that must carry it.

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - No.
     - Severity
     - Case and rule
     - Status
   * - SR1
     - serious
     - The tone bench fits a free complex gain per bin and reads spurs by magnitude, so an output delivered with the wrong sign or rotation (say -X2, or X0 with Re and Im exchanged) passes every row, and X0 is never driven by an on-bin tone. Rule: a set of static frames with unequal I and Q drives each of X0 to X3, and every output pair is held, with its sign, to the exact DFT without a fitted gain. A disagreement fails the bench.
     - Built. The tone bench runs static frames with unequal I and Q in which every output is at least 0.2 V_FS and apart from every other, and from itself negated, conjugated or turned by 90 degrees, by 0.3 of its size. Each output is held, with its sign and without a fitted gain, to the exact DFT within 10 %, and a disagreement stops every figure of the bench.
   * - SR2
     - serious
     - Tracking is not an operation of the settle bench, so a bank that re-tracks for too few time constants leaves part of the last transform on its capacitors. Four time constants leave 1.8 % of V_FS against the 0.2 % limit, and on-bin tones repeat every frame, so the tone bench sees only a fixed linear error. Rule: the settle bench presets each operand to one full scale, tracks the opposite full scale for the planned time at ss and counts that error in error_pct, and sizing bounds the tracking time in the same way.
     - Built on the schematic. The settle bench presets every operand to the opposite full scale of its level in the read-out of the frame before, and bank 0 tracks for the planned 5 ns. Its error, held against a bank that sampled the same level, is one of the operations of error_pct, and at ss it is the worst (0.054 % of V_FS). The first sizing bounds the tracking error from the sampler table. Step 7: the search. Pending row diasc:cli:size.

Review of the noise method
--------------------------

After the share cell landed, the plan changed in two places: output noise is measured event by event from equilibrium integrals, because the kit's noise model reads a closed switch low (P1), and the dft4 benches come before the search. A review of that change found the cases below (CR for change review).

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - No.
     - Severity
     - Fix
     - Covered by
   * - CR1
     - serious
     - The weights of an event are w = C_F^T g, the frozen charges expressed in node voltages through the capacitance matrix of the netlist under test at that corner and operating point, times their gains to the output. Every node in those rows is driven, the bottom-plate nets and the switch terminals among them, so the bottom-plate nets must keep their names through extraction.
     - Covered on the schematic. ``diasc/events.py`` measures the capacitance matrices from AC runs and drives every node of C_F^T g. ``diasc check sampler`` holds both release events of the sampler to kT g^T K g at tt, ss and ff, and ``diasc check dft4`` holds the ten events of a dft4 frame to it at every corner it is given (doc/dft4_check.rst). Step 8: the labelled bottom-plate nets on the extracted netlist.
   * - CR2
     - serious
     - Each event's integral must lie within 2 % of kT g^T K g from the capacitance matrix alone, and a 1200-sample trnoise transient of the sampler cell must agree with its two release events within 15 %. A deliberate test bug that drives only the frozen nodes must fail the first check.
     - Covered on the sampler cell. ``diasc check sampler`` runs both comparisons at tt, ss and ff (doc/cell_checks.rst). The fault entry frozen_weights plants the bug in a copy, and tests/test_release_noise.py then fails at the 2 % check.
   * - CR3
     - moderate
     - Each event is integrated from 300 times below its lowest pole to 300 times above its highest, or the 1/f^2 tail is added in closed form, and any bias path on a floating node has its corner at least three decades below the start of the sweep.
     - Covered on the sampler cell. The band starts 300 times below the lowest pole of the state before the event and stops 3 times above its highest, where the 1/f^2 tail is added in closed form, because the kit's diffusion resistances leave the impedance flat far above the poles. ``diasc/events.py`` refuses a floating pole less than three decades under the start.
   * - CR4
     - moderate
     - The project's review table cites the steps of the revised order.
     - Covered by this table.

Review of the layout plan
-------------------------

A review of the layout plan, made before any dft4 cell was drawn, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - No.
     - Severity
     - Fix
     - Covered by
   * - LR1
     - serious
     - Share partners, not the copies or the halves, must have equal operand capacitance. In the flow graph Q operand nets 5 fF heavier than the I nets give -38.1 dBc and banks 2 and 3 10 fF heavier give -35.2 dBc, while a copy or half imbalance gives no spur. The total extracted capacitance of every operand net is matched within its share group to a limit from the spur budget, operand runs are spaced or shielded, the spur prediction takes the extracted capacitance matrix, and common centroid is kept per share group in compact clusters.
     - Covered on the drawn array. ``make array-check`` holds the extracted capacitance of every operand net to 1 fF within its share group at tt, ss and ff, prints the largest couplings, and gives the flow graph's spur over the whole extracted matrix (-56.9 dBc at ff, doc/caparray.rst). tests/test_caparray.py reads the drawn GDS back and holds every share pair to a common centroid, and a swapped placement fails. Step 8: the extracted spur and Monte Carlo rows.
   * - LR2
     - serious
     - Under a layout fault sign-off reaches only nets labelled in the top cell, so every net that a bench drives or probes must be a top-level net of dft4.
     - Covered on the schematic. The switch group, tgate and driver cells take every gate phase and the bottom-plate net as ports, and the drivers and the capacitor array are instances of their own, so the 112 nets of the event matrices are the operand pins and 80 nets of dft4's top level. tests/test_schematic.py holds every net of a subcell to its ports, and tests/test_dft4_noise.py holds every driven net to the top level. Step 8: the mim_halved fault on the layout, run once by hand.
   * - LR3
     - serious
     - No search variable may leave what the sampler table and the area model cover.
     - Covered by the search. Every variable of ``diasc size`` is bounded by what the area model, the array's wiring model and the sampler table cover, and the sampler table is made again where the search lands until the landed point is the table's (doc/sizing.rst). tests/test_size.py holds the search to a plain grid on a reduced problem and the committed sizing to its neighbours.
   * - LR4
     - serious
     - The area model must come from a drawn floorplan skeleton, held to a drawn floorplan within 2 %, because the capacitor spacing rules and the routing channels set most of the area.
     - Covered by the skeleton. The drawn switch cells at three widths each are recorded in doc/switch_cells.rst. The floorplan skeleton with the drawn array is the area model, fitted to three skeletons across the search's range, and tests/test_area.py holds it to a fourth drawn skeleton within 2 % (doc/caparray.rst). The row does not close (P7).
   * - LR5
     - serious
     - CI time: 30 Monte Carlo runs and extraction would take CI past 60 minutes.
     - Covered so far. The Monte Carlo deck holds the three 22.5 degree frames only, and doc/ci_times.rst gives the measured time of every CI step on two cores beside a budget for every step still to join. That budget puts the whole run at about 60 minutes, so about 10 minutes must come out of today's steps, by cheaper benches, before step 8 joins.
   * - LR6
     - moderate
     - The sampler cell held the four MiMs that the array will hold, so its switch group could not pass LVS and its extracted figures would come from a topology dft4 does not use.
     - Covered. The switch group is a cell of its own, clean in drc, lvs and pex (doc/switch_cells.rst). The sampler characterisation cell is now a switch group, its two drivers and four MiMs, and its benches and the sampler table were rerun on that form (doc/dft4_schematic.rst). Its drawn test cell gives the extracted figures beside the table (``python3 -m diasc.sampler_table extracted``).
   * - LR7
     - moderate
     - The energy model prices device gate charge only, and the phase lines add an estimated 1 to 2 pJ at ff.
     - Covered in the model. The energy row adds the phase lines of the drawn floorplan skeleton, extracted and fitted over the search's range (``diasc/layout_caps.py``), 0.86 pJ at ff at the sizing. Step 8: the extracted energy row beside the prediction.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 45 40

   * - No.
     - Severity
     - Finding and action
     - Covered by
   * - P1
     - moderate
     - The kit's transistor models use BSIM4 tnoiMod = 1. At V_DS = 0 its drain noise is 4kT g_ds (1 - theta^2), where theta grows from RNOIB (0.26 for nfet_01v8 and 0.34 for pfet_01v8) with the gate drive, and the part taken out is never restored through the gate of a switch that carries no current. .noise therefore reads a closed switch below the equilibrium noise 4kT Re(Z) that any passive network must show. On share2 at tt the copy difference read 191.5 uV rms from .noise, 213.2 uV rms from the equilibrium integral of the same network and 214.1 uV rms from 2 kT/C_node (C_node = 179.6 fF at 298.15 K). In variance .noise is 20.0 % under the model and 19.3 % under the equilibrium integral, which itself lies 0.8 % under the model. The share2 bench therefore prints both figures. The model is held to the equilibrium figure within 5 %, and the comparison with .noise stays in the tests as an expected failure. The per-phase .noise method of the dft4 noise row reads low by the same cause, so that method must be grounded in the equilibrium integral before the row can be judged.
     - tests/test_share2_noise.py, both comparisons. Figures from ``signoff sim signoff/dft4.toml share2_noise --corner tt --schematic`` on 2026-12-19. Pending row dft4:spec:noise*.
   * - P2
     - moderate
     - In dft4 the bottom plates stay grounded through phi1 and phi2, so the current of a share returns through the bottom-plate switches of both operands. The settling model left them out and read the shares 29 to 62 % slow in error at the time it gave 0.2 % of V_FS. ``budget.share_resistance`` now adds twice the bottom-plate switch's resistance to the gate's.
     - ``diasc check dft4``, the settle rows at the row's time at tt, ss and ff (doc/dft4_check.rst), and the hand figure of tests/test_budget.py.
   * - P3
     - moderate
     - The Monte Carlo spur of dft4 is set by the threshold mismatch of the sampling gates, not by the capacitors: at tt the 30 samples read a median of -60.3 dBc, the capacitors alone -70.6 dBc and the transistors alone -61.0 dBc (doc/dft4_schematic.rst). The model holds capacitor mismatch only.
     - A listed miss. The Monte Carlo rows of ``diasc check dft4`` fail by about 10 dB at every corner (doc/dft4_check.rst). The spur_mc row itself is met with 20 dB to spare at tt.
   * - P4
     - serious
     - At ss one of 30 mismatch samples (seed 7) reads a spur of -32.0 dBc, past the -36 dBc row, because a processing gate of the least width with its threshold drawn high leaves its phi1 share 4.7 % of V_FS short. The first sizing leaves about 12 time constants at ss without mismatch. The median of the 30 samples is also 9 dB worse at ss (-50.7 dBc) than at tt (-59.7 dBc). Sign-off holds spur_mc at tt and the settling row without mismatch, so neither sees it.
     - Open. ``diasc size`` does not bound it, because the model holds no transistor mismatch. At the sized point the worst of 30 samples at ss reads -33.7 dBc and the median -41.6 dBc (doc/sizing.rst), with sampling gates half as wide and V_FS half as large as at the first sizing. Written into the reason of pending row dft4:spec:spur*.
   * - P5
     - moderate
     - The drawn sampler test cell reads 72 % more energy at ss than its schematic (82.3 against 47.8 fJ a sample), because the wiring of smp, the inverted phases and bot adds several femtofarads to nets that the energy model prices by their gate charge alone (doc/cell_checks.rst). The energy row keeps a large margin (1.35 pJ simulated against 8 pJ at tt), so the row is not at risk, but an energy objective of the search would favour the wrong sizes without the wiring.
     - Step 7: the search's energy takes the wiring of the drawn floorplan with the phase lines (LR7). Step 8: the extracted energy row.
   * - P6
     - moderate
     - The drawn array adds 36.8 to 37.6 fF of wiring to every operand net at the 6.9 um unit, 19 % over its two MiMs, most of it to the grounded shields between the trunks (doc/caparray.rst). The spread within each share group is 0.32 to 0.82 fF, under the 1 fF limit, and the flow graph's spur over the extracted matrix is -56.9 dBc at ff, set by the coupling between operand nets and not by the spread. The extra capacitance slows the shares and the sampler and lowers the noise, and the model does not yet know it.
     - Covered in the model. Every operand node of the model carries the wiring of the drawn array at its unit (``diasc/layout_caps.py``), the least of it for noise and the largest for settling. The schematic benches don't, so their noise reads higher than the model's. Step 8: every row on the extracted netlist.
   * - P7
     - serious
     - The drawn floorplan skeleton at the sizing is 32,126 um2, more than twice the 15,000 um2 row, and 28,600 um2 at the least unit of the noise row against the 8,000 um2 stretch. The array alone is 14,290 um2. Its pitch is set by capm.11 between units on different bottom-plate nets, and its area by the four channels of eight shielded trunks that every cluster needs, because the two units of each operand lie point-symmetric about the cluster's centre, so that every two operands of a group cross and a second routing layer (metal 3, 1.34 um from any MiM) is needed. The rest is channels, strips, lines and ring that do not shrink with the unit.
     - Open. Pending row dft4:spec:area* carries the figures. The search of step 7 can only trade noise and settling against area inside this floorplan. Closing the row needs another array, for instance one with bottom plates shared between neighbours and fewer trunks per channel.
   * - P8
     - serious
     - Bottom-plate switches stay on through read-out; their thermal noise reaches the floating outputs through the MiMs. The model and noise_uv leave it out; with it the noise row is missed.
     - Open. Pending row dft4:spec:noise*.
