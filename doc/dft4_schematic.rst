dft4 schematic
==============

The dft4 schematic is written by ``diasc/schematic.py`` from the flow graph of ``diasc.flowgraph.dft4()`` and the committed sizing (``make dft4-schematic``), and xschem netlists it like any other schematic. It places the cells that dft4's layout will be built from, so that every net a bench drives or probes is a net of its top level. Every size is written as a number from the sizing file. ``tests/test_schematic.py`` regenerates the views and holds the netlist to the switch list, the pins and the sizes.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Pin
     - Direction
     - Function
   * - in_ip, in_in, in_qp, in_qn
     - input
     - I and Q inputs, pseudo-differential around V_CM. The figures of this document hold for a low-impedance source, as the benches' ideal one. A source resistance adds to the tracking time constant of a bank's operands and so lengthens tracking, the worst operation of the settling row at ss.
   * - smp0 to smp3
     - input
     - top-plate sampling phase of bank n, high while the bank tracks
   * - bot0 to bot3
     - input
     - bottom-plate phase of bank n, low from its sampling instant until the top plates are open
   * - phi1, phi2
     - input
     - processing phases of stage 1 and stage 2
   * - s{n}_{wire}{copy}
     - output
     - the 32 operand nodes, both copies of Re and Im, + and -, of X0 to X3 after phi2
   * - vdd, vss
     - supply
     - 1.8 V nominal

The operand holding each output is given by the flow graph. Copy 1 of X_k is (v(re p) - v(re n)) + j (v(im p) - v(im n)) over the holder of that output, and the output-copy wire swap puts the p capacitors of one operand's side and the n capacitors of the other's into each copy.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Cell
     - Instances
     - Contents and ports
   * - swgroup
     - 16
     - the sampler switch group of one input wire of one bank (``xs{n}_{wire}``): the two top-plate transmission gates from ``in`` to the copies ``a`` and ``b`` and the bottom-plate nfet from ``bottom`` to vss. Ports in, smp, smpb1, smpb2, bot, bottom, a, b, vdd, vss.
   * - tgate
     - 32
     - a processing transmission gate between the two operands it shares on phi1 or phi2 (``x{switch}``). Ports a, b, phi, phib, vdd, vss.
   * - driver
     - 64
     - the inverter that makes the pfet gate phase of one transmission gate from its own phase (``xd_{switch}``). Ports in, out, vdd, vss.
   * - caparray
     - 1
     - the 64 unit MiMs, two for each operand, top plate on the operand net and bottom plate on its bottom-plate net. Written from the flow graph with dft4.sch, with one port for each operand and each bottom-plate net.

The nets between the cells are named after the graph. The bottom-plate net of bank n and wire w is ``bot{n}_{w}``, and the pfet gate of the transmission gate of switch s is ``{s}_b`` (``sample_s0_ip1_b``, ``phi1_s0_ip1_s2_ip1_b``). These 16 and 64 nets and the 32 operands are the 112 nets that the event matrices drive, and all of them are nets of dft4's top level, which a layout labels under the same names.

The sampler characterisation cell keeps its ports (in, smp, bot, a, b, vdd, vss) and its benches. It is now one switch group, its two drivers and four unit MiMs, the same devices as before in the cells dft4 uses.

Figures before and after the split
----------------------------------

The split changed no device, size or connection. It gave the sampler's drivers their own cells, moved the MiMs into the array and renamed the nets between cells, so ngspice solves the same circuit with its devices in another order. ``signoff sim signoff/dft4.toml BENCH --corner C --schematic -j 1`` was run on 2026-12-20 for the tone bench and the sampler, tracking and sampler_energy benches at tt, ss and ff, once on the sources of commit 7e410e4 (before) and once on the split schematic (after).

.. list-table::
   :header-rows: 1
   :widths: 24 10 22 22 22

   * - Figure
     - Corner
     - Before
     - After
     - Difference
   * - tone sndr_db
     - tt, ss, ff
     - 55.733, 52.893, 56.310
     - 55.733, 52.900, 56.309
     - 0.007 dB at most
   * - tone noise_uv
     - tt, ss, ff
     - 284.628, 297.756, 270.250
     - 284.628, 297.756, 270.250
     - none
   * - tone spur_dbc
     - tt, ss, ff
     - -84.33, -86.00, -77.99
     - -83.87, -85.93, -78.33
     - 0.45 dB at most
   * - tone energy_pj
     - tt, ss, ff
     - 1.3458, 1.0596, 1.6229
     - 1.3506, 1.0580, 1.6308
     - 0.49 % at most
   * - tone static_error_pct
     - tt, ss, ff
     - 0.398, 0.0718, 0.490
     - 0.401, 0.0689, 0.479
     - 0.012 points at most
   * - sampler sndr_db
     - tt, ss, ff
     - 53.617, 39.524, 70.218
     - 53.646, 39.526, 70.091
     - 0.13 dB at most
   * - tracking track_error_pct
     - tt, ss, ff
     - 0.0031997, 8.6298, 1.945e-07
     - 0.0031997, 8.6297, 1.944e-07
     - 0.05 % of the figure at most
   * - sampler_energy energy_fj
     - tt, ss, ff
     - 60.879, 47.564, 73.214
     - 60.907, 47.564, 73.215
     - 0.05 % at most

