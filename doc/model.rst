Model library
=============

The sizing, explanation and checks of diasc rest on a library of small functions in ``diasc/``, one per charge-domain operation or error term. Each function is named after its physics and its docstring cites the reference thesis (Passive Switched-Capacitor based Filter Design, Optimization, and Calibration for Sensing Applications) by section and equation. Units are SI: volts, farads, ohms, seconds, joules and kelvin. Widths read from the switch tables are in micrometres, as in the kit. Every function refuses a value outside its domain with a ``ValueError`` that names the argument.

Operations
----------

``diasc.operations`` gives the settled result of each operation.

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - Function
     - Result
     - Reference thesis
   * - ``charge_share``
     - common voltage of any set of shorted capacitors
     - Eq. 4.5
   * - ``share``, ``weighted_share``
     - two-point share of equal or unequal capacitors
     - Eq. 3.1, 3.2
   * - ``multiply_factor``, ``multiply``
     - m = C / (C + C_s) and m V_a0 + (1 - m) V_s0
     - Eq. 3.3
   * - ``share_and_multiply_factor``, ``share_and_multiply``
     - m = 2C / (2C + C_s) and m (V_a0 + V_b0) / 2 + (1 - m) V_s0
     - Eq. 3.5
   * - ``stealing_capacitance``
     - C_s that gives a wanted m
     - inverse of Eq. 3.3 and 3.5

Noise
-----

``diasc.noise`` holds the closed forms of chapter 5 and one general form. ``share_noise_covariance`` returns the covariance of the node voltages after any set of capacitors has been shorted and has settled. Once settled, the node charges follow the Boltzmann distribution under the one constraint the switches keep, the total charge, so the processing part is kT (C^-1 - 1 1^T / C_total). The noise already on the capacitors (input and reset noise) reaches every node through the settled mean with weight C_i / C_total. The closed forms below are entries of this matrix, and the cascade noise of a transform will be built on it.

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - Function
     - Result
     - Reference thesis
   * - ``sampled_noise``
     - kT/C
     - Eq. 5.1
   * - ``share_processing_noise``
     - 1/2 kT/C per copy, correlation -1
     - Eq. 5.3, 5.4
   * - ``weighted_share_processing_noise``, ``multiply_processing_noise``
     - C_B / (C_A + C_B) kT/C_A on A and the mirror on B
     - Eq. 5.5, section 5.2.2
   * - ``share_and_multiply_transfer``
     - the three noise transfer functions of one switch
     - Eq. 5.12 to 5.14
   * - ``share_and_multiply_source_noise``
     - one switch's variance on A, B and S, in kT/C
     - Eq. 5.16 to 5.18
   * - ``share_and_multiply_processing_noise``
     - (1 - m/2) kT/C per copy, m kT/C_s on the stealing capacitor, and the correlations
     - Eq. 5.19, 5.20
   * - ``share_input_noise``, ``share_and_multiply_input_noise``
     - noise of the inputs carried to the result
     - Eq. 5.21, 5.22, 5.24
   * - ``reset_noise``
     - (1 - m)^2 kT/C_s
     - Eq. 5.23
   * - ``total_noise``
     - sum of events at different times
     - Eq. 5.31
   * - ``copy_correlation``
     - correlation of the two copies with processing, reset and input noise
     - section 5.4
   * - ``averaged_copies_noise``
     - variance of the mean of two copies
     - Eq. 5.34 to 5.36
   * - ``noise_table``
     - a row of Table 5.1
     - Table 5.1
   * - ``copy_correlation_printed``, ``steal_correlation_printed``
     - the printed forms of the correlations
     - Eq. 5.26, 5.27, 5.29, 5.30

