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

The tables below are the output of ``diasc check share2u -j 3``, ``diasc check sharemul -j 3`` and ``diasc check share2 -j 4`` at tt, ss and ff, run on 2026-12-20 on the sources of commit f178bed. Every figure passed: 18 of share2u, 54 of sharemul and 39 of share2. Noise rows are variances in uV^2. The sharemul run took 77 s and the share2 run 192 s on 4 cores, most of it the three trnoise transients.

share2u
~~~~~~~

::

   cell      cnr bench             figure                               unit    predicted   simulated  tolerance      verdict
   share2u   tt  feedthrough       residual a at 0.5 V                  mV        -0.8769     -0.8464  20 % or 0.1 mV pass
   share2u   tt  feedthrough       residual b at 0.5 V                  mV         0.4384      0.4253  20 % or 0.1 mV pass
   share2u   tt  feedthrough       residual a at 0.9 V                  mV        -0.2027     -0.1919  20 % or 0.1 mV pass
   share2u   tt  feedthrough       residual b at 0.9 V                  mV         0.1013      0.0964  20 % or 0.1 mV pass
   share2u   tt  feedthrough       residual a at 1.3 V                  mV         0.8206       0.848  20 % or 0.1 mV pass
   share2u   tt  feedthrough       residual b at 1.3 V                  mV        -0.4103      -0.426  20 % or 0.1 mV pass
   share2u   ss  feedthrough       residual a at 0.5 V                  mV        -0.5384     -0.5242  20 % or 0.1 mV pass
   share2u   ss  feedthrough       residual b at 0.5 V                  mV         0.2692      0.2634  20 % or 0.1 mV pass
   share2u   ss  feedthrough       residual a at 0.9 V                  mV         0.1354      0.1461  20 % or 0.1 mV pass
   share2u   ss  feedthrough       residual b at 0.9 V                  mV       -0.06772     -0.0733  20 % or 0.1 mV pass
   share2u   ss  feedthrough       residual a at 1.3 V                  mV          1.026       1.041  20 % or 0.1 mV pass
   share2u   ss  feedthrough       residual b at 1.3 V                  mV        -0.5128      -0.523  20 % or 0.1 mV pass
   share2u   ff  feedthrough       residual a at 0.5 V                  mV         -1.241      -1.164  20 % or 0.1 mV pass
   share2u   ff  feedthrough       residual b at 0.5 V                  mV         0.6207      0.5852  20 % or 0.1 mV pass
   share2u   ff  feedthrough       residual a at 0.9 V                  mV        -0.5867     -0.5742  20 % or 0.1 mV pass
   share2u   ff  feedthrough       residual b at 0.9 V                  mV         0.2934      0.2885  20 % or 0.1 mV pass
   share2u   ff  feedthrough       residual a at 1.3 V                  mV         0.6228       0.665  20 % or 0.1 mV pass
   share2u   ff  feedthrough       residual b at 1.3 V                  mV        -0.3114      -0.334  20 % or 0.1 mV pass

   worst feedthrough: residual a at 1.3 V at ff, 0.0422 mV off where 0.125 is allowed (feedthrough/ff)
   18 figures, 18 pass, 0 fail, 0 runs could not be read

sharemul
~~~~~~~~