The sampler benches ran at their decks' own defaults, which are not the sizing's point. The noise is read from capacitance matrices and came out equal to every digit printed. The per-pin charges of the tone bench moved by up to 3 % (bot3 at tt) and their sum, the energy, by up to 0.49 %, more than the 0.3 % that the deck's comment then gave as its resolution. The tone bench was therefore run again at tt and ss before and after the split at reltol 1e-6 with 20 ps steps, the run that comment refers to. There the two schematics gave the same energy within 0.03 % (1.35622 and 1.35588 pJ at tt, 1.05872 and 1.05866 pJ at ss), the same per-pin charges within 0.1 % and the same SNDR within 0.002 dB, so the differences above are the resolution of the deck's own tolerances. At tt that finer run read the energy 0.4 % over the split schematic's and 0.8 % over the earlier one's, and the deck's comment now gives 0.8 %. ``diasc check sampler --corners tt,ss,ff -j 3`` printed the same release events and transient before and after, and the sampler table, made again on the split cell with ``make sampler-table``, moved by at most 0.05 dB at points under 60 dB of SNDR, 0.24 dB from 60 to 70 dB, and up to 1.2 dB in SNDR and 4.2 dB in spur above 70 dB, where the table's own note puts the bench's resolution. No tracking figure above 1e-4 % moved by more than 0.02 %, and no energy by more than 0.11 %. ``make sizing`` wrote the committed sizing again unchanged.

Tone bench
----------

The tone bench (``blocks/dft4/benches/tone.spice``, written by ``make tone-bench``) runs eight 80 ns frames in one transient from the phase timing of the sizing file, with 100 ps edges. Frames 0 and 1 hold static inputs with unequal I and Q, and frames 2 to 7 carry complex on-bin tones at -1 dBFS on bins 1, 2 and 3, each at the start phases 22.5 and 67.5 degrees. The 32 operands are read once a frame in the hold after phi2. After the transient the tone is stopped and the same deck writes the impedance matrices of the 112 nets that no source holds in the eleven states before each event of a frame, from which ``diasc/dft4_noise.py`` takes the capacitance matrices, the covariance of the charges each event freezes and their gains to the outputs. The post script ``python3 -m diasc.tone figures`` prints:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - static_error_pct
     - largest distance of an output of the static frames from the exact DFT of its input, with its sign and no fitted gain, as a share of that output; above 10 % no figure of the bench is printed
   * - sndr_db
     - Eq. 6.22 of the reference thesis for each bin, with one complex gain fitted over its two start phases, the ideal taken at the real sampling instants, and the event noise of the bin added to the error; the worst bin
   * - spur_dbc
     - largest off-bin output over the on-bin output of the noiseless transient, worst tone frame and copy
   * - noise_uv
     - rms noise of the worst bin, Re and Im of one copy together, summed over the events of a frame. It counts the noise that the switch openings freeze and leaves out the live noise of the bottom-plate switches at read-out.
   * - energy_pj
     - vdd times the charge drawn from vdd over one tone frame, plus vdd times the charge each phase source delivers while it is high; a 100 fF load driven like phi1 must read C V^2 within 2 % or no energy is printed

Results on the schematic
------------------------

``signoff sim signoff/dft4.toml tone --corner C --schematic -j 1`` on 2026-12-20 printed the figures below on the schematic of this change. The predictions are those of ``python3 -m diasc explain dft4`` for the same sizing (doc/first_sizing.rst). The three corners ran at once, one core each, and each took about 2 minutes 20 seconds.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     - explain tt
     - ss
     - explain ss
     - ff
     - explain ff
   * - sndr_db (>= 40)
     - 55.73
     - 55.62
     - 52.89
     - 51.08
     - 56.31
     - 56.20
   * - noiseless SNDR, dB
     - 71.86
     -
     - 56.64
     -
     - 80.73
     -
   * - spur_dbc (<= -36)
     - -84.3
     - -69.8 (bound)
     - -86.0
     - -53.1 (bound)
     - -78.0
     - -86.2 (bound)
   * - noise_uv (<= 350)
     - 284.6
     - 287.8
     - 297.8
     - 300.8
     - 270.3
     - 273.4
   * - energy_pj (<= 8)
     - 1.346
     - 1.234
     - 1.060
     - 0.953
     - 1.623
     - 1.488
   * - static_error_pct
     - 0.40
     -
     - 0.07
     -
     - 0.49
     -

