.. written by `make cell-sizes` (python3 blocks/dft4/layout/cell_sizes.py), do not edit by hand

Switch cells
============

The driver, tgate and swgroup cells of dft4 are drawn by ``blocks/dft4/layout/driver.py``,
``tgate.py`` and ``swgroup.py`` from the devices of Magic's sky130 generators, placed and wired
with ``diasc/drawing.py``. Each transistor sits in its own guard ring and is turned so that its
width runs along x. The driver and the tgate hold one nfet under one pfet. The swgroup holds two
such pairs, wired as the transmission gates from in to a and from in to b, and to their right a
lone nfet that grounds the bottom plates, with the pfet row above it left free for wiring.

The nfet rings carry the vss rail on the cell's bottom edge and the pfet rings the vdd rail on
the top edge, both in metal 1 across the whole cell. The well and the ring implants reach the
sides and the rail edges, every tap keeps half the 0.27 um tap spacing to the boundary, and
signal lines stop 0.07 um short of the sides. Cells abutted in a row, or rows mirrored about a
rail, are meant to join their rails, wells and implants and nothing else. A row of driver,
tgate and swgroup cells with mirrored rows above and below was drawn once and was clean in
signoff drc. That abutment is not part of CI. The height of a cell does not change with the
device widths, and its width follows the wider device of each column.

The driver and tgate scripts read their widths from ``switches.driver`` and
``switches.processing`` of ``blocks/dft4/sizing.yaml``, and take ``--wn``, ``--wp`` and ``--l``
over them. The swgroup script reads its transmission gates from ``switches.sampling`` and its
bottom plate nfet from ``switches.bottom``. It takes the same three options for the gates, and
``--wb`` and ``--lb`` for the bottom plate nfet.

Ports
-----

Every port is labelled in the top cell, on metal 1 unless the table gives metal 2. The swgroup's
inputs are on its left side and its array nets on the right.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Place
   * - driver
     - in
     - left side, between the devices, joined to both gates
   * - driver
     - out
     - right side, between the devices
   * - tgate
     - phi
     - left side, level with the nfet gate
   * - tgate
     - phib
     - left side, level with the pfet gate
   * - tgate
     - a
     - left side, between the devices
   * - tgate
     - b
     - right side, between the devices
   * - swgroup
     - in
     - left side, between the devices
   * - swgroup
     - smp
     - left side, level with the nfet gates, on metal 1 and metal 2
   * - swgroup
     - smpb1
     - left side, level with the pfet gates
   * - swgroup
     - smpb2
     - left side, metal 2 over the vdd rail
   * - swgroup
     - bot
     - left side, metal 2 over the vss rail
   * - swgroup
     - a
     - right side, above the lone nfet
   * - swgroup
     - b
     - right side, between the devices
   * - swgroup
     - bottom
     - right side, level with the lone nfet's drain
   * - all
     - vdd, vss
     - top and bottom rails

Sampler test cell
-----------------

``blocks/dft4/layout/sampler.py`` draws the ``sampler`` cell that signoff extracts for the
sampler benches. It abuts the drawn driver twice and a swgroup in one strip, the drivers making
smpb1 and smpb2 from smp, and places four unit MiMs of ``unit_capacitor`` on one metal 3 bottom
plate at the swgroup's array side. The two units of a form the lower row and the two of b the
upper row, each with its bottom plate contact strip on the outer edge. The top plates are joined
along each row in metal 4 and brought to the swgroup through via stacks that keep 1.34 um from
every MiM (capm.11). The inner nets bottom, smpb1 and smpb2 are labelled in the top cell beside
the ports, so that benches can probe them.

Drawn sizes
-----------

The table gives each cell at the sizing and at three study widths, with wp = 2 wn, the
swgroup's wb = 2 wn and L = 0.15 um. Device sizes are measured on the drawn gates, and the
cell size is its boundary. Each drawing was run through ``signoff run --only drc,lvs`` with a
temporary configuration that pairs it with its schematic netlist at the same widths, and the
last column gives that run's verdict.

=======  =======  =======  =======  =======  ======  ==========  ===========  ==========  ========
Cell     Drawing  wn (um)  wp (um)  wb (um)  L (um)  Width (um)  Height (um)  Area (um2)  drc, lvs
=======  =======  =======  =======  =======  ======  ==========  ===========  ==========  ========
driver   sizing   0.42     0.84              0.15    2.680       4.230        11.34       clean
driver   study    0.42     0.84              0.15    2.680       4.230        11.34       clean
driver   study    1        2                 0.15    3.840       4.230        16.24       clean
driver   study    2        4                 0.15    5.840       4.230        24.70       clean
tgate    sizing   0.42     0.84              0.15    2.680       4.230        11.34       clean
tgate    study    0.42     0.84              0.15    2.680       4.230        11.34       clean
tgate    study    1        2                 0.15    3.840       4.230        16.24       clean
tgate    study    2        4                 0.15    5.840       4.230        24.70       clean
swgroup  sizing   1        2        2        0.15    11.380      4.230        48.14       clean
swgroup  study    1        2        2        0.15    11.380      4.230        48.14       clean
swgroup  study    2        4        4        0.15    17.380      4.230        73.52       clean
swgroup  study    4        8        8        0.15    29.380      4.230        124.28      clean
=======  =======  =======  =======  =======  ======  ==========  ===========  ==========  ========