::

   cell      cnr bench             figure                               unit    predicted   simulated  tolerance      verdict
   sharemul  tt  sharemul_noise    reset release, steal, Eq. 5.1        uV^2    2.292e+04   2.246e+04  5 %            pass
   sharemul  tt  sharemul_noise    share release, operand, Eq. 5.19     uV^2    1.528e+04   1.527e+04  5 %            pass
   sharemul  tt  sharemul_noise    share release, copy difference       uV^2    4.585e+04    4.53e+04  5 %            pass
   sharemul  tt  sharemul_noise    share release, steal, Eq. 5.20       uV^2    1.528e+04   1.513e+04  5 %            pass
   sharemul  tt  feedthrough       residual a at 0.5 V                  mV         0.8775      0.8142  20 % or 0.1 mV pass
   sharemul  tt  feedthrough       residual b at 0.5 V                  mV         0.8775      0.8142  20 % or 0.1 mV pass
   sharemul  tt  feedthrough       residual s at 0.5 V                  mV         -1.755      -1.599  20 % or 0.1 mV pass
   sharemul  tt  feedthrough       residual a at 0.9 V                  mV         0.2027      0.1813  20 % or 0.1 mV pass
   sharemul  tt  feedthrough       residual b at 0.9 V                  mV         0.2027      0.1813  20 % or 0.1 mV pass
   sharemul  tt  feedthrough       residual s at 0.9 V                  mV        -0.4054     -0.3559  20 % or 0.1 mV pass
   sharemul  tt  feedthrough       residual a at 1.3 V                  mV        -0.8201      -0.866  20 % or 0.1 mV pass
   sharemul  tt  feedthrough       residual b at 1.3 V                  mV        -0.8201      -0.866  20 % or 0.1 mV pass
   sharemul  tt  feedthrough       residual s at 1.3 V                  mV           1.64       1.699  20 % or 0.1 mV pass
   sharemul  tt  settling          error at 0.306 V after 0.977 ns      %          0.2344      0.2442  25 %           pass
   sharemul  tt  settling          error at 0.559 V after 1.54 ns       %          0.2334       0.245  25 %           pass
   sharemul  tt  settling          error at 0.815 V after 4.49 ns       %          0.2221      0.2359  25 %           pass
   sharemul  tt  settling          error at 1.04 V after 8.59 ns        %          0.2113      0.2251  25 %           pass
   sharemul  tt  settling          error at 1.29 V after 3.41 ns        %          0.2246      0.2409  25 %           pass
   sharemul  ss  sharemul_noise    reset release, steal, Eq. 5.1        uV^2    2.502e+04   2.425e+04  5 %            pass
   sharemul  ss  sharemul_noise    share release, operand, Eq. 5.19     uV^2    1.668e+04   1.665e+04  5 %            pass
   sharemul  ss  sharemul_noise    share release, copy difference       uV^2    5.004e+04   4.942e+04  5 %            pass
   sharemul  ss  sharemul_noise    share release, steal, Eq. 5.20       uV^2    1.668e+04   1.654e+04  5 %            pass
   sharemul  ss  feedthrough       residual a at 0.5 V                  mV         0.5387      0.5115  20 % or 0.1 mV pass
   sharemul  ss  feedthrough       residual b at 0.5 V                  mV         0.5387      0.5115  20 % or 0.1 mV pass
   sharemul  ss  feedthrough       residual s at 0.5 V                  mV         -1.077      -1.004  20 % or 0.1 mV pass
   sharemul  ss  feedthrough       residual a at 0.9 V                  mV        -0.1354     -0.1533  20 % or 0.1 mV pass
   sharemul  ss  feedthrough       residual b at 0.9 V                  mV        -0.1354     -0.1533  20 % or 0.1 mV pass
   sharemul  ss  feedthrough       residual s at 0.9 V                  mV         0.2709      0.3014  20 % or 0.1 mV pass
   sharemul  ss  feedthrough       residual a at 1.3 V                  mV         -1.025      -1.047  20 % or 0.1 mV pass
   sharemul  ss  feedthrough       residual b at 1.3 V                  mV         -1.025      -1.047  20 % or 0.1 mV pass
   sharemul  ss  feedthrough       residual s at 1.3 V                  mV          2.049       2.056  20 % or 0.1 mV pass
   sharemul  ss  settling          error at 0.308 V after 2.2 ns        %          0.2214      0.2353  25 %           pass
   sharemul  ss  settling          error at 0.562 V after 4.69 ns       %          0.2183      0.2461  25 %           pass
   sharemul  ss  settling          error at 0.803 V after 23.8 ns       %          0.2057       0.241  25 %           pass
   sharemul  ss  settling          error at 1.04 V after 7.78 ns        %          0.2179      0.2329  25 %           pass
   sharemul  ss  settling          error at 1.29 V after 3.9 ns         %          0.2286      0.2447  25 %           pass
   sharemul  ff  sharemul_noise    reset release, steal, Eq. 5.1        uV^2    2.073e+04   2.037e+04  5 %            pass
   sharemul  ff  sharemul_noise    share release, operand, Eq. 5.19     uV^2    1.382e+04   1.387e+04  5 %            pass
   sharemul  ff  sharemul_noise    share release, copy difference       uV^2    4.145e+04   4.114e+04  5 %            pass
   sharemul  ff  sharemul_noise    share release, steal, Eq. 5.20       uV^2    1.382e+04   1.367e+04  5 %            pass
   sharemul  ff  feedthrough       residual a at 0.5 V                  mV          1.243       1.088  20 % or 0.1 mV pass
   sharemul  ff  feedthrough       residual b at 0.5 V                  mV          1.243       1.088  20 % or 0.1 mV pass
   sharemul  ff  feedthrough       residual s at 0.5 V                  mV         -2.485      -2.134  20 % or 0.1 mV pass
   sharemul  ff  feedthrough       residual a at 0.9 V                  mV          0.587      0.5562  20 % or 0.1 mV pass
   sharemul  ff  feedthrough       residual b at 0.9 V                  mV          0.587      0.5562  20 % or 0.1 mV pass
   sharemul  ff  feedthrough       residual s at 0.9 V                  mV         -1.174      -1.091  20 % or 0.1 mV pass
   sharemul  ff  feedthrough       residual a at 1.3 V                  mV        -0.6225      -0.696  20 % or 0.1 mV pass
   sharemul  ff  feedthrough       residual b at 1.3 V                  mV        -0.6225      -0.696  20 % or 0.1 mV pass
   sharemul  ff  feedthrough       residual s at 1.3 V                  mV          1.245       1.364  20 % or 0.1 mV pass
   sharemul  ff  settling          error at 0.306 V after 0.45 ns       %          0.2547      0.2679  25 %           pass
   sharemul  ff  settling          error at 0.556 V after 0.632 ns      %          0.2598      0.2739  25 %           pass
   sharemul  ff  settling          error at 0.811 V after 1.21 ns       %          0.2468       0.258  25 %           pass
   sharemul  ff  settling          error at 1.06 V after 5.3 ns         %          0.2122      0.2036  25 %           pass
   sharemul  ff  settling          error at 1.29 V after 2.9 ns         %          0.2225       0.239  25 %           pass

   worst sharemul_noise: reset release, steal, Eq. 5.1 at ss, 773 uV^2 off where 1.25e+03 is allowed (sharemul_noise/ss)
   worst feedthrough: residual s at 0.5 V at ff, 0.351 mV off where 0.497 is allowed (feedthrough/ff)
   worst settling: error at 0.803 V after 23.8 ns at ss, 0.0353 % off where 0.0514 is allowed (settling/ss_phase_sm1_2.4524_phase_sm2_4.9386_phase_sm3_24.0326_phase_sm4_8.0267_phase_sm5_4.1522)
   54 figures, 54 pass, 0 fail, 0 runs could not be read