The printed correlations are kept for reference and are not used by the tool. Eq. 5.25 forms each covariance from the products of the rms contributions of the two switches, which equals the cross-integral of two transfer functions only where the two have the same shape. Eq. 5.12 and 5.13 do not, so the printed forms read more negative than the network gives except at m = 1. At m = 0.5 the copy correlation of the processing noise is -0.458 as printed and -0.333 from the network. The printed Eq. 5.30 gives -1 at m = 1, where a share of two inputs sampled with kT/C each leaves two uncorrelated copies. Table 6.1 lists -0.29 for its stage 3 at m = 0.541, which is Eq. 5.29 as printed; the network gives -0.171. One cell of Table 5.1, the multiply's stealing capacitor with reset noise, reads 1 - m^2 kT/C_s. The processing noise m kT/C_s and the reset noise (1 - m)^2 kT/C_s add to 1 - m + m^2, which is also what the total column of that row needs.

The network's figures were checked by a second computation: ``tests/test_noise_transfer.py`` integrates 4kTR times each transfer function of Eq. 5.12 to 5.14 and each cross-product over frequency and meets Eq. 5.16 to 5.20 and the correlations -m / (2 - m) and -sqrt((1 - m) / (2 - m)) within 1e-5 at m = 0.2, 0.5, 0.707 and 0.95.

Clock feedthrough, charge injection and sampling
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - Function
     - Result
     - Source
   * - ``feedthrough.feedthrough_step``, ``feedthrough_charge``
     - V_dd C_ov / (C + C_ov) and the charge of one edge
     - Eq. 4.1, section 4.2.1
   * - ``feedthrough.share_feedthrough``, ``share_feedthrough_residual``
     - operands after a share of C_1 and C_2 with both edges
     - Eq. 4.2
   * - ``feedthrough.share_and_multiply_feedthrough``, ``share_and_multiply_feedthrough_residual``
     - operands and stealing capacitor after a share-and-multiply
     - Eq. 4.3 and its general form
   * - ``injection.channel_charge``, ``tgate_channel_charge``
     - (V_G - V_t - V_out) C_ch of the nfet, and the signed sum with the pfet's holes
     - Eq. 4.4
   * - ``injection.injection_split``, ``share_injection``
     - split of the channel charge and the steps it leaves
     - sections 4.3.1, 6.4.6, the sampling lecture
   * - ``injection.pseudo_differential_injection``
     - common and differential step of the + and - halves
     - section 6.4.6
   * - ``injection.absorption_residual``
     - unequal absorption left after n time constants
     - section 6.4.6
   * - ``sampling.slow_gating``, ``fast_gating``
     - gain error and offset of a sampling switch
     - the sampling lecture, charge injection and clock feedthrough
   * - ``sampling.jitter_snr``
     - 1 / (omega sigma_t)^2
     - the sampling lecture, clock jitter

A transmission gate's pfet gate falls while its nfet gate rises, so its net overlap is C_ov,n - C_ov,p and the feedthrough functions accept a negative overlap. With equal operands and a small overlap, Eq. 4.3 leaves dQ (2C - C_s) / (C (2C + C_s)) on each operand of a share-and-multiply. That vanishes at C_s = 2C (m = 1/2), where each switch sees equal capacitance on both sides, and not at C_s = C as the text of section 4.2.3 states.

The lecture's examples are recomputed from their stated inputs by ``tests/test_sampling.py``: -0.2 % and -0.9 mV for slow gating, +2 % and -30.6 mV for fast gating, and 34.5 dB for 10 MHz sampled with 300 ps of jitter.

Capacitor mismatch
------------------

``diasc.mismatch`` gives each exact form with its first-order form.

.. list-table::
   :header-rows: 1
   :widths: 44 36 20

   * - Function
     - Result
     - Reference thesis
   * - ``share_mismatch``, ``share_mismatch_first_order``
     - share of C and C + dC
     - Eq. 4.7, 4.8
   * - ``multiply_mismatch``, ``multiply_mismatch_first_order``
     - m' of a multiply
     - Eq. 4.9, 4.10
   * - ``share_and_multiply_mismatch``, ``share_and_multiply_mismatch_first_order``
     - m' with operand and stealing capacitor errors
     - Eq. 4.13, 4.14, 4.16 to 4.18

