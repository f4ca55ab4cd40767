Capacitor array
===============

The 64 unit MiMs (cap_mim_m3_1) of dft4's 32 operands are drawn in one cell, ``caparray``, by ``blocks/dft4/layout/caparray.py`` from the placement that ``diasc/placement.py`` writes from the flow graph. The top plate of each unit (capm, contacted on metal 4) is on its operand net and the bottom plate (metal 3) on its bottom-plate net. The cell is a ``[[cell]]`` of ``signoff/dft4.toml`` and is clean in signoff drc, lvs and pex. Its schematic holds the 64 units and one dummy for every site of the ring, with both plates on vss.

Placement
---------

The operands that the shares of the graph join form four share groups of eight. In each group the stage-1 and stage-2 shares form one cycle through all eight operands, so a common centroid for every share pair means a common centroid for the whole group. Each group is therefore a cluster of two rows of eight units. The operand in slot k has one unit in column k of the upper row and the other in column 7 - k of the lower row, so every operand of the cluster is centred on the cluster's centre. The four clusters are stacked, and a ring of 36 dummies surrounds the core of 8 by 8 units. Slots are dealt so that the two copies that share a bottom-plate net sit in the same pair of columns (k and 7 - k). Column pair k then holds the four bottom-plate nets of bank k.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Row
     - Units, columns 0 to 7
   * - 0
     - s0_in1 s1_in1 s2_in1 s3_in1 s3_ip1 s2_ip1 s1_ip1 s0_ip1
   * - 1
     - s0_ip1 s1_ip1 s2_ip1 s3_ip1 s3_in1 s2_in1 s1_in1 s0_in1
   * - 2
     - s0_in2 s1_qn2 s2_in2 s3_qn2 s3_qp2 s2_ip2 s1_qp2 s0_ip2
   * - 3
     - s0_ip2 s1_qp2 s2_ip2 s3_qp2 s3_qn2 s2_in2 s1_qn2 s0_in2
   * - 4
     - s0_qn1 s1_qn1 s2_qn1 s3_qn1 s3_qp1 s2_qp1 s1_qp1 s0_qp1
   * - 5
     - s0_qp1 s1_qp1 s2_qp1 s3_qp1 s3_qn1 s2_qn1 s1_qn1 s0_qn1
   * - 6
     - s0_qn2 s1_in2 s2_qn2 s3_in2 s3_ip2 s2_qp2 s1_ip2 s0_qp2
   * - 7
     - s0_qp2 s1_ip2 s2_qp2 s3_ip2 s3_in2 s2_qn2 s1_in2 s0_qn2

``tests/test_caparray.py`` draws the array, reads the GDS back with klayout's netlist extraction (capm through its contacts to metal 4, the labels on the trunks), computes each operand's centroid from the centres of its capm shapes and holds every share pair of the graph to within 5 nm. A copy drawn by the same script with the lower units of s0_in1 and s1_in1 swapped must fail the same check.

Wiring
------