share2
~~~~~~

::

   cell      cnr bench             figure                               unit    predicted   simulated  tolerance      verdict
   share2    tt  share2_noise      copy difference, equilibrium         uV^2    4.585e+04   4.547e+04  5 %            pass
   share2    tt  trnoise           copy difference, 1200 shares         uV^2    4.585e+04   4.639e+04  15 %           pass
   share2    tt  feedthrough       residual a at 0.5 V                  mV              0      0.0001  20 % or 0.1 mV pass
   share2    tt  feedthrough       residual b at 0.5 V                  mV              0      0.0001  20 % or 0.1 mV pass
   share2    tt  feedthrough       residual a at 0.9 V                  mV              0           0  20 % or 0.1 mV pass
   share2    tt  feedthrough       residual b at 0.9 V                  mV              0           0  20 % or 0.1 mV pass
   share2    tt  feedthrough       residual a at 1.3 V                  mV              0           0  20 % or 0.1 mV pass
   share2    tt  feedthrough       residual b at 1.3 V                  mV              0           0  20 % or 0.1 mV pass
   share2    tt  settling          error at 0.303 V after 0.37 ns       %          0.2627      0.2697  25 %           pass
   share2    tt  settling          error at 0.552 V after 0.653 ns      %          0.2572      0.2667  25 %           pass
   share2    tt  settling          error at 0.801 V after 2.07 ns       %          0.2299      0.2415  25 %           pass
   share2    tt  settling          error at 1.05 V after 4.04 ns        %          0.2191       0.228  25 %           pass
   share2    tt  settling          error at 1.3 V after 1.57 ns         %          0.2422      0.2544  25 %           pass
   share2    ss  share2_noise      copy difference, equilibrium         uV^2    5.004e+04   4.941e+04  5 %            pass
   share2    ss  trnoise           copy difference, 1200 shares         uV^2    5.004e+04   4.604e+04  15 %           pass
   share2    ss  feedthrough       residual a at 0.5 V                  mV              0      0.0002  20 % or 0.1 mV pass
   share2    ss  feedthrough       residual b at 0.5 V                  mV              0      0.0002  20 % or 0.1 mV pass
   share2    ss  feedthrough       residual a at 0.9 V                  mV              0      0.0001  20 % or 0.1 mV pass
   share2    ss  feedthrough       residual b at 0.9 V                  mV              0      0.0001  20 % or 0.1 mV pass
   share2    ss  feedthrough       residual a at 1.3 V                  mV              0           0  20 % or 0.1 mV pass
   share2    ss  feedthrough       residual b at 1.3 V                  mV              0           0  20 % or 0.1 mV pass
   share2    ss  settling          error at 0.302 V after 0.986 ns      %          0.2349      0.2467  25 %           pass
   share2    ss  settling          error at 0.551 V after 2.2 ns        %          0.2261       0.251  25 %           pass
   share2    ss  settling          error at 0.8 V after 11.6 ns         %          0.2093      0.2423  25 %           pass
   share2    ss  settling          error at 1.05 V after 3.69 ns        %          0.2293      0.2401  25 %           pass
   share2    ss  settling          error at 1.3 V after 1.82 ns         %          0.2511      0.2636  25 %           pass
   share2    ff  share2_noise      copy difference, equilibrium         uV^2    4.145e+04   4.118e+04  5 %            pass
   share2    ff  trnoise           copy difference, 1200 shares         uV^2    4.145e+04   4.293e+04  15 %           pass
   share2    ff  feedthrough       residual a at 0.5 V                  mV              0      0.0002  20 % or 0.1 mV pass
   share2    ff  feedthrough       residual b at 0.5 V                  mV              0      0.0002  20 % or 0.1 mV pass
   share2    ff  feedthrough       residual a at 0.9 V                  mV              0           0  20 % or 0.1 mV pass
   share2    ff  feedthrough       residual b at 0.9 V                  mV              0           0  20 % or 0.1 mV pass
   share2    ff  feedthrough       residual a at 1.3 V                  mV              0           0  20 % or 0.1 mV pass
   share2    ff  feedthrough       residual b at 1.3 V                  mV              0           0  20 % or 0.1 mV pass
   share2    ff  settling          error at 0.304 V after 0.105 ns      %            0.31      0.3161  25 %           pass
   share2    ff  settling          error at 0.553 V after 0.199 ns      %          0.3162      0.3256  25 %           pass
   share2    ff  settling          error at 0.802 V after 0.492 ns      %          0.2815      0.2898  25 %           pass
   share2    ff  settling          error at 1.05 V after 2.45 ns        %          0.2203      0.2083  25 %           pass
   share2    ff  settling          error at 1.3 V after 1.32 ns         %          0.2378      0.2498  25 %           pass

   worst share2_noise: copy difference, equilibrium at ss, 621 uV^2 off where 2.5e+03 is allowed (share2_noise/ss)
   worst trnoise: copy difference, 1200 shares at ss, 3.99e+03 uV^2 off where 7.51e+03 is allowed (trnoise/ss_density_6.15026e-17_hold_1e-11_on_9.3e-10_period_1.23e-09_vcm_0.45)
   worst feedthrough: residual a at 0.5 V at ss, 0.0002 mV off where 0.1 is allowed (feedthrough/ss)
   worst settling: error at 0.8 V after 11.6 ns at ss, 0.033 % off where 0.0523 is allowed (settling/ss_phase_sh1_1.2359_phase_sh2_2.4457_phase_sh3_11.8227_phase_sh4_3.9364_phase_sh5_2.0692)
   39 figures, 39 pass, 0 fail, 0 runs could not be read