Eq. 4.8 prints the error term with V_1 - V_2. Expanding Eq. 4.7 with dC = C_2 - C_1 gives V_2 - V_1, since the larger capacitor pulls the result towards its own voltage, and the library uses that sense.

Switch tables
-------------

The settling and energy models read the switches from tables of the kit, one file a corner in ``diasc/tables/``. Each holds sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at L = 0.15 um with the drain and source geometry that xschem writes, at the corner's own supply, which drives every switch gate at that corner. The nfet's gate is at V_G and its body at ground, and the pfet's gate is at ground and its body at V_G, as in a transmission gate that is on.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Grid
   * - conductance G(V_S, V_D)
     - V_S and V_D from 0 to V_G in 50 mV steps, the chord I / (V_D - V_S) off the diagonal and the small-signal conductance on it
   * - gate charge
     - the charge drawn from V_G as the gate rises from 0 to V_G over a channel at V_ch, V_ch from 0 to V_G in 100 mV steps
   * - terminal charge
     - the charge that source and drain take together in the same edge, on the same grid; it is negative for both devices
   * - widths
     - 39 from 0.42 to 30 um, dense where the kit's binned models bend, each bin edge (0.55, 1, 3, 5 and 7 um) held on it and 2 nm above it
   * - corners
     - tt at 1.8 V and 25 C, ss at 1.6 V and 100 C, ff at 1.95 V and -40 C, as the locked corners give them

``diasc.switch_tables.load_switch_table(corner)`` reads one file, and its ``conductance``, ``tgate_resistance``, ``gate_charge`` and ``terminal_charge`` interpolate linearly in width and bilinearly in (V_S, V_D) on the logarithm of the conductance, since a device near threshold changes exponentially over one step. A request at another supply, width, length or voltage than the file holds is an error, and so is a missing, garbled or truncated file: nothing is extrapolated.

``python3 kit/switch_tables.py`` writes the files. It runs the bench ``kit/switch_tables.spice`` at each corner through ``signoff sim``, so that models, temperature and corner are sign-off's, checks every value it reads, and reads the new files back through the loader before it replaces the old ones. The bench ``kit/switch_check.spice`` is the second simulation. It measures the chord resistance of a minimum T-gate and of one with W_n = 2.3 um and W_p = 4.6 um, off the grid in width and voltage, at six voltage pairs at ss. In the run of ``tests/test_switch_tables.py`` on 2026-12-19 the tables came within 0.57 % of it, against a bound of 2 %. When the tables were made, interpolation in width was measured within 0.91 % of direct ngspice runs at 1/4, 1/2 and 3/4 of every width interval, and interpolation in voltage within 1.6 % of a 10 mV grid for T-gates of 0.42, 1 and 5 um.

The terminal charge gives the clock feedthrough of a transmission gate. A rising edge takes T_n on the nfet and the opposite of T_p on the pfet, whose gate falls, so it puts T_p - T_n on the two nets it joins, and with fast gating half of that reaches each net. Eq. 4.2 and 4.3 then hold with an overlap of (T_p - T_n) / 2 V_G, which at 0.5 V and tt is +0.26 fF for the 1/2 um gate of the share cells and at 1.3 V is -0.25 fF, where the pfet leads. The second simulation of this figure is the feedthrough bench of ``diasc check`` (see the cell checks), and a hand check in ``tests/test_switch_tables.py`` holds the nfet's overlap and channel charge to 2 C_ov V_G and C_ox W L V_ov within bounds that a factor of 2 falls outside.

