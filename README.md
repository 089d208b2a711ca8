# eurymatch

eurymatch is a Python library of matched SKY130 layout primitives, and the 1.2 V microphone preamplifier for a behind-the-ear processor that is built from them. One frozen parameter object describes a primitive. From it we write the schematic netlist, a Magic Tcl script that places the kit's own device generators and wires them, and through make the layout. A designer changes a size or a pattern and regenerates a clean layout instead of redrawing it.

The preamplifier is the capacitive-feedback amplifier of *Design of low power preamplifier IC for cochlear implant using split folded cascode technique* (section 1.1), with a two-stage split folded cascode OTA redesigned for 1.2 V.

## Tools

The build needs Magic, netgen, ngspice, KLayout, GNU make, Python 3.11 and the `signoff` command, with the SKY130A PDK in `$PDK_ROOT`. `signoff` is our sign-off, and only a run that ends in SIGNOFF PASS is signed off. Python packages are pinned in requirements.txt and go into `.venv`.

## Commands

Set up and build every netlist and layout from source (this also runs the geometry checks):

    make

Run the tests:

    make test

Sign-off judges the build with the configuration signoff/preamp.toml, and signoff/pending lists every item that is still open with its reason. The committed netlists in netlist/ must equal a fresh build, which sign-off compares. The Makefile target views refreshes them after a change to a writer.

## Cells

| cell | contents | ports |
| --- | --- | --- |
| pair_split | PMOS input pair, W 160 um and L 2 um per side in four halves, cross-coupled quad, inside an n-well ring and a substrate ring | inp inn d1a d1b d2a d2b tail nw vss |
| pair_split_abba | the same pair at the reference paper's 20 um by 2 um per half, one mirrored row, with both rings. It tests the one-row pattern and is not meant for the OTA, whose offset budget it cannot meet at that size | inp inn d1a d1b d2a d2b tail nw vss |
| ring_nwell | n-tap and metal1 ring in an n-well | nw |
| ring_sub | p-tap and metal1 ring | vss |

The halves are M1a and M1b (gate inp, drains d1a and d1b) and M2a and M2b (gate inn, drains d2a and d2b). Each half is placed in two mirrored places, so its gate centroid lies at the centre of the array. Every matched row ends in dummy fingers (three at each end of pair_split, one in pair_split_abba) whose gate is on nw and whose source and drain are on the tail.

## Layout flow

| view | written by | path |
| --- | --- | --- |
| schematic netlist | eurymatch.spice | build/netlist/CELL.spice, committed as netlist/CELL.spice |
| layout script | eurymatch.magic | build/tcl/CELL.tcl |
| matched groups | eurymatch.magic | build/gds/CELL.json |
| layout | Magic in batch | build/mag/CELL.mag, build/gds/CELL.gds |

The build runs eurymatch.geometry on every GDS. It extracts nets from the GDS labels with KLayout and fails the build when the gate centroids of the halves of a matched group are more than one 5 nm grid step apart, when a matched row does not end in a dummy at both ends, or when a guard ring is not one closed loop of tap and metal1 on its own net around the group. A half is told apart by its gate net and its drain net together.