Sampler cell
------------

The sampler characterisation cell holds the two copies of one input wire of one bank as dft4 does: a switch group (a transmission gate from the input to each copy and the bottom-plate nfet from their shared bottom net to vss), the inverter driver of each gate, and two operands of two unit MiMs each. Output noise of dft4 is measured event by event, and the sampler's two events are its bottom-plate release and its top-plate release. ``diasc check sampler`` holds the event method to the capacitance matrix of the netlist and to a transient with noise sources, at tt, ss and ff.

Each event is read with the switches held as they are just before it. The release_noise bench measures the impedance matrix of the five nets of the cell that no source holds (a, b, bottom and the two driver outputs) at 10 MHz and 100 MHz in four states of the cycle, and ``diasc/events.py`` takes C = Im(Y)/omega and G = Re(Y) from it. The two frequencies must give the same C within 0.1 %. The frozen groups of an event are the nets that float after it and not before, K = kT (S_F C S_F^T - S_F C S_A^T (S_A C S_A^T)^-1 S_A C S_F^T) is the covariance of their charges given the earlier ones, and g holds their gains to copy a in the hold, once the bottom plates are grounded again. A second run drives every net with w = C_F^T g and integrates 4kT Re(w^T Z w) from 300 times under the event's lowest pole to three times over its highest, where the 1/f^2 tail is added in closed form. The kit's diffusion resistances leave the impedance flat far above the poles, so a sweep to 300 times the highest pole read the events 4 to 6 % high. The floating bottom net has no bias path other than the open switch, and its pole must lie three decades under the start of the sweep.

