dft4 check
==========

``diasc check dft4`` holds the model to the benches of dft4. It runs the tone, settle and (with ``--mc N``) Monte Carlo benches through ``signoff sim`` on the dft4 schematic at every corner it is given, each in a folder of its own under ``build/check/dft4``, and then the event check of the dft4_noise bench for bin 1. The predictions come from the model library for the committed sizing at the same corner. It prints one row for each figure with the prediction, the simulated figure, the tolerance and the verdict, and exits with 1 on any failing row and on any run that could not be read, and with 2 on a bad corner or option.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Row
     - Prediction
     - Tolerance
   * - noise of bin k
     - the flow graph's variance of bin k, one copy, Re and Im together, with the MiMs of the corner's passives
     - 10 % of the variance
   * - SNDR, worst bin
     - Eq. 6.22 from the sampler table's SNDR, the worst bin's noise and the processing settling, without the capacitor mismatch that a run without mismatch does not hold
     - 3 dB
   * - spur, worst tone
     - none: equal capacitors and a sampler that treats I and Q alike put nothing off the bin
     - at most -70 dBc, 10 dB over the bench's resolution
   * - energy per transform
     - the switch tables' gate charge of every switch class with its drivers
     - 25 %
   * - tracking up, tracking down
     - the iterative-exponential tracking of a copy through its sampling gate and the bottom-plate switch, from the opposite full scale over the bench's tracking time, against bank 0's worst operand in each direction
     - 25 % of the error or 0.005 % of V_FS
   * - phi1 or phi2 at the row
     - the time at which the iterative-exponential share, started from the voltages 200 ps after the rising edge, leaves 0.2 % of V_FS, and the bench's half difference at that time; the worst of the covered shares
     - 25 % of the error
   * - phi1 or phi2 end
     - the same share over the whole phase, against the bench's reading 50 ps before the falling edge; the worst share
     - 25 % of the error or 0.005 % of V_FS
   * - spur, median of N and worst of N
     - the model's spread from capacitor mismatch: the same figure over 2000 groups of N drawn from 2000 draws of the capacitors, worst over the bins and both copies as the bench reads it
     - the half width of the middle 95 % of the groups, plus 3 dB
   * - bin 1 events
     - kT g^T K g of each of the ten events of a frame, and .noise over the integral
     - 2 %, and 0.7 to 1

The reason of every tolerance is given once beside its value in ``diasc/check.py``. The settle rows take the loop of a share through the processing gate and the two bottom-plate switches (design review P2).

Results on the schematic
------------------------

``python3 -m diasc check dft4 --corners tt,ss,ff --mc 30 --seed 7 -j 5`` printed the table below on 2026-12-20, on the sources of commit 44a1245, in 18 minutes on five cores. 99 of 105 figures pass and every run could be read. The six failures are the Monte Carlo rows.

