# diasc

diasc sizes passive charge-domain front ends (charge sharing, capacitive scaling and FFT-style butterflies) on SKY130 at 1.8 V from the equations of the reference thesis, Passive Switched-Capacitor based Filter Design, Optimization, and Calibration for Sensing Applications (M. Sturm, University of Minnesota, 2013). Each sizing is then proved in ngspice and in layout. The proving block is dft4, a pseudo-differential complex 4-point charge-domain DFT sampling at 100 MS/s.

The project is being built cell by cell. Today it holds share2, the two-point share cell of dft4, from schematic to a layout that is clean in DRC, LVS and extraction, and the model library that the commands stand on: the charge-domain operations, their noise, clock feedthrough, charge injection, capacitor mismatch, settling with voltage-dependent switches, the output-copy wire swap and switch energy, with the switch tables of the kit at tt, ss and ff (`doc/model.rst`). dft4 is described as a flow graph of operations on named capacitors, which gives its ideal and actual matrices, its noise event by event, its switch list and its share pairs. The sampler of dft4 (one input wire of one bank: a switch group, its two drivers and four unit MiMs) is characterised over V_CM, V_FS, switch width and corner in a committed table. `diasc explain dft4` prints every row of the specification term by term for the sizing in `blocks/dft4/sizing.yaml`. `diasc check share2`, `share2u`, `sharemul` and `sampler` hold the model to ngspice on those cells (`doc/cell_checks.rst`). The dft4 schematic is generated from the flow graph and the sizing, from the cells its layout will be placed from (switch groups, processing transmission gates, drivers and a capacitor array), and its tone, settle and Monte Carlo benches hold it to every row of the specification but the area and the noise row, whose figure leaves out the bottom-plate switches' noise at read-out (`doc/dft4_schematic.rst`). The switch cells are drawn with klayout.db from Magic's device generators through one module of drawing helpers (`diasc/drawing.py`) and are clean in DRC, LVS and extraction (`doc/switch_cells.rst`). The capacitor array is placed from the flow graph in one common-centroid cluster per share group and drawn with shielded trunks that match the operand nets of each group. It is clean in DRC, LVS and extraction, and `make array-check` holds the extracted capacitance of every operand net to its share group and prints the flow graph's spur over the extracted capacitance matrix. A floorplan skeleton of dft4 gives the area model, and `make area-report` prints the drawn area against the area row (`doc/caparray.rst`). `python3 -m diasc.sampler_table extracted` prints the sampler's figures on its drawn and extracted test cell beside the table (`doc/cell_checks.rst`). `diasc check dft4` holds the model to those benches at every corner it is given (`doc/dft4_check.rst`). `diasc size` chooses the sizing for the least drawn area under every row at every corner with SciPy, making the sampler table again where it lands (`doc/sizing.rst`). The commands `build` and `signoff` are not built yet, and each says so.

## Setting up

On a fresh machine with the SKY130 PDK in `$PDK_ROOT`, xschem, Magic, KLayout, ngspice and netgen:

```
make dft4    # netlists, device cells, layouts and the sign-off run of dft4, as far as they exist
make test    # the tests, the cell checks and the whole sign-off
```

Each target installs the Python packages it is missing (the diasc package with pytest, PyYAML, klayout, NumPy and SciPy).

## Sign-off

The machine's `signoff` command is needed. It is the project's sign-off: `make dft4` and `make test` run `signoff run signoff/dft4.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. The locked specification is copied into `signoff/` unchanged.

## Layout of the repository

| Path | Contents |
|---|---|
| `diasc/` | the Python package and its command line |
| `blocks/dft4/` | the block description `dft4.yaml`, the sizing `sizing.yaml`, cell sizes, xschem schematics and symbols (dft4 and its cells swgroup, tgate, driver and caparray, share2, and the characterisation cells sampler, share2u and sharemul), benches, the Magic Tcl device generator and the klayout.db cell generators |
| `kit/` | the ngspice decks and generator of the switch tables |
| `signoff/` | `dft4.toml`, the locked limits, the pending list |
| `doc/` | the model manual, the cell checks, the dft4 schematic and its check, the drawn switch cells, the capacitor array and floorplan, the sizing and the first sizing, the design review table and the CI time table |
| `tests/` | pytest, `cases/` for inputs the project writes, `faults/` for deliberate test bugs |
| `.ci/run` | installs what CI uses and runs `make test` |

Nothing built is committed. Netlists, device cells, GDS and sign-off reports are written under `build/`. Generated files are committed with their generators, and each says so in its first line, or in the line after the title of a deck:

| File | Written by | Time on this machine |
|---|---|---|
| `diasc/tables/switch_*.txt` | `python3 kit/switch_tables.py`, the bench `kit/switch_tables.spice` at tt, ss and ff through `signoff sim` | 87 s (2026-12-20) |
| `diasc/tables/sampler.txt` | `make sampler-table`, the sampler, tracking and sampler_energy benches over the table's grid, at the sizing's unit, bottom-plate switch and tracking time when `diasc size` makes it | 377 s with four runs at once (2026-12-20) |
| `blocks/dft4/sizing.yaml`, `diasc/tables/sampler.txt` | `make sizing` (`diasc size`), the least-area sizing, with the sampler table made again at its point | 2 min 36 s for a search that makes no table, 6 to 10 min more for each table made again (2026-12-21) |
| `blocks/dft4/xschem/dft4.sch`, `dft4.sym`, `caparray.sch`, `caparray.sym` | `make dft4-schematic`, from the flow graph and the sizing | 0.5 s (2026-12-20) |
| `blocks/dft4/benches/tone.spice`, `mc.spice` | `make tone-bench`, from the sizing, the dft4 symbol and netlist | 1.1 s for both (2026-12-20) |
| `blocks/dft4/benches/settle.spice` | `make settle-bench`, from the sizing and the dft4 symbol | 0.6 s (2026-12-20) |
| `blocks/dft4/benches/dft4_noise.spice` | `python3 -m diasc.dft4_noise deck`, from the dft4 netlist and the frame timing | 0.5 s (2026-12-20) |
| `diasc/tables/layout_caps.txt` | `make layout-caps`, the array's wiring per operand and the floorplan's phase lines, extracted from drawn layouts | 40 s (2026-12-20) |
| `diasc/tables/area.txt` | `make area-model`, the area model fitted to three floorplan skeletons drawn across the search's range | 22 s (2026-12-20) |
| `doc/switch_cells.rst` | `make cell-sizes`, the switch cells drawn at the sizing and at three widths each, each drawing through signoff drc and lvs | 60 s (2026-12-20) |
