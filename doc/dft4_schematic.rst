dft4 schematic
==============

The dft4 schematic is written by ``diasc/schematic.py`` from the flow graph of ``diasc.flowgraph.dft4()`` and the committed sizing (``make dft4-schematic``), and xschem netlists it like any other schematic. It holds 16 sampler cells, one for each input wire of each bank (``xs{n}_{wire}``), and 32 tgate cells, one for each processing switch of the graph's switch list, each a transmission gate with its own inverter driver between the two operand nets it shares on phi1 or phi2. Every size is written as a number from the sizing file. ``tests/test_schematic.py`` regenerates the views and holds the netlist to the switch list, the pins and the sizes.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Pin
     - Direction
     - Function
   * - in_ip, in_in, in_qp, in_qn
     - input
     - I and Q inputs, pseudo-differential around V_CM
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
     - rms noise of the worst bin, Re and Im of one copy together, summed over the events of a frame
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

Every row is met at every corner on the schematic. An earlier run of the same bench without the operating-point guesses on the bottom nets read the same SNDR within 0.05 dB (0.4 dB for the noiseless figure at tt) and the same energy within 0.3 %, and spurs of -88.3 dBc at tt and -79.4 dBc at ff, which shows that spurs below about -80 dBc are the simulator's resolution and not the circuit's. The noise reads 1 % under the flow graph's 4 kT/C_node, because the operand nodes carry the switches' own capacitance besides the MiMs. The energy reads 9 to 11 % over the prediction, which prices the gate charge of the switches and drivers from the switch tables and leaves out the drivers' junction charge and crossover current, as the sampler's energy bench found. The fitted gains fall from 0.995 on bin 1 to 0.989 on bin 3 at tt, a sampling lag of about 0.24 ns that the one gain per bin takes up (DR6). The explain column of the spur row is the sampler's off-bin spur, an upper bound, because with 4 points the sampler's odd harmonics fold onto the tone's own bin.

Halved capacitor
----------------

``tests/faults/mim_halved.patch`` draws the Q- operand of bank 0, copy 1 (``s0_qn1``) with MiMs of half the length. At zero phase that operand holds no signal, and at 22.5 and 67.5 degrees it does (DR4). The flow graph predicts -22.5 dBc at the worst tone frame, and a run of the patched schematic at tt measured -22.8 dBc at bin 1, 67.5 degrees. The static frames find X2 17 to 19 % off the exact DFT first, so the bench prints no figure and the spur row fails. The ``[[fault]]`` entry with fails = "spec:spur" makes sign-off plant it and see that row fail.