The two units of an operand lie point-symmetric about the cluster's centre, so any two operands of a cluster cross each other on the way between their units, and a single metal layer can't join them. Each cluster therefore has a routing channel between its two rows with one metal 4 trunk for each of its eight operands. Every unit drops a metal 4 stub into the channel, goes down to metal 3 at least 1.34 um from any MiM (Magic's capm.11), runs under the other trunks on metal 3 and comes up on its own trunk. The trunks run the full width of the array, and a grounded metal 4 shield lies between every two trunks and outside the outer ones. Every operand of a group then has the same trunk length, the same two neighbours, the same length of metal 3 branch (the upper branch and the lower one together span the channel) and the same crossings, which is what matches its capacitance to its share partners. Each trunk is labelled at both ends, so every operand net reaches the left and the right edge of the array.

The bottom plates drop through via2 outside the capm (capm.8 keeps via2 0.1 um from it) to a metal 2 jog and a metal 1 line under their column. The two columns of each bottom-plate net are joined on metal 2 under the channel of their bank, and the line of the left column runs to the bottom edge, where the net is labelled. Every dummy has its top plate tied to its bottom-plate contact. The dummies of the upper and lower rows are tied along metal 4, and a metal 2 line down each dummy column ties the dummies and the shields to vss, which is labelled at the bottom edge. The array holds no substrate tap, so its extraction leaves the substrate as a node of its own, which the check below takes as ground.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Dimension at the 6.9 um unit
     - Value
   * - site pitch
     - 9.95 um across and 8.49 um down, from capm.11 between units on different bottom-plate nets
   * - channel, MiM to MiM
     - 16.78 um for eight trunks of 0.5 um and nine shields of 0.4 um, 0.3 um apart
   * - array
     - 98.81 by 144.62 um, 14,290 um2
   * - MiM share of the area
     - 21 % for the 64 units and 33 % with the dummies

Capacitance check
-----------------

``make array-check`` extracts the array with ``signoff extract`` and runs ``python3 -m diasc.arraycheck`` on it. At each locked corner it values the MiMs with the model of the kit at that corner's passives and takes the extraction's capacitors as they are, because Magic extracts once. It prints the total capacitance of every operand net (everything from it to every other net and to ground) by share group, the spread in each group, the largest coupling between operand nets of different groups and between operands that never share, and the flow graph's spur over the whole capacitance matrix beside the spur from its diagonal alone. It exits with 1 when a group spreads more than the limit or when the netlist can't be read.

The limit on the spread within a share group is 0.8 fF. The worst arrangement of a 0.8 fF spread in every group, with first-order sensitivities of every off-bin output maximised over the spread, gives -50.3 dBc with the sizing's unit at its least (6.03 um at the low passives of ff). That leaves the -36 dBc spur row 14 dB for capacitor mismatch, settling and the sampler. The limit was 1 fF while the unit was 6.9 um, where the same arrangement gave -50.7 dBc, and it follows the sizing down.

The matrix model runs the graph's events over the capacitance matrix. The bottom-plate net of a bank floats only between its release and the end of its bank's sampling, the operands of banks not yet sampled track the inputs, and every net that no event drives keeps its charge. With a diagonal matrix it gives the flow graph's own spur.

The figures below are from ``make array-check`` on the array at the sizing's 6.03 um unit (2026-12-21), with those of the first sizing's 6.9 um unit (2026-12-20) in parentheses where they differ.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - MiM of an operand (fF)
     - 152.77 (198.81)
     - 175.62 (227.69)
     - 131.82 (172.20)
   * - wiring of an operand net (fF)
     - 32.50 to 33.26 (36.75 to 37.58)
     - the same
     - the same
   * - spread in the groups (fF)
     - 0.767, 0.550, 0.340, 0.327 (0.822, 0.579, 0.348, 0.322)
     - the same
     - the same
   * - largest coupling across groups (fF)
     - 0.208 (0.240), s0_in1 and s0_ip2
     - the same
     - the same
   * - largest coupling between operands that never share (fF)
     - 0.329 (0.295), s0_in1 and s0_ip1
     - the same
     - the same
   * - spur with coupling (dBc)
     - -57.0 (-57.9)
     - -58.0 (-58.9)
     - -55.9 (-56.9)
   * - spur from the diagonal alone (dBc)
     - -68.2 (-70.7)
     - -69.2 (-71.7)
     - -67.2 (-69.7)

The coupling, not the spread, sets the array's spur. About 20 fF of each operand's wiring is to vss, most of it to the shields, so the operand node carries about 21 % more than its MiMs at the sized unit (19 % at 6.9 um). The sizing takes that wiring from ``diasc/layout_caps.py``, which is fitted to arrays drawn and extracted at three unit sides (``make layout-caps``).

Floorplan skeleton and area model
---------------------------------

``blocks/dft4/layout/floorplan.py`` draws the floorplan skeleton of dft4 (``make build/gds/dft4_floorplan.gds``) from the array and the switch cells, each drawn by its own script at the sizes given. The processing transmission gates with their drivers stand in four rows level with each cluster, the phi1 gates left of the array and the phi2 gates right of it. The 16 switch groups with their two drivers each form a band under the array, one row for each input wire and one column for each sample. Each pair of rows faces a band of ten metal 3 lines (smp0 to smp3, bot0 to bot3 and the two inputs of its rows), phi1 and phi2 run down the outer sides, and a vdd and vss ring on metal 4 closes it. The switches are not wired to the array yet. The routing channels between the array and the strips are drawn as reserved regions (layer 236/0), each as wide as the most nets that overlap at any point along it, at a pitch of 0.9 um (0.3 um runs with 0.6 um between them): 18 tracks on the left, 17 on the right and 20 along the bottom.

The area model (``diasc/area.py``) gives the bounding box of that skeleton. Its width is the larger of the core (array, two T-gate strips and fixed parts) and the switch-group band, and its height is the array's plus fixed parts. Every term is linear in the unit side or in the switch widths, and the coefficients are fitted to three skeletons drawn across the search's range by ``make area-model``, which writes ``diasc/tables/area.txt``. The model covers units from 5.9 to 8 um, sampling nfets from 1 to 4 um, processing nfets from 0.42 to 1 um and bottom-plate nfets from 2 to 8 um, and refuses any point outside. ``tests/test_area.py`` draws a fourth skeleton (unit 6.4 by 7.3 um, sampling 2.5 um, processing 0.6 um, bottom 5 um) and holds the model to its drawn area within 2 %. The model reads 31,834 um2 there, as drawn.

``make area-report`` prints the drawn area at the sizing against the area row, and at the least unit that the noise row allows at ss against the stretch row. The least unit comes from the flow graph's bin noise at ss with the high passives, and the MiMs alone. The figures below are from that command on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Part
     - Sizing, 6.9 um unit (um2)
     - Least unit, 5.9 um (um2)
     - Share at the sizing
   * - capacitor array
     - 14,290
     - 11,956
     - 44.5 %
   * - routing channels
     - 7,466
     - 6,934
     - 23.2 %
   * - switch strips
     - 3,089
     - 2,982
     - 9.6 %
   * - left unused by the strips
     - 2,961
     - 2,560
     - 9.2 %
   * - phase and input lines
     - 2,180
     - 2,150
     - 6.8 %
   * - supply ring
     - 2,139
     - 2,019
     - 6.7 %
   * - bounding box
     - 154.17 x 208.38 um = 32,126
     - 144.17 x 198.38 um = 28,600
     -

The area row of 15,000 um2 does not close at the sizing, and the array takes the most room. It takes 95 % of the row on its own, and 6,630 um2 of it are the four channels whose shielded trunks match the operand nets of each share group. The least unit of the noise row (5.9 um, 146.4 fF per operand at nominal passives and 168.4 fF at ss) saves 3,500 um2, far from the 8,000 um2 stretch, because the channels, strips, lines and ring do not shrink with the unit. Note that the operand's 37 fF of array wiring is left out of that noise figure.

The channels of the skeleton are counted, not drawn. Their 0.6 um spacing keeps the runs apart without shields, and the coupling between those runs is not yet known. Channels shielded like the array's trunks would be about 5 um wider on each side.
