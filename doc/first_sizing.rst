First sizing of dft4
====================

The first sizing of dft4 was computed by the model from the budgets of the locked limits at tt, ss and ff, before the sizing search existed, with a layout estimate for the area and no wiring on the operand nodes. It was committed as ``blocks/dft4/sizing.yaml`` until ``diasc size`` replaced it (doc/sizing.rst), and this document keeps it as a record, with the figures of its own runs. The command that wrote it (``python3 -m diasc.budget``) is gone with it.

Sizing
------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Quantity
     - Value
     - Set by
   * - unit capacitor C_u
     - cap_mim_m3_1 of 6.9 x 6.9 um, 99.4 fF nominal, two units per operand (198.8 fF)
     - noise row
   * - stealing capacitor
     - none
     - dft4 needs no multiplication other than by -j
   * - V_CM, V_FS
     - 0.5 V, 0.2 V
     - sampler table, SNDR and tracking
   * - sampling transmission gates
     - nfet 2 um, pfet 4 um, L = 0.15 um
     - sampler table
   * - bottom-plate switches
     - nfet 4 um, L = 0.15 um
     - fixed in the sampler table
   * - processing transmission gates
     - nfet 0.42 um, pfet 0.84 um, L = 0.15 um
     - settling row, the kit's least width
   * - drivers
     - nfet 0.42 um, pfet 0.84 um
     - fixed in the sampler table
   * - tracking time
     - 5 ns (bank 0, the shortest)
     - fixed in the sampler table
   * - phi1, phi2
     - 16.5 ns each, 0.5 ns gaps, 10 ns of read-out
     - the frame of eight sample periods

The rules are applied in this order:

1. C_u is the least square unit on a 0.01 um grid whose nodes hold the noise row with 8 % of room in rms at every corner, taken with nominal passives so that the room does not rest on the high passives of ss. The flow graph gives 4 kT/C_node per bin for one copy, and at 373.15 K the node must be at least 198.6 fF.
2. The processing phases take what the frame leaves after the four sampling instants, three gaps, read-out and the tracking time of bank 0.
3. For each V_CM and V_FS of the sampler table, the processing gates are the narrowest that leave 20 % of the settling row free in phi1 and phi2 at ss, by the iterative-exponential model with R(V) from the switch tables.
4. Among the points of the sampler table (V_CM, V_FS and sampling width) that meet every row with room (3 dB of SNDR and spur, 20 % of settling and 10 % of energy), the least estimated area is chosen, then the most SNDR at the worst corner. Eleven points qualified. The SNDR follows Eq. 6.22 of the reference thesis, which sets the signal against the error averaged over the four outputs. The capacitor mismatch term, whose error spreads over all four outputs, is therefore divided by four, the noise term is the noise of one bin, and the sampler and settling terms are taken whole, which leaves them on the safe side.

The sampler table is read, never extrapolated, so a unit, tracking time or fixed size other than the table's own is an error until ``make sampler-table`` is run for it.

Predicted figures
-----------------

``python3 -m diasc explain dft4`` on the committed sizing and sampler table (2026-12-20, run again after the sampler table was made anew on the switch group, its drivers and four MiMs) printed the rows below. Every figure is a prediction of the model. The simulated figures of dft4 are in doc/dft4_schematic.rst and doc/dft4_check.rst. The area is an estimate from the capacitor array in a ring of dummies and a strip for each switch, until the layout exists.