.. code-block:: text

   cell      cnr bench             figure                               unit    predicted   simulated  tolerance      verdict
   dft4      tt  tone              noise of bin 0                       uV^2    8.282e+04   8.101e+04  10 %           pass
   dft4      tt  tone              noise of bin 1                       uV^2    8.282e+04   8.101e+04  10 %           pass
   dft4      tt  tone              noise of bin 2                       uV^2    8.282e+04   8.101e+04  10 %           pass
   dft4      tt  tone              noise of bin 3                       uV^2    8.282e+04   8.101e+04  10 %           pass
   dft4      tt  tone              SNDR, worst bin                      dB          55.66       55.73  3 dB           pass
   dft4      tt  tone              spur, worst tone                     dBc           -70      -84.33  at most -70    pass
   dft4      tt  tone              energy per transform                 pJ          1.234       1.346  25 %           pass
   dft4      tt  settle            tracking up, s0_ip1 frame 0          %       8.511e-07  -0.0004575  25 % or 0.005  pass
   dft4      tt  settle            tracking down, s0_ip2 frame 3        %       1.159e-08    0.000602  25 % or 0.005  pass
   dft4      tt  settle            phi1 at the row, s0_qp1 frame 3      %          0.1999      0.2184  25 %           pass
   dft4      tt  settle            phi1 end, s1_ip2 frame 0             %       3.331e-13     4.3e-07  25 % or 0.005  pass
   dft4      tt  settle            phi2 at the row, s0_qp2 frame 3      %          0.1999      0.2236  25 %           pass
   dft4      tt  settle            phi2 end, s0_in2 frame 1             %       3.331e-13   3.848e-06  25 % or 0.005  pass
   dft4      tt  mc                spur, median of 30                   dBc        -70.07       -59.7  4.2 dB         FAIL
   dft4      tt  mc                spur, worst of 30                    dBc        -64.54      -57.02  5.7 dB         FAIL
   dft4      ss  tone              noise of bin 0                       uV^2    9.051e+04   8.866e+04  10 %           pass
   dft4      ss  tone              noise of bin 1                       uV^2    9.051e+04   8.866e+04  10 %           pass
   dft4      ss  tone              noise of bin 2                       uV^2    9.051e+04   8.866e+04  10 %           pass
   dft4      ss  tone              noise of bin 3                       uV^2    9.051e+04   8.866e+04  10 %           pass
   dft4      ss  tone              SNDR, worst bin                      dB           51.1       52.89  3 dB           pass
   dft4      ss  tone              spur, worst tone                     dBc           -70         -86  at most -70    pass
   dft4      ss  tone              energy per transform                 pJ         0.9526        1.06  25 %           pass
   dft4      ss  settle            tracking up, s0_in2 frame 1          %         0.04341     0.05421  25 % or 0.005  pass
   dft4      ss  settle            tracking down, s0_qp2 frame 2        %        0.000608    0.001286  25 % or 0.005  pass
   dft4      ss  settle            phi1 at the row, s0_qp1 frame 2      %             0.2      0.2224  25 %           pass
   dft4      ss  settle            phi1 end, s0_qp1 frame 2             %        0.000456   0.0005807  25 % or 0.005  pass
   dft4      ss  settle            phi2 at the row, s2_qn1 frame 0      %             0.2      0.2242  25 %           pass
   dft4      ss  settle            phi2 end, s2_qp1 frame 3             %       1.966e-05   0.0002976  25 % or 0.005  pass
   dft4      ss  mc                spur, median of 30                   dBc        -70.07      -50.74  4.2 dB         FAIL
   dft4      ss  mc                spur, worst of 30                    dBc        -64.54      -32.01  5.7 dB         FAIL
   dft4      ff  tone              noise of bin 0                       uV^2    7.477e+04   7.304e+04  10 %           pass
   dft4      ff  tone              noise of bin 1                       uV^2    7.477e+04   7.304e+04  10 %           pass
   dft4      ff  tone              noise of bin 2                       uV^2    7.477e+04   7.304e+04  10 %           pass
   dft4      ff  tone              noise of bin 3                       uV^2    7.477e+04   7.304e+04  10 %           pass
   dft4      ff  tone              SNDR, worst bin                      dB          56.26       56.31  3 dB           pass
   dft4      ff  tone              spur, worst tone                     dBc           -70      -77.99  at most -70    pass
   dft4      ff  tone              energy per transform                 pJ          1.488       1.623  25 %           pass
   dft4      ff  settle            tracking up, s0_qp2 frame 3          %        1.61e-12    0.001623  25 % or 0.005  pass
   dft4      ff  settle            tracking down, s0_in1 frame 0        %       6.939e-13    0.001724  25 % or 0.005  pass
   dft4      ff  settle            phi1 at the row, s0_qn1 frame 2      %          0.1999      0.2156  25 %           pass
   dft4      ff  settle            phi1 end, s1_ip2 frame 1             %       1.665e-13     5.5e-08  25 % or 0.005  pass
   dft4      ff  settle            phi2 at the row, s2_qn1 frame 0      %          0.1999      0.2233  25 %           pass
   dft4      ff  settle            phi2 end, s2_in1 frame 1             %       1.665e-13   1.637e-06  25 % or 0.005  pass
   dft4      ff  mc                spur, median of 30                   dBc        -70.07      -60.59  4.2 dB         FAIL
   dft4      ff  mc                spur, worst of 30                    dBc        -64.54      -57.67  5.7 dB         FAIL
   dft4      tt  dft4_noise        bin 1 bottom-plate release 0, integral uV^2         2454        2459  2 %            pass
   dft4      tt  dft4_noise        bin 1 bottom-plate release 0, .noise ratio              0.85      0.8342  0.7 to 1       pass
   dft4      tt  dft4_noise        bin 1 top-plate release 0, integral  uV^2         2629        2644  2 %            pass
   dft4      tt  dft4_noise        bin 1 top-plate release 0, .noise ratio              0.85      0.8572  0.7 to 1       pass
   dft4      tt  dft4_noise        bin 1 bottom-plate release 1, integral uV^2         2454        2459  2 %            pass
   dft4      tt  dft4_noise        bin 1 bottom-plate release 1, .noise ratio              0.85      0.8342  0.7 to 1       pass
   dft4      tt  dft4_noise        bin 1 top-plate release 1, integral  uV^2         2629        2644  2 %            pass
   dft4      tt  dft4_noise        bin 1 top-plate release 1, .noise ratio              0.85      0.8572  0.7 to 1       pass
   dft4      tt  dft4_noise        bin 1 bottom-plate release 2, integral uV^2         2454        2459  2 %            pass
   dft4      tt  dft4_noise        bin 1 bottom-plate release 2, .noise ratio              0.85      0.8342  0.7 to 1       pass
   dft4      tt  dft4_noise        bin 1 top-plate release 2, integral  uV^2         2629        2644  2 %            pass
   dft4      tt  dft4_noise        bin 1 top-plate release 2, .noise ratio              0.85      0.8574  0.7 to 1       pass
   dft4      tt  dft4_noise        bin 1 bottom-plate release 3, integral uV^2         2454        2459  2 %            pass
   dft4      tt  dft4_noise        bin 1 bottom-plate release 3, .noise ratio              0.85      0.8342  0.7 to 1       pass
   dft4      tt  dft4_noise        bin 1 top-plate release 3, integral  uV^2         2629        2642  2 %            pass
   dft4      tt  dft4_noise        bin 1 top-plate release 3, .noise ratio              0.85      0.8575  0.7 to 1       pass
   dft4      tt  dft4_noise        bin 1 end of phi1, integral          uV^2    2.023e+04    2.02e+04  2 %            pass
   dft4      tt  dft4_noise        bin 1 end of phi1, .noise ratio                   0.85      0.8659  0.7 to 1       pass
   dft4      tt  dft4_noise        bin 1 end of phi2, integral          uV^2    4.046e+04   4.038e+04  2 %            pass
   dft4      tt  dft4_noise        bin 1 end of phi2, .noise ratio                   0.85      0.8653  0.7 to 1       pass
   dft4      ss  dft4_noise        bin 1 bottom-plate release 0, integral uV^2         2688        2690  2 %            pass
   dft4      ss  dft4_noise        bin 1 bottom-plate release 0, .noise ratio              0.85      0.8606  0.7 to 1       pass
   dft4      ss  dft4_noise        bin 1 top-plate release 0, integral  uV^2         2872        2879  2 %            pass
   dft4      ss  dft4_noise        bin 1 top-plate release 0, .noise ratio              0.85      0.8701  0.7 to 1       pass
   dft4      ss  dft4_noise        bin 1 bottom-plate release 1, integral uV^2         2688        2690  2 %            pass
   dft4      ss  dft4_noise        bin 1 bottom-plate release 1, .noise ratio              0.85      0.8607  0.7 to 1       pass
   dft4      ss  dft4_noise        bin 1 top-plate release 1, integral  uV^2         2872        2879  2 %            pass
   dft4      ss  dft4_noise        bin 1 top-plate release 1, .noise ratio              0.85      0.8703  0.7 to 1       pass
   dft4      ss  dft4_noise        bin 1 bottom-plate release 2, integral uV^2         2688        2690  2 %            pass
   dft4      ss  dft4_noise        bin 1 bottom-plate release 2, .noise ratio              0.85      0.8607  0.7 to 1       pass
   dft4      ss  dft4_noise        bin 1 top-plate release 2, integral  uV^2         2872        2879  2 %            pass
   dft4      ss  dft4_noise        bin 1 top-plate release 2, .noise ratio              0.85      0.8704  0.7 to 1       pass
   dft4      ss  dft4_noise        bin 1 bottom-plate release 3, integral uV^2         2688        2690  2 %            pass
   dft4      ss  dft4_noise        bin 1 bottom-plate release 3, .noise ratio              0.85      0.8607  0.7 to 1       pass
   dft4      ss  dft4_noise        bin 1 top-plate release 3, integral  uV^2         2872        2877  2 %            pass
   dft4      ss  dft4_noise        bin 1 top-plate release 3, .noise ratio              0.85      0.8704  0.7 to 1       pass
   dft4      ss  dft4_noise        bin 1 end of phi1, integral          uV^2    2.214e+04   2.211e+04  2 %            pass
   dft4      ss  dft4_noise        bin 1 end of phi1, .noise ratio                   0.85      0.8681  0.7 to 1       pass
   dft4      ss  dft4_noise        bin 1 end of phi2, integral          uV^2    4.428e+04   4.422e+04  2 %            pass
   dft4      ss  dft4_noise        bin 1 end of phi2, .noise ratio                   0.85      0.8683  0.7 to 1       pass
   dft4      ff  dft4_noise        bin 1 bottom-plate release 0, integral uV^2         2210        2217  2 %            pass
   dft4      ff  dft4_noise        bin 1 bottom-plate release 0, .noise ratio              0.85      0.7515  0.7 to 1       pass
   dft4      ff  dft4_noise        bin 1 top-plate release 0, integral  uV^2         2373        2397  2 %            pass
   dft4      ff  dft4_noise        bin 1 top-plate release 0, .noise ratio              0.85      0.8172  0.7 to 1       pass
   dft4      ff  dft4_noise        bin 1 bottom-plate release 1, integral uV^2         2210        2217  2 %            pass
   dft4      ff  dft4_noise        bin 1 bottom-plate release 1, .noise ratio              0.85      0.7516  0.7 to 1       pass
   dft4      ff  dft4_noise        bin 1 top-plate release 1, integral  uV^2         2373        2397  2 %            pass
   dft4      ff  dft4_noise        bin 1 top-plate release 1, .noise ratio              0.85      0.8179  0.7 to 1       pass
   dft4      ff  dft4_noise        bin 1 bottom-plate release 2, integral uV^2         2210        2217  2 %            pass
   dft4      ff  dft4_noise        bin 1 bottom-plate release 2, .noise ratio              0.85      0.7517  0.7 to 1       pass
   dft4      ff  dft4_noise        bin 1 top-plate release 2, integral  uV^2         2373        2397  2 %            pass
   dft4      ff  dft4_noise        bin 1 top-plate release 2, .noise ratio              0.85      0.8181  0.7 to 1       pass
   dft4      ff  dft4_noise        bin 1 bottom-plate release 3, integral uV^2         2210        2217  2 %            pass
   dft4      ff  dft4_noise        bin 1 bottom-plate release 3, .noise ratio              0.85      0.7517  0.7 to 1       pass
   dft4      ff  dft4_noise        bin 1 top-plate release 3, integral  uV^2         2373        2395  2 %            pass
   dft4      ff  dft4_noise        bin 1 top-plate release 3, .noise ratio              0.85      0.8184  0.7 to 1       pass
   dft4      ff  dft4_noise        bin 1 end of phi1, integral          uV^2    1.823e+04   1.821e+04  2 %            pass
   dft4      ff  dft4_noise        bin 1 end of phi1, .noise ratio                   0.85      0.8445  0.7 to 1       pass
   dft4      ff  dft4_noise        bin 1 end of phi2, integral          uV^2    3.647e+04   3.642e+04  2 %            pass
   dft4      ff  dft4_noise        bin 1 end of phi2, .noise ratio                   0.85      0.8438  0.7 to 1       pass
   
   worst tone: SNDR, worst bin at ss, 1.8 dB off where 3 is allowed (tone/ss)
   worst settle: tracking up, s0_in2 frame 1 at ss, 0.0108 % off where 0.0109 is allowed (settle/ss)
   worst mc: spur, worst of 30 at ss, 32.5 dBc off where 5.73 is allowed (mc/ss, 30 samples, seed 7)
   worst dft4_noise: bin 1 bottom-plate release 0, .noise ratio at ff, 0.0985  off where 0.15 is allowed (dft4_noise/ff_event_1.0_start_3894190.0_stop_365800000000.0)
   105 figures, 99 pass, 6 fail, 0 runs could not be read
   