Settling and the wire swap
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 36 44 20

   * - Function
     - Result
     - Reference thesis
   * - ``settling.share_settling``, ``share_time_constant``
     - both operands of a share at time t, tau_d = R C / 2
     - Eq. 4.19
   * - ``settling.weighted_share_settling``
     - share of unequal capacitors
     - Eq. 4.20
   * - ``settling.multiply_settling``
     - operand and stealing capacitor of a multiply
     - Eq. 4.21
   * - ``settling.share_and_multiply_settling``, ``share_and_multiply_time_constants``
     - two-switch share-and-multiply, tau_s = R C (1 - m), tau_d = R C
     - Eq. 4.22, 4.23
   * - ``settling.copy_error``, ``swap_ratio``, ``swapped_copies``
     - inter-copy error without and with the output-copy wire swap
     - Eq. 6.11, 6.13 to 6.15
   * - ``settling.iterative_share``
     - share with R(V_a, V_b), one exponential step at a time
     - Eq. 4.30
   * - ``settling.iterative_share_and_multiply``
     - share-and-multiply with R(V_a, V_s) and R(V_b, V_s)
     - Eq. 4.31, 4.32
   * - ``settling.iterative_tracking``
     - a capacitor tracking a fixed input through R(V_in, V)
     - Eq. 4.30 for one capacitor
   * - ``settling.effective_time_constants``
     - tau_s,eff and tau_d,eff from the voltages at time t
     - Eq. 4.34
   * - ``settling.solve_share``, ``solve_share_and_multiply``, ``solve_tracking``
     - direct solution of the differential equations with SciPy
     - Eq. 3.2, 3.6
   * - ``settling.settling_error``, ``time_constants_needed``
     - half the inter-copy difference over V_FS, and ln(1/error)
     - section 4.5

The iterative forms hold the switch resistance at its value at the start of each of a fixed number of steps (400 unless told). With a minimum T-gate at ss from the switch tables and 180 fF operands, they came within 0.5 % of the error of the direct solution for a share, a share-and-multiply (m = 0.6) and a tracking step at V_CM of 0.5, 0.8 and 1.1 V in a run on 2026-12-19, and ``tests/test_settling.py`` holds them to 2 %; at 0.8 V the error of a 0.3 V step after 5.5 time constants of R(V_CM) is about two thirds of the closed form, because the operands away from mid-rail see a faster switch. For a share-and-multiply each step applies the exact solution of the network that the two held resistances make, whose two time constants are tau_s and tau_d of Eq. 4.31. The step keeps the total charge. Eq. 4.32 as printed applies the factor m to the operands' mean on every step, which is right only while the stealing capacitor is at its reset value, that is on the first step.

The wire swap pairs a+ with b- and b+ with a-, so the errors of the two halves subtract, and Eq. 6.15 gives the ratio of the swapped to the plain error as a hyperbolic tangent of magnitude below one. ``tests/test_settling.py`` sweeps unequal time constants of the two halves over a 13 by 13 grid and finds the swapped error never larger than the plain one.

In dft4 the bottom plates stay grounded through phi1 and phi2, so the current of a share returns through the bottom-plate switches of both operands. ``budget.share_resistance`` therefore adds twice the resistance of the bottom-plate switch at 0 V, from the switch tables, to the transmission gate's R(V_a, V_b). Without it the settle bench of dft4 read the shares 29 % (ss) to 62 % (ff) over the model in error at the time the model gave 0.2 % of V_FS. With it the bench reads 8 to 12 % over, and with the node capacitance of the tone bench's capacitance matrix, 2.4 % more than the MiMs, 0 to 4 % under (doc/dft4_check.rst). For the first sizing's 4 um bottom-plate switch this is 0.3 to 0.6 kohm beside 2.7 to 11.7 kohm of the processing gate at V_CM.

The swap leaves nothing to measure while the two halves see the same voltages. The settle bench drives purely differential patterns around V_CM, where the + half shares (V_CM + V_FS/2, V_CM - V_FS/2) and the - half the same pair the other way round, so tau+ = tau- and Eq. 6.14 gives no swapped error. Holding Eq. 6.15 to ngspice needs a pattern with a common-mode step, which is not built.