.. list-table::
   :header-rows: 1
   :widths: 20 12 20 20 28

   * - Row
     - Corner
     - Predicted
     - Limit
     - Verdict
   * - noise
     - tt
     - 287.8 uV rms
     - <= 350
     - met
   * - sndr
     - tt
     - 55.62 dB
     - >= 40
     - met
   * - sndr_stretch
     - tt
     - 55.62 dB
     - >= 46
     - met
   * - spur
     - tt
     - -69.82 dBc
     - <= -36
     - met
   * - spur_mc
     - tt
     - -61.82 dBc
     - <= -36
     - met
   * - energy
     - tt
     - 1.233 pJ
     - <= 8
     - met
   * - area
     - tt
     - 9391 um2
     - <= 15000
     - met
   * - area_stretch
     - tt
     - 9391 um2
     - <= 8000
     - UNMET
   * - noise
     - ss
     - 300.8 uV rms
     - <= 350
     - met
   * - sndr
     - ss
     - 51.07 dB
     - >= 40
     - met
   * - sndr_stretch
     - ss
     - 51.07 dB
     - >= 46
     - met
   * - spur
     - ss
     - -53.08 dBc
     - <= -36
     - met
   * - spur_mc
     - ss
     - -52.62 dBc
     - <= -36
     - met
   * - settling
     - ss
     - 0.05773 %
     - <= 0.2
     - met
   * - energy
     - ss
     - 0.9525 pJ
     - <= 8
     - met
   * - area
     - ss
     - 9391 um2
     - <= 15000
     - met
   * - area_stretch
     - ss
     - 9391 um2
     - <= 8000
     - UNMET
   * - noise
     - ff
     - 273.4 uV rms
     - <= 350
     - met
   * - sndr
     - ff
     - 56.2 dB
     - >= 40
     - met
   * - sndr_stretch
     - ff
     - 56.2 dB
     - >= 46
     - met
   * - spur
     - ff
     - -82.3 dBc
     - <= -36
     - met
   * - spur_mc
     - ff
     - -62.52 dBc
     - <= -36
     - met
   * - energy
     - ff
     - 1.488 pJ
     - <= 8
     - met
   * - area
     - ff
     - 9391 um2
     - <= 15000
     - met
   * - area_stretch
     - ff
     - 9391 um2
     - <= 8000
     - UNMET

The terms of each row, with their share of the row's budget, are printed by the same command:

.. code-block:: text

   dft4, sizing blocks/dft4/sizing.yaml
   row           corner    predicted      limit         term                                                  value   share
   noise         tt            287.8     <= 350  met    (uV rms)
                                                        sample events                                         143.9   16.9%
                                                        phi1 events                                           143.9   16.9%
                                                        phi2 events                                           203.5   33.8%
   sndr          tt            55.62      >= 40  met    (dB)
                                                        sampler distortion                                    69.74    0.1%
                                                        noise                                                 55.84    2.6%
                                                        capacitor mismatch                                    75.28    0.0%
                                                        processing settling                                   290.1    0.0%
   sndr_stretch  tt            55.62      >= 46  met    (dB)
                                                        sampler distortion                                    69.74    0.4%
                                                        noise                                                 55.84   10.4%
                                                        capacitor mismatch                                    75.28    0.1%
                                                        processing settling                                   290.1    0.0%
   spur          tt           -69.82     <= -36  met    (dBc)
                                                        sampler spur, off-bin tone                           -69.82    0.0%
   spur_mc       tt           -61.82     <= -36  met    (dBc)
                                                        capacitor mismatch, worst of 30 draws                -62.56    0.2%
                                                        capacitor mismatch, median of 30 draws               -69.86    0.0%
                                                        sampler spur, off-bin tone                           -69.82    0.0%
   energy        tt            1.233       <= 8  met    (pJ)
                                                        sampling and bottom-plate switches with drivers       0.988   12.3%
                                                        processing switches with drivers                     0.2454    3.1%
   area          tt             9391   <= 15000  met    (um2)
                                                        capacitor array with dummy ring (estimate)             7921   52.8%
                                                        switches and drivers (estimate)                        1470    9.8%
   area_stretch  tt             9391    <= 8000  UNMET  (um2)
                                                        capacitor array with dummy ring (estimate)             7921   99.0%
                                                        switches and drivers (estimate)                        1470   18.4%
   noise         ss            300.8     <= 350  met    (uV rms)
                                                        sample events                                         150.4   18.5%
                                                        phi1 events                                           150.4   18.5%
                                                        phi2 events                                           212.7   36.9%
   sndr          ss            51.07      >= 40  met    (dB)
                                                        sampler distortion                                    53.07    4.9%
                                                        noise                                                 55.45    2.8%
                                                        capacitor mismatch                                    75.28    0.0%
                                                        processing settling                                   104.9    0.0%
   sndr_stretch  ss            51.07      >= 46  met    (dB)
                                                        sampler distortion                                    53.07   19.6%
                                                        noise                                                 55.45   11.3%
                                                        capacitor mismatch                                    75.28    0.1%
                                                        processing settling                                   104.9    0.0%
   spur          ss           -53.08     <= -36  met    (dBc)
                                                        sampler spur, off-bin tone                           -53.08    2.0%
   spur_mc       ss           -52.62     <= -36  met    (dBc)
                                                        capacitor mismatch, worst of 30 draws                -62.56    0.2%
                                                        capacitor mismatch, median of 30 draws               -69.86    0.0%
                                                        sampler spur, off-bin tone                           -53.08    2.0%
   settling      ss          0.05773     <= 0.2  met    (%)
                                                        tracking from the opposite full scale               0.05773   28.9%
                                                        phi1 share                                        0.0004007    0.2%
                                                        phi2 share                                        0.0004007    0.2%
   energy        ss           0.9525       <= 8  met    (pJ)
                                                        sampling and bottom-plate switches with drivers      0.7645    9.6%
                                                        processing switches with drivers                      0.188    2.3%
   area          ss             9391   <= 15000  met    (um2)
                                                        capacitor array with dummy ring (estimate)             7921   52.8%
                                                        switches and drivers (estimate)                        1470    9.8%
   area_stretch  ss             9391    <= 8000  UNMET  (um2)
                                                        capacitor array with dummy ring (estimate)             7921   99.0%
                                                        switches and drivers (estimate)                        1470   18.4%
   noise         ff            273.4     <= 350  met    (uV rms)
                                                        sample events                                         136.7   15.3%
                                                        phi1 events                                           136.7   15.3%
                                                        phi2 events                                           193.4   30.5%
   sndr          ff             56.2      >= 40  met    (dB)
                                                        sampler distortion                                    77.51    0.0%
                                                        noise                                                 56.28    2.4%
                                                        capacitor mismatch                                    75.28    0.0%
                                                        processing settling                                   302.1    0.0%
   sndr_stretch  ff             56.2      >= 46  met    (dB)
                                                        sampler distortion                                    77.51    0.1%
                                                        noise                                                 56.28    9.4%
                                                        capacitor mismatch                                    75.28    0.1%
                                                        processing settling                                   302.1    0.0%
   spur          ff            -82.3     <= -36  met    (dBc)
                                                        sampler spur, off-bin tone                            -82.3    0.0%
   spur_mc       ff           -62.52     <= -36  met    (dBc)
                                                        capacitor mismatch, worst of 30 draws                -62.56    0.2%
                                                        capacitor mismatch, median of 30 draws               -69.86    0.0%
                                                        sampler spur, off-bin tone                            -82.3    0.0%
   energy        ff            1.488       <= 8  met    (pJ)
                                                        sampling and bottom-plate switches with drivers       1.191   14.9%
                                                        processing switches with drivers                      0.297    3.7%
   area          ff             9391   <= 15000  met    (um2)
                                                        capacitor array with dummy ring (estimate)             7921   52.8%
                                                        switches and drivers (estimate)                        1470    9.8%
   area_stretch  ff             9391    <= 8000  UNMET  (um2)
                                                        capacitor array with dummy ring (estimate)             7921   99.0%
                                                        switches and drivers (estimate)                        1470   18.4%
   unmet rows: none

``diasc explain dft4 --term noise`` breaks the noise row into its 64 events. At ss the bin's 300.8 uV rms is made of the 32 sampling events (150.4 uV), the 16 shares of phi1 (150.4 uV) and the 16 shares of phi2 (212.7 uV), in variance kT/C, kT/C and 2 kT/C of the node. The sampler term of the SNDR and spur rows comes from the characterisation table, made on the sampler characterisation cell (a switch group, its two drivers and four unit MiMs) with a pseudo-differential pair, so it holds the charge injection of the sampling switches. With 4 points every odd harmonic of a sampler that treats I and Q alike folds onto the tone's own bin, so the sampler's off-bin spur is taken as an upper bound of the transform's spur.