Findings
--------

Noise, SNDR, energy and the settling of the shares follow the model at every corner. The bins read 2.0 to 2.3 % under the flow graph's 4 kT/C_node in variance, because the switches add to each node. The SNDR lies 0.07 dB (tt), 1.8 dB (ss) and 0.05 dB (ff) over the prediction, whose sampler term is the off-bin table figure. The energy reads 9 to 11 % over the gate charge of the tables. The nominal spur stays 8 to 16 dB under the -70 dBc ceiling.

The shares settle 8 to 12 % slower in error than the model at the time it gives 0.2 % of V_FS, which is inside 25 %. With the capacitance matrix that the tone bench measures (2.4 % more per node than the MiMs) in place of the MiMs, the same comparison lands 0 to 4 % under the model. At the end of the phase every share is under 0.001 % of V_FS, where the bench no longer resolves the model's figure.

The tracking model reads bank 0 at ss 20 % under the bench (0.0434 % against 0.0542 %), which leaves the row less than 1 % of its tolerance. The model leaves out the switches' own capacitance on the copy, as the sampler's tracking check found at wide switches. At tt and ff the model leaves under 1e-6 %, and the bench reads the 1 to 3.4 uV offset between the held values of banks 0 and 2.

The Monte Carlo rows fail at every corner (design review P3). The model's spread comes from the capacitors alone and puts the median of 30 near -70 dBc, while the samples read -59.7 dBc (tt), -50.7 dBc (ss) and -60.6 dBc (ff). At tt the transistors' part was split out once from the samples of sign-off's own seeds, and the sampling gates' threshold mismatch sets the spur (doc/dft4_schematic.rst). At ss the worst sample reads -32.0 dBc, past the -36 dBc row, from one slow processing gate (design review P4). The spur_mc row of sign-off runs at tt, where every sample meets it.