Every row but the noise row is met at every corner on the schematic. The bottom-plate switches stay on through read-out, so the thermal noise of each on its bottom-plate net reaches the floating outputs through the MiMs while they are read; noise_uv leaves that noise out, and with it counted the noise row is missed. An earlier run of the same bench without the operating-point guesses on the bottom nets read the same SNDR within 0.05 dB (0.4 dB for the noiseless figure at tt) and the same energy within 0.3 %, and spurs of -88.3 dBc at tt and -79.4 dBc at ff, which shows that spurs below about -80 dBc are the simulator's resolution and not the circuit's. The noise reads 1 % under the flow graph's 4 kT/C_node, because the operand nodes carry the switches' own capacitance besides the MiMs. The energy reads 9 to 11 % over the prediction, which prices the gate charge of the switches and drivers from the switch tables and leaves out the drivers' junction charge and crossover current, as the sampler's energy bench found. The fitted gains fall from 0.995 on bin 1 to 0.989 on bin 3 at tt, a sampling lag of about 0.24 ns that the one gain per bin takes up (DR6). The explain column of the spur row is the sampler's off-bin spur, an upper bound, because with 4 points the sampler's odd harmonics fold onto the tone's own bin.

Halved capacitor
----------------

``tests/faults/mim_halved.patch`` draws the Q- operand of bank 0, copy 1 (``s0_qn1``) with MiMs of half the length. At zero phase that operand holds no signal, and at 22.5 and 67.5 degrees it does (DR4). The flow graph predicts -22.5 dBc at the worst tone frame, and a run of the patched schematic at tt measured -22.8 dBc at bin 1, 67.5 degrees. The static frames find X2 17 to 19 % off the exact DFT first, so the bench prints no figure and the spur row fails. The ``[[fault]]`` entry with fails = "spec:spur" makes sign-off plant it and see that row fail.

Settle bench
------------

The settle bench (``blocks/dft4/benches/settle.spice``, written by ``make settle-bench``) runs four 80 ns frames of static full-scale samples in one transient, with the phase timing of the sizing file and 100 ps edges. Every real part of every sample is at +1 or -1 of V_FS, so each input wire sits at V_CM + V_FS/2 or V_CM - V_FS/2.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Frame
     - x0, x1, x2, x3
     - Shares at opposite full scale
   * - 0
     - 1+j, -1-j, 1+j, -1-j
     - the a1 and b1 shares of phi1, the X0 shares of phi2
   * - 1
     - -1-j, -1-j, -1-j, -1-j
     - the a1 and b1 shares of phi1, the X2 shares of phi2
   * - 2
     - 1-j, 1-j, -1+j, -1+j
     - the a0 and b0 shares of phi1, half of the X1 and X3 shares of phi2
   * - 3
     - -1+j, 1-j, 1-j, -1+j
     - the a0 and b0 shares of phi1, the other half of the X1 and X3 shares

Each of the 32 processing switches finds its two operands at opposite full scale in at least one frame (design review DR8), and no three of the four frames do that for all of them. Every operand is preset to the opposite full scale of the level its bank samples, by an ideal bench switch that closes for 3 ns in the read-out of the frame before and opens 1 ns before tracking begins, so every operand tracks from the opposite full scale (design review SR2). Bank 0 does so for the planned 5 ns, and bank 0 tracks each of its wires up in one frame and down in another. The bench drives and reads only nets of dft4's top level: the inputs, the phase pins and the operands.

The deck writes every operand on a 50 ps grid, and the post script ``python3 -m diasc.settle figures`` reads three operations from it:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - track_error_pct
     - largest shortfall of an operand of bank 0 from its level, read with the bottom plates grounded again before phi1 against the operand of bank 2 that sampled the same level, in % of V_FS. Bank 2's last input step comes 9 ns before it samples, 4 ns more than bank 0 tracks, and its held value carries the same injection as bank 0's.
   * - phi1_error_pct, phi2_error_pct
     - largest half difference of the two nets of a processing switch 50 ps before its phase starts to fall, before the wire swap, in % of V_FS
   * - error_pct
     - the largest of the three; a line of the run names the operation, its nets and its frame

The transient runs at reltol 1e-6, as the sampler's tracking bench does. When a switch does not find its operands at least 90 % of V_FS apart as its pattern's phase begins, or a reference operand lies more than 5 % of V_FS off its level, the bench prints no figure and the row fails.

