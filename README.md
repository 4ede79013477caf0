# mfab

mfab is a cell library for the fabric tile of an embedded FPGA on IHP SG13G2, together with the Tcl loop that sizes its storage element. The tile is limited by its flip-flops and routing muxes, so the library puts them on a row denser than the kit's sg13g2_stdcell. The row is 3.36 um high (eight Metal1 tracks of 0.42 um) and has its own site and tracks. The loop tunes the device widths of the multi-mode pulse-triggered flip-flop mfab_mmff_1 for the highest toggle rate after extraction, with energy per cycle and cell area as constraints. Xschem schematics are the source of every cell and layouts are drawn by scripts. The flow's scripts are Tcl, except the layout scripts, which are KLayout Ruby.

The cells so far are mfab_inv_1, mfab_tap, mfab_fill_1, mfab_mmff_1, the configuration latch mfab_cfglat_1 and the one-hot routing mux mfab_rmux4_1. The libraries and benches cover tt (1.20 V, 25 C) and ss (1.08 V, 125 C), and the capture of mfab_mmff_1 is also checked at the sf and fs points of the bench mmff_cross. No wider range is claimed, and signoff/pending lists what is known to fail outside these corners. Everything that is not built or not met yet is a row of signoff/pending.

## Running

On a machine with the tools below and the kit in /opt/pdk, two commands build and check everything.

```
make          # every cell view and the routed blocks from source into build/
make test     # the same build, then our tests and signoff run signoff/mfab.toml
```

`signoff` is a tool that the project needs. It is installed on the machine (`signoff help` describes it) and is configured by signoff/mfab.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is a row of signoff/pending.

CI runs `bash .ci/run` as root in a fresh clone. It installs the Debian packages the flow uses (make, tcl, tcllib, patch) when they are missing, stops with a message when a tool or the kit is absent, and then calls `make test` with PDK_ROOT=/opt/pdk and PDK=ihp-sg13g2. It prints the time of every step, the ngspice processes, transients and processor time of every characterisation with their total, the pending list and a last line `N passed, N failed`, which counts our tests plus one for the verdict of `signoff run` (passed on SIGNOFF PASS or SIGNOFF OPEN). CI must end within 60 minutes, so `make test` is stopped if it reaches that limit, which counts as a failure.

## Tools

The EDA tools and `signoff` are installed in /usr/local/bin, and tclsh and tcllib come from Debian packages. The versions below were read on this machine.

| tool | version | asked for by the specification |
|---|---|---|
| Xschem | 3.4.7 | 3.4 |
| Magic | 8.3.629 | 8.3 |
| netgen | 1.5.321 | |
| ngspice | 45 | 45 |
| KLayout | 0.30.8 | |
| OpenROAD | 26Q2 | |
| OpenSTA | 3.1.0 | |
| Yosys | 0.69+post | |
| tclsh | 8.6.16 | |
| tcllib | 2.0 | |
| signoff | 1.6c | |

Xschem 3.4.7, the 3.4 release installed here, stands for the requested 3.4. The kit is the IHP SG13G2 open PDK in /opt/pdk/ihp-sg13g2.

## Tree

| folder | contents |
|---|---|
| cells/NAME/ | NAME.sch and NAME.sym (xschem), NAME.cdl, layout.rb (layout script), NAME.lef, NAME.v |
| template/ | the row template numbers for the layout scripts and the flow, the site LEF and the track script |
| layout/ | code common to the layout scripts (CDL reader, drawing, diffusion strip placer) |
| magic/ | Magic Tcl that writes LEF from the layout |
| char/ | the characterisers, which write Liberty (char/sequential.tcl for mfab_mmff_1, char/latch.tcl for mfab_cfglat_1), the library joiner, the Verilog writer, our constraint test, char/compare_liberty.tcl, which compares a rebuilt library with the committed one entry by entry, char/power.tcl, which runs OpenSTA's report_power on each cell and compares the flip-flop's energy a clock cycle with ngspice, and two studies of the mux: char/mux_fight.tcl (the current with several selects high) and char/mux_chain.tcl (delay and energy in a chain of muxes) |
| check/ | our own checks, such as the pin landing check and the row end check of a block |
| block/ | the OpenROAD flow, the check of each block's floorplan settings, the Magic merge, the OpenSTA script and the block netlists |
| benches/ | ngspice benches that `signoff run` simulates |
| lib/ | Liberty, one library per corner |
| signoff/ | mfab.toml, the locked limits mfab.limits.toml and the pending list |
| tests/ | tcltest files, the runner all.tcl and the list of known misses |
| tests/cases/ | test inputs that we write |
| tests/fixtures/ | test inputs taken from elsewhere |
| tests/faults/ | the patches of the specification's faults, which `signoff run` plants in a copy |
| doc/ | engineering notes (row template, block flow, characterisation, mfab_mmff_1, mfab_cfglat_1, mfab_rmux4_1, design review) |
| doc/cells/ | the comparison of each cell with its kit counterpart (`make comparison`), written by char/compare_kit.tcl from both Liberty files for mfab_mmff_1 and by char/compare_cells.tcl from ngspice runs on both extracted cells for mfab_cfglat_1 and mfab_rmux4_1, with our own notes from doc/cells/notes/ |
| build/ | everything `make` builds, not committed |

## Blocks

block/flow.tcl places and routes each block in OpenROAD from its structural Verilog netlist (block/NAME.v) and floorplan (block/NAME.tcl), with the built cell LEFs and the typical Liberty. It writes ODB, DEF, the routed netlist and OpenRCX parasitics into build/block/NAME/. block/merge.tcl writes the block GDS in Magic, check/row_ends.tcl checks that every row starts and ends with mfab_tap, and block/sta.tcl times the block in OpenSTA at each corner. mfab_chain, a chain of 64 mfab_inv_1 on four rows, is timed. mfab_reg, six mfab_mmff_1 whose modes come from configuration latches, with a routing mux between two of them whose selects come from four more, uses every row cell and is the block that signoff's routed check judges. doc/block.md gives the flow's settings and results. Outside CI, `make slice` runs a routing slice of our cells at three utilisations with signoff's routed check, and `make kit-block` runs the same slice in the kit's cells through ORFS and prints the comparison that doc/block.md holds.

## Views

Every view is rebuilt from source by `make`. The CDL comes from the schematic by xschem batch, the GDS from the layout script in KLayout, the LEF from the GDS by Magic, the extracted netlist from `signoff extract`, Liberty from our own ngspice runs on that netlist, and Verilog from the Liberty. GDS and extraction results stay in build/.

The CDL, LEF and Verilog of each cell and the Liberty of each corner are committed. They are generated files, committed together with the generator that makes them. `make views` copies the rebuilt files into cells/NAME/ and lib/, and `signoff run` fails when a committed view differs from the one just built. Each CDL names xschem and the schematic in its first line.

## Tests

`tclsh tests/all.tcl`, run from the top of the tree, runs every tests/*.test in its own tclsh. It prints each file's results and ends with the line `all.tcl: N passed, N failed, N skipped`, and it exits non-zero when anything failed. Options are passed on to tcltest, so `-file pin_landing.test` or `-match NAME` runs a part.

A test case that fails stays in the tree as a known miss. It carries the constraint `knownMiss`, which is never set, so it is reported as skipped, and tests/MISSES holds one row for it with the test name followed by the reason. In a full run the runner fails when a known miss has no row, when a row names no skipped test, and when a test is skipped for any other constraint, because a check that cannot run must not pass quietly.
