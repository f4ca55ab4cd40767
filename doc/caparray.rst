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

The limit on the spread within a share group is 1 fF. The worst arrangement of a 1 fF spread in every group, with first-order sensitivities of every off-bin output maximised over the spread, gives -50.7 dBc at the low passives of ff. That leaves the -36 dBc spur row 14 dB for capacitor mismatch, settling and the sampler.

The matrix model runs the graph's events over the capacitance matrix. The bottom-plate net of a bank floats only between its release and the end of its bank's sampling, the operands of banks not yet sampled track the inputs, and every net that no event drives keeps its charge. With a diagonal matrix it gives the flow graph's own spur.

The figures below are from ``make array-check`` on the array at the 6.9 um unit (2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - MiM of an operand (fF)
     - 198.81
     - 227.69
     - 172.20
   * - wiring of an operand net (fF)
     - 36.75 to 37.58
     - 36.75 to 37.58
     - 36.75 to 37.58
   * - spread in the groups (fF)
     - 0.822, 0.579, 0.348, 0.322
     - the same
     - the same
   * - largest coupling across groups (fF)
     - 0.240 (s0_in1, s0_ip2)
     - 0.240
     - 0.240
   * - largest coupling between operands that never share (fF)
     - 0.295 (s0_in1, s0_ip1)
     - 0.295
     - 0.295
   * - spur with coupling (dBc)
     - -57.9
     - -58.9
     - -56.9
   * - spur from the diagonal alone (dBc)
     - -70.7
     - -71.7
     - -69.7

The coupling, not the spread, sets the array's spur. About 23 fF of each operand's wiring is to vss, most of it to the shields, so the operand node carries about 19 % more than its MiMs.