``signoff sim signoff/dft4.toml settle --corner C --schematic`` printed the figures below on 2026-12-20 (about 40 s a corner on one core). The row holds at ss only.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (% of V_FS)
     - tt
     - ss
     - ff
   * - track_error_pct
     - 0.00060
     - 0.0542
     - 0.0017
   * - phi1_error_pct
     - 4.3e-7
     - 0.00058
     - 5.5e-8
   * - phi2_error_pct
     - 3.8e-6
     - 0.00062
     - 1.6e-6
   * - error_pct (<= 0.2 at ss)
     - 0.00060
     - 0.0542
     - 0.0017

The worst operation at ss is the tracking of bank 0, 0.054 % of V_FS for s0_in2 tracking up to V_CM + V_FS/2 in frame 1. At tt and ff the model leaves under 1e-6 % after tracking, and the figures of 0.0006 % and 0.0017 % are an offset between the held values of banks 0 and 2 of 1 to 3.4 uV, the same in both directions.

The held comparison was checked once against a reading across the copy, v(in) - (v(top) - v(bottom)) as bot0 starts to fall, which on the schematic of that day reached the bottom-plate net inside the sampler cell and so is not part of the committed bench. At ss that reading gave 0.0594 % for every upward step, against 0.0542 % from the held values, because the bottom-plate switch opens partway through its 100 ps edge and the copy tracks until then. The sampler table gives 0.0577 % at the sized point with the reading across the copy.

Monte Carlo bench
-----------------

The Monte Carlo deck (``blocks/dft4/benches/mc.spice``, written by ``make tone-bench``) holds the three tone frames at 22.5 degrees, on bins 1, 2 and 3, with the tone bench's timing, sources and options, and no static frame, energy or event matrix (design review DR5). Its post script ``python3 -m diasc.tone mc`` prints spur_1_dbc to spur_3_dbc and their worst, spur_dbc, each the largest off-bin output over the on-bin output of the worse copy. Sign-off runs it for the spur_mc row in 30 mismatch samples at tt. In the sign-off run of 2026-12-20 the 30 samples read a median of -60.3 dBc and a worst of -56.8 dBc against the -36 dBc row. Each sample took about 14 s on one core.

The 30 samples were split once by rerunning each of them with the MiM mismatch set to zero (``.param sw_mm_cmim=0``) and again with the nfet_01v8 and pfet_01v8 threshold mismatch set to zero, the other draws of the seed unchanged. The capacitors alone gave a median of -70.6 dBc and a worst of -63.1 dBc, as the model's capacitor mismatch does (-70.1 and -63.1 dBc over 400 draws of budget.mismatch_spurs). The transistors alone gave a median of -61.0 dBc and a worst of -57.0 dBc, above the capacitors in 29 of 30 samples, and the powers of the two parts added to within 0.1 dB on average. Keeping one group of devices mismatched at a time, the top-plate sampling gates alone gave -58.0 dBc in a sample where all transistors gave -58.3 dBc, the bottom-plate switches -75.9 dBc and the processing gates -86.3 dBc. Of that error power 71 % is an offset of about 87 uV rms per operand set at sampling, about 7 uV for each mV of the sampling nfet's threshold shift, and the rest grows with the tone's frequency as a sampling time-constant mismatch of about 2.8 ps rms would. The model does not yet hold the sampling gates' mismatch (doc/dft4_check.rst).

Quarter-width switch
--------------------

``tests/faults/switch_quarter.patch`` draws the phi1 switch between s0_ip1 and s2_ip1 at a quarter of its width, 0.105/0.21 um in place of 0.42/0.84 um, with fails = "spec:settling". The first sizing's processing gates are the kit's least width, and the kit's nfet_01v8 and pfet_01v8 have no model bin under 0.42 um, so ngspice stops with "could not find a valid modelname" and the planted settle run gives no figure. Sign-off counts that as no catch, and the fault stays a listed miss (design review DR7). A gate of four times the resistance would have been caught: the model gives 2.34 % of V_FS at ss after the 16.4 ns of phi1 with the two bottom-plate switches in the loop, against 0.0004 % for the drawn gate and the 0.2 % row. The decision is made again when the search lands, and no switch is widened and no phase shortened to catch the fault.

Mismatch at the slow corner
---------------------------

The spur_mc row is held at tt. ``diasc check dft4 --mc 30 --seed 7`` also runs the 30 samples at ss and ff, and at ss one sample (70005) read -32.0 dBc on bin 2, past the -36 dBc row. In that sample the phi1 share of s0_ip2 with s2_in2 is left 4.7 % of V_FS short at the end of phi1 (the settle bench at ss with the same seed), which the model gives for a gate of about five times its nominal resistance. The first sizing's processing gates are the least width and leave about 12 time constants at ss, so a threshold drawn a few sigma high on a 0.42 um nfet, whose pfet barely conducts at V_CM = 0.5 V and 1.6 V, uses up the margin. Sign-off does not see this, because the row's samples run at tt, and the settling row is held without mismatch. The search of step 7 must bound the settling of the processing gates with their threshold mismatch at ss.