Switch energy
-------------

.. list-table::
   :header-rows: 1
   :widths: 36 44 20

   * - Function
     - Result
     - Reference thesis
   * - ``energy.switch_energy_at_constant_resistance``
     - V_dd^2 / (V_dd - (V_t + V_CM))^p
     - Eq. 6.16
   * - ``energy.optimum_supply``
     - 2 / (2 - p) (V_t + V_CM)
     - section 6.5.2
   * - ``energy.resistance_exponent``
     - p fitted to resistances at several supplies
     - section 6.5.2, footnote on the triode fit
   * - ``energy.switch_cycle_energy``
     - supply voltage times the gate charge drawn over one on-off cycle
     - the project's energy definition
   * - ``energy.width_for_time_constant``, ``tgate_for_settling``
     - narrowest switch for a settling target, and its energy from the switch tables
     - section 6.5.2

Corner reduction
----------------

``diasc.corners.worst_corner`` reduces a figure over the corners to its worst value: the least SNDR, and the greatest spur, noise, settling error and energy. Every corner asked for must carry a finite number. A tie goes to the corner listed first, so the result does not depend on the order in which the corners were simulated. The fault ``tests/faults/worst_corner.patch`` makes it return the best corner, and its ``[[fault]]`` entry in ``signoff/dft4.toml`` runs ``tests/test_corners.py``, which must then fail.

Flow graph
----------

``diasc.flowgraph`` describes a transform as a list of operations on named capacitors, in the order they happen. Each capacitor is named after the net of its top plate, has a size in unit capacitors and is of kind operand or steal. Voltages are deviations from V_CM. A real differential value x is held as +x/2 on the p capacitor and -x/2 on the n capacitor, and a complex sample is x_n = (v_ip - v_in) + j (v_qp - v_qn). The shares treat every bottom plate as grounded, as it is from the release of its bank to the end of the frame. The bottom plate is grounded through its switch, whose thermal noise reaches the floating outputs through the MiMs while they are read, and the model's noise figures leave that noise out. An 8-point transform or a charge-sharing filter is another graph of the same operations.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Operation
     - Result
     - Noise left
   * - ``sample(capacitor, wire, bottom, phase)``
     - the capacitor tracks one input half and is released
     - kT/C, independent between copies
   * - ``share(first, second, phase)``
     - both end at (C_a v_a + C_b v_b) / (C_a + C_b)
     - kT (diag(1/C) - 1/C_total) on the pair
   * - ``reset(steal, phase)``
     - the stealing capacitor goes to V_CM
     - kT/C_s
   * - ``share_and_multiply(first, second, steal, phase)``
     - the two operands and the reset stealing capacitor are shorted, m = 2C / (2C + C_s)
     - kT (diag(1/C) - 1/C_total) on the three
   * - ``average(name, first, second)``
     - a new node read as the mean of two nodes, which keep their values
     - none

A stage is a run of operations of one phase, and a capacitor takes part in at most one operation of a stage. A stealing capacitor is spent by its share-and-multiply and must be reset before it is used again. A bottom net serves the copies of one input wire of one bank. An operation on a missing or empty capacitor, a capacitor shared with itself, a bad wire or a size that is not positive raises ``GraphError`` (a ``ValueError``), whose message begins with the operation, for example ``phi1 share s0_ip1 with s0_ip1:``.

``ComplexBuilder`` works on complex quantities, each held by two copies of four capacitors (re p, re n, im p, im n). A butterfly of one copy of A with one copy of B, seen through a wire map, emits four shares or share-and-multiplies, slot by slot. The result takes the output-copy wire swap of Eq. 6.13, so copy 1 holds the p capacitors of A's side and the n capacitors of B's side, and copy 2 the opposite. A butterfly destroys the operand copies it uses, and a destroyed copy used again is a ``GraphError``. A wire map takes each new slot from an old one, and any permutation of the four slots can be given.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Wire map
     - new re p
     - new re n
     - new im p
     - new im n
   * - ``NEGATE``
     - re n
     - re p
     - im n
     - im p
   * - ``MINUS_J``
     - im p
     - im n
     - re n
     - re p
   * - ``PLUS_J``
     - im n
     - im p
     - re p
     - re n