The sampler_trnoise bench runs 1200 samples with a noise source of density 4kT R_on from the switch tables in series with each of the three switches. As on share2, each source sits on a replica (a whole sampler for each top-plate gate, so that drivers and edges are the cell's own, and a lone nfet for the bottom switch), and the replica's current is copied across the switch under test. The bottom switch's copied current flows only while smp is high, because in the hold it would add its noise to the top plates without freezing any charge, and the event figures read the hold on a noiseless ground.

The noise decks hold the sampler at the sizes of the first sizing (2/4 um gates and a 4 um bottom switch). At ff their fastest noise time constant falls under the 300 ps floor that share2's trnoise keeps at every V_CM from 0.5 to 0.9 V, so the sampler has a floor of its own, 150 ps, where the fixed series density during the turn-off edge biases the transient low by about 7 %. The level is the V_CM of that range that needs the fewest held noise samples.

``diasc check sampler --corners tt,ss,ff -j 3`` on 2026-12-20, on the sampler before it was split into a switch group, drivers and MiMs, took 7 minutes 38 seconds and printed the table below. On the split cell the same command printed the same figures to the digits shown, except the transient at ss, which read 2.034e+04 uV^2.

.. code-block:: text

   cell      cnr bench             figure                               unit    predicted   simulated  tolerance      verdict
   sampler   tt  release_noise     bottom-plate release, integral       uV^2         9959        9963  2 %            pass
   sampler   tt  release_noise     bottom-plate release, .noise ratio                0.85      0.8322  0.7 to 1       pass
   sampler   tt  release_noise     top-plate release, integral          uV^2    1.059e+04    1.06e+04  2 %            pass
   sampler   tt  release_noise     top-plate release, .noise ratio                   0.85      0.8381  0.7 to 1       pass
   sampler   tt  sampler_trnoise   copy a, 1200 samples                 uV^2    2.055e+04    1.99e+04  15 %           pass
   sampler   ss  release_noise     bottom-plate release, integral       uV^2    1.088e+04   1.088e+04  2 %            pass
   sampler   ss  release_noise     bottom-plate release, .noise ratio                0.85      0.8121  0.7 to 1       pass
   sampler   ss  release_noise     top-plate release, integral          uV^2    1.157e+04   1.158e+04  2 %            pass
   sampler   ss  release_noise     top-plate release, .noise ratio                   0.85      0.8081  0.7 to 1       pass
   sampler   ss  sampler_trnoise   copy a, 1200 samples                 uV^2    2.245e+04   2.033e+04  15 %           pass
   sampler   ff  release_noise     bottom-plate release, integral       uV^2         8974        8992  2 %            pass
   sampler   ff  release_noise     bottom-plate release, .noise ratio                0.85      0.7962  0.7 to 1       pass
   sampler   ff  release_noise     top-plate release, integral          uV^2         9546        9579  2 %            pass
   sampler   ff  release_noise     top-plate release, .noise ratio                   0.85      0.8484  0.7 to 1       pass
   sampler   ff  sampler_trnoise   copy a, 1200 samples                 uV^2    1.852e+04   1.768e+04  15 %           pass

   worst release_noise: bottom-plate release, .noise ratio at ff, 0.0538  off where 0.15 is allowed (release_1/ff_event_1.0_start_2471320.0_stop_337654000000.0_vcm_0.85_w_a_0.487063_w_b_0.487063_w_bottom_-0.985658_w_smpb1_-1.98093e-18_w_smpb2_-1.58451e-17)
   worst sampler_trnoise: copy a, 1200 samples at ss, 2.12e+03 uV^2 off where 3.37e+03 is allowed (sampler_trnoise/ss_bottom_density_6.55874e-18_hold_1e-10_period_8.5e-09_tgate_density_2.17827e-16_track_7.7e-09_vcm_0.8)
   15 figures, 15 pass, 0 fail, 0 runs could not be read

Every release integral lies within 0.35 % of kT g^T K g, and each lies within 4 % of kT/2C of its copy (10353 uV^2 at tt for 198.8 fF), the bottom-plate release under it and the top-plate release over it, while their sum lies within 1 % of kT/C. .noise reads 0.80 to 0.85 of the integral, the low side of the kit's tnoiMod = 1 (P1). The trnoise transient reads 3.2 % under the sum of the two events at tt, 9.4 % at ss and 4.5 % at ff. The held noise samples, the modes faster than a hold and the fixed series density during the turn-off edge explain part of that, and the rest is not explained, as on share2. A run of the same check with 1/2 um gates and a 2 um bottom switch read 6 to 9 % under at every corner, and four seeds at tt read 4.8 to 7.7 % under. The planted bug ``tests/faults/frozen_weights.patch`` keeps the weights only on the nets whose charge the event freezes; tests/test_release_noise.py then reads the event at about 60 times kT g^T K g and fails.

The drawn sampler
-----------------

The sampler cell is also drawn as a test cell (one switch group, its two drivers and four unit MiMs on one bottom plate, as they will sit at the capacitor array's edge, doc/switch_cells.rst), clean in drc, lvs and pex. ``python3 -m diasc.sampler_table extracted [--corner C]`` runs the sampler, tracking and sampler_energy benches and the release deck at the sizing's point (ss unless a corner is given) on the schematic and on Magic's extraction of the drawn cell, and prints both beside the sampler table. The benches pass the sampler's sizes as instance parameters, which the flat extracted subcircuit does not take, so the command gives the extracted netlist the schematic's parameter list (which none of its devices read) and runs it through a copy of ``signoff/dft4.toml`` under ``build/sampler_extracted/`` that names it as the sampler's schematic. It first holds the drawn MiMs and transistor widths to the sizing and refuses a cell drawn at other sizes.

On 2026-12-20 it printed at ss, V_CM 0.5 V, V_FS 0.2 V and a 2/4 um sampling gate (23 s on two cores):

.. code-block:: text

   figure                 unit       table  schematic  extracted
   sndr_db                dB         53.07      53.07      52.52
   spur_dbc               dBc       -53.08     -53.08     -52.52
   track_error_pct        %        0.05773    0.05773    0.06093
   energy_fj              fJ         47.78      47.78      82.29
   bottom-plate release   uV^2              1.088e+04       9838
   top-plate release      uV^2               1.15e+04  1.102e+04

The extracted cell loses 0.55 dB of SNDR, leaves 6 % more tracking error, and reads both release events 4 to 10 % lower. The extraction adds about 17 fF of wiring to each copy beside its 200 fF of MiMs, 10.7 and 10.8 fF of it from the top plates' met4 to the bottom plate beside the capm. The energy rises by 72 % (smp from 18.0 to 33.5 fJ, vdd from 17.3 to 30.3 fJ and bot from 12.5 to 18.4 fJ), because the wiring of smp, the inverted phases and bot in the drawn cell adds several femtofarads to nets that the energy model prices by their gates alone (P5).

Findings
--------

The simulated feedthrough residuals lie between 14 % under and 13 % over the prediction, and the worst rows are at ff. The edge charge that the tables give is the quasi-static charge of a slow gate edge, and with the bench's 100 ps phase edge the nfet opens some tens of picoseconds before the pfet, which is still conducting and moves part of the nfet's channel charge on by capacitance, as slow gating would.

The simulated settling errors lie between 5 % under and 17 % over the prediction, and 28 of the 30 lie over it. The largest gaps are at ss in the T-gate's weak region near 0.8 V, where R changes fastest with the operands. The switch's own junction and overlap capacitance, which the model leaves out, slows the simulated network in the same sense.

The static noise benches read 0.4 % over to 3.1 % under the model, the under side coming from the switches' own capacitance. The trnoise transient of share2 read the copy difference 8.0 % low at ss, 1.2 % high at tt and 3.6 % high at ff. Before the hold was tied to a twentieth of the time constant, the same bench with 100 ps holds read 20 % low at tt and ss and failed; a switch that opens halfway through a held sample freezes about hold / 2 tau less than white noise would give. Runs at tt with V_CM = 0.5 V read 4.6 % low with 5 ps holds and 5.9 % low with 10 ps holds, and four seeds with 25 ps holds read between 6.1 and 7.8 % low, so a few per cent of the deficit does not come from the hold. The fixed series density 4kT R_on during the turn-off edge, where the true density rises with R, is the likely part, and it was not measured apart.

A transient-noise bench of sharemul with replicas of both share gates was built and run at tt and ss. It took 9 minutes a corner with 25 to 50 ps holds, which the hold rule above would have to shorten further, so sharemul's noise is held by the static equilibrium bench instead, whose release events give the same variances without a transient. The deck is not kept.