Every figure below is derived from the one graph. Capacitances are given in F by capacitor name, and every capacitor must be named. Without them the nominal sizes give the ideal map.

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - Method
     - Result
     - Reference thesis
   * - ``input_map``
     - real map from the 4N input halves to every node voltage
     -
   * - ``stage_matrices``
     - each stage as v' = S v + U u, so S_i + E_i with actual capacitances
     - Appendix B.1
   * - ``widely_linear``
     - X = A x + B conj(x) of one output copy, B being zero for a right graph
     -
   * - ``linear_error``
     - the actual map F' and dF = F' - F, exact
     - Appendix B.1
   * - ``spur_dbc``
     - largest off-bin output over the on-bin output for an on-bin complex tone with a start phase
     -
   * - ``covariances``
     - covariance of every node after every operation, Cov' = T Cov T^T + N
     - section 6.4.1, Table 5.1
   * - ``bin_noise``, ``noise``
     - variance of one output copy, Re = v(re p) - v(re n) and Im together, or of any read-out
     -
   * - ``bin_noise_by_event``, ``noise_by_event``
     - the noise each operation leaves, carried to the read-out, which adds up to the total
     - Eq. B.2
   * - ``average_copies``
     - mean of two output copies read as a further copy
     - Eq. 5.34 to 5.36
   * - ``switches``
     - name, kind, two nets and phase of every switch
     -
   * - ``operand_pairs``
     - the operands of every share by stage, for common-centroid placement
     -

``dft_deviations(graph)`` compares the ideal map with the exact DFT divided by N and returns the bins whose direct gains depart from it or whose conjugate gains are not zero.

``dft4()`` builds the proving block. Sample n is taken on bank n in phase sample. Stage 1 (phi1) forms a0 and b0 from copy 1 and a1 and b1 from copy 2 with x2 or x3 negated. Stage 2 (phi2) forms X0 and X2 from copy 1 and copy 2 of a0 and b0, and X1 and X3 from copy 1 and copy 2 of a1 and b1. X3 is drawn as a1 - (-j b1), which is the +j crossing, so a -j drawn as a plain exchange of Re and Im is found on bins 1 and 3 (design review DR1).

.. list-table::
   :header-rows: 1
   :widths: 24 44 32

   * - Item
     - Name (example)
     - Count
   * - operand capacitor
     - s{n}_{wire}{copy} (s0_ip1), wire ip, in, qp or qn
     - 32, of 2 units each
   * - bottom net
     - bot{n}_{wire} (bot0_ip)
     - 16
   * - sampling switch
     - sample_s0_ip1, between s0_ip1 and in_ip, phase smp0
     - 32
   * - bottom-plate switch
     - bottom_bot0_ip, between bot0_ip and vss, phase bot0
     - 16
   * - processing switch
     - phi1_s0_ip1_s2_ip1, between two operand capacitors, phase phi1 or phi2
     - 32, 16 per stage
   * - output
     - bin k, copy 1 and copy 2, each with its re p, re n, im p and im n capacitors
     - 8

With equal operand capacitors every node carries kT/C after every stage, and one copy of a bin carries 4 kT/C, of which kT/C comes from sampling, kT/C from phi1 and 2 kT/C from phi2. At ss (373.15 K) with 180 fF operand capacitors that is 338 uV rms. The mean of the two copies of a bin carries 2 kT/C, because the phi2 processing noise of the two copies cancels. ``tests/test_flowgraph.py`` holds these figures to 1e-9 and recomputes the share and share-and-multiply rows of Table 5.1 through small graphs.
