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
| res_array | the resistor primitive at the size of the sinks' degeneration (R2 to R5): res_xhigh_po at w 0.69 um, each two 33.4 um segments in series (210.7 kOhm at tt), ABBA order, one dummy segment per end, substrate ring. It is characterised on its own. mirror_degen draws its own resistors with the same code, so res_array is not wired to the sinks | r2a r2b r3a r3b r4a r4b r5a r5b vss |
| res_array_wide | the same primitive at the second width, two matched resistors at w 2.85 um, each two 20 um segments in series, ABBA order, one dummy per end | rw1a rw1b rw2a rw2b vss |
| mirror_degen | NMOS sinks M3a, M3b, M4a and M4b with their degeneration, and the diode-connected reference | g d3a d3b d4a d4b vss |
| mirror_degen_tail | PMOS tail mirror of the input pair with its degeneration, body and resistors on vdd | g tail vdd vss |
| mirror_degen_small | the sink mirror at ratio 8, four output rows | g d3a d3b d4a d4b vss |
| mirror_degen_tail_small | the tail mirror at ratio 32, four output rows | g tail vdd vss |
| pseudo_res | both feedback pseudo-resistors, each one back-to-back pair of pfet_01v8_lvt elements of four units (W 0.42 um, L 3.5 um) in series, a replica of 16 units in a well of its own, two identical followers of the common source for the elements' well and the replica's, a level shift, a hold MiM and two centring MiM units (study/pseudo_res/compact.rst) | out inn ref inp vn vp vbc vdd vss |
| mirror_cascode | high-swing PMOS cascode load of the folded branches: sources M7 and M8 (4 fingers of W 2 um, L 4 um each, ABBA), cascodes M9 and M10 (4 fingers of W 2 um, L 1 um each, ABBA) and the bias diode M13 (W 0.42 um, L 12 um), 150 nA per branch with 25 nA into M13 | in out vcp vdd vss |
| mirror_cascode_half | the same load with half the fingers (2 of each device), one finger per place | in out vcp vdd vss |
| cascode_stack | NMOS cascodes M5a, M5b, M6a and M6b, 4 fingers of W 4 um, L 1 um each, in one row 5a 5b 6a 6b 6b 6a 5b 5a on the shared gate vcn, 75 nA each | s5a s5b s6a s6b d5a d5b d6a d6b vcn vss |
| cascode_stack_half | the same stack with half the fingers | s5a s5b s6a s6b d5a d5b d6a d6b vcn vss |
| cap_array | both input networks in one array of cap_mim_m3_1 units of 10 um by 10 um (about 200 fF): Cin_n (100 units, in_n to inn), Cin_p (100 units, in_p to inp), Cf_n (out to inn) and Cf_p (fb_p to inp) on a 12 by 17 grid, each group point-symmetric about the centre with both Cf units at the centre, two spare units there, one ring of dummy units on vss, substrate ring. The preamplifier ties in_p and fb_p to vss | in_n in_p out fb_p inn inp vss |
| cap_array_small | Cc of four units of 8.66 um by 8.66 um (about 0.6 pF) on a 2 by 2 grid, with its dummy ring and substrate ring | ccb cca vss |
| pr_bias | turns ipr (eight NMOS fingers W 4 um, L 10 um, 1.65 nA at 27 C) into the lines vn, vp and vbc of pseudo_res. Without its start-up timer | ipr vp vbc vdd vss |
| bias | weak-inversion constant-gm reference set by res_xhigh_po, with a start-up chain, and every line of the OTA: the sinks' reference into mirror_degen's g, the tail's out of mirror_degen_tail's g, vcn, the current out of mirror_cascode's vcp, the second stage's load gate vload, vref and ipr. Schematic only | gsink gtail vcn vcp vload vref ipr vdd vss |
| ota | the two-stage split folded cascode OTA: pair_split, mirror_degen, mirror_degen_tail, cascode_stack, mirror_cascode, bias, a class-A second stage and Cc (cap_array_small) behind a nulling resistor. Schematic only | inp inn out vref ipr vdd vss |

The halves are M1a and M1b (gate inp, drains d1a and d1b) and M2a and M2b (gate inn, drains d2a and d2b). Each half is placed in two mirrored places, so its gate centroid lies at the centre of the array. Every matched row ends in dummy fingers (three at each end of pair_split, one in pair_split_abba) whose gate is on nw and whose source and drain are on the tail.

The two mirrors were sized in study/mirror_degen at tt, with the reference currents as ideal sources, and changed after the review in doc/design_review.rst (MR-1 and MR-4). Each unit is one finger, and each reference is two units in series, which halves its current against one unit and keeps the matched unit.

| | mirror_degen | mirror_degen_tail |
| --- | --- | --- |
| device | nfet_01v8_lvt | pfet_01v8_lvt, body on vdd |
| unit W / L | 5 um / 5 um | 10 um / 7.5 um |
| outputs | four sinks of 8 units (200 um2 each) | one tail of 32 units |
| reference | 2 units in series, 29.7 nA into g | 2 units in series, 25 nA out of g |
| current ratio | 16 | 64 |
| output current at tt | 0.471 uA per sink | 1.533 uA |
| degeneration per output | two 14.3 um segments at w 0.35 um, 210.7 kOhm, 0.10 V | one 9.9 um segment at w 0.69 um, 31.2 kOhm, 0.05 V |
| reference resistor | 32 segments, 3.37 MOhm | 64 segments, 2.0 MOhm |
| transistor rows | 8 rows of two places (2 fingers each) and the reference row in the middle, 1 dummy per row end | 4 rows of four places and the reference row in the middle, 1 dummy per row end |
| resistors | two rows beside the transistors, each half of every resistor | one row below the transistors |

Both mirrors are 2-D common-centroid arrays (doc/primitives.rst, Layout of the mirrors). The reference is a row of its own in the middle, and each output row below it comes back above it reversed in x at the same distance, so every output is point-symmetric about the reference. Each row is one diffusion. Where two neighbouring places would share a stripe on different nets (two sink sources), one isolation finger with its gate on the off rail (vss, or vdd in the tail) separates them. The schematic lists the dummies and isolation fingers too, counted from the same row plans. The outputs' resistor segments sit at the ends of each resistor row and the reference's in the middle, one dummy segment per end. In mirror_degen_tail the resistors sit inside the n-well ring, so their substrate terminal is vdd. mirror_degen_small and mirror_degen_tail_small are second sizes with half the ratio.

The two-unit references read low against an exact ratio, by 0.8 % in the sinks and 4.2 % in the tail (doc/primitives.rst), so the bias cell sets its reference currents for the currents it needs. The two references together draw 0.055 uA of the plan's 0.2 uA bias row.

pseudo_res is two columns, one per side, with a band between them. The right column is the mirror image of the left. A column stacks, from the bottom, the NMOS section (the followers' cascodes, the level-shift sink and common-gate device, and the followers' drain diodes with the sinks mirrored from them), the PMOS section on vdd (the followers' sources and the load stack in rows of three), the two follower wells and a replica section with the replica's cascode between its rows. The band holds one replica section of each side and the elements of both sides about one centre: the inverting pair's two elements in one section, and the other side's above and below it as mirror images, so both pseudo-resistors have their centroid at the middle. The MiM units sit over the element sections whose wells they load. Risers run on metal3 over the rows, each side's band nets on the band's flank, joined to the columns by metal4 straps, and vn, vp, vbc, vdd and vss run along the bottom on metal4. A net on one metal2 track only gets no riser and is labelled on its track. No PMOS in a signal well has a terminal on vss, so Magic lumps no p-tap area on a device of such a well; the largest junction of any transistor of the extracted cell is 2.73 um2, on a dummy of the replica's well with every terminal on that well. pr_bias is one column of sections, as the other small cells are.

On the extracted cells, with an ideal OTA and the kit's n-well diode on every floating well, the output drifts by -10.7 mV to +3.7 mV at 400 mVpp over the seven points of the study with vref at 0.45 V, and by -19.3 mV to +3.8 mV at the bias cell's own vref, f_lower is 5.6 Hz to 18.8 Hz, and the conductance and odd-symmetry rows are met at the three corners. THD is 0.086 % to 0.209 % and the gain 39.64 dB at tt, both short of what the design aimed for (signoff/pending). These figures are from study/pseudo_res/compact.py on the extracted cells, and study/pseudo_res/compact.rst names each run; the earlier circuits' studies are beside it.

After an overload that drives the output into a rail, the preamplifier recovers slowly, far more slowly than the high-pass time constant, because the pseudo-resistors carry little more than their small-signal current with a large voltage across them.

In cap_array the OTA-facing nets inn and inp are on the top plates (metal4), and the other end of each capacitor on the bottom plates (metal3). The bottom plate lies under the whole unit, so it carries the unit's area and fringe capacitance to the substrate (the kit gives metal3 12.4 aF/um2 and 41 aF/um to the substrate, about 0.33 pF over the 100 units of Cin_n, and extraction puts 0.49 pF between in_n and vss and 0.53 pF between in_n and in_p, whose tracks run under each other's plates). The top plate sees the substrate only through the bottom plate's edge, so it carries none of that. Each unit takes its bottom plate down through a via2 beside its capm to a metal2 track under its own row, where the plate shields the track from the top plates. The top plates stay on metal4. A unit on inn drops to a track in the gap below its row and a unit on inp rises to one in the gap above, so each gap holds one track of each net and no stub crosses a track. Both sets of tracks start at the array's left edge, so the two nets have the same wiring, and a dummy ties its top plate to its own bottom plate. cap_array_small is drawn the same way with its one top net.

`make input-cap` extracts cap_array with `signoff extract` and runs eurymatch.input_cap on the netlist. It sums the capacitors that extraction adds on inn and on inp, leaves the drawn MiM units out, prints both totals and fails when they differ by more than 5 % of the larger. CI runs it after sign-off.

`make area` measures every built GDS with eurymatch.area and prints the cell's bounding box, area, aspect ratio, fill (gate and MiM area over the box) and its budget from the plan's Area table. A second size of a primitive takes the budget of its family. It fails a cell over its budget or over an aspect ratio of 3 (pair_split_abba, one ABBA row by design, is exempt from the aspect ratio), unless signoff/pending lists the cell as eurymatch:area:CELL, and it fails a listed cell that meets its budget. CI runs it after sign-off.

The OTA and its bias cell are described in doc/sizing.rst, with the figures of the sizing code and of the benches. Every kit device with units in parallel is written with `m=N mult=N`. ngspice gives all m units of one instance a single mismatch draw, and the kit's own `mult` parameter scales that draw by one over its square root, so a schematic written with `m` alone showed the mismatch of one unit, not of N.

To size the OTA, print the windows, the supply current with the kit's temperature coefficient, f_lower and the paper's equations at every corner and crossing (about 20 s):

    .venv/bin/python -m eurymatch.sizing --tc-check --write doc/sizing_tables.rst

## Layout flow

| view | written by | path |
| --- | --- | --- |
| schematic netlist | eurymatch.spice | build/netlist/CELL.spice, committed as netlist/CELL.spice |
| layout script | eurymatch.magic | build/tcl/CELL.tcl |
| matched groups | eurymatch.magic | build/gds/CELL.json |
| layout | Magic in batch | build/mag/CELL.mag, build/gds/CELL.gds |

eurymatch.magic holds one module per primitive (pair, resistor, mirror, ring, pseudo) on a shared core in row.py, and array.py draws the 2-D mirrors. eurymatch/rows.py holds the placement of a transistor row (its fingers, dummies and isolation fingers), which the layout and the schematic writer both read. block.py stacks rows into sections, each inside its own tap ring, and places MiM units with their plates taken down to metal2 tracks. The core places a sequence of kit generator fingers (or resistor segments) as one row with its end dummies, joins the source and drain stripes to metal2 tracks over the diffusion where they fit and in lanes beside it otherwise, and carries every net to a metal3 riser or to the ring it is tied to. draw.py holds the drawing helpers and the rings.

The build runs eurymatch.geometry on every GDS. It extracts nets from the GDS labels with KLayout and fails the build when the centroids of the members of a matched group are more than one 5 nm grid step apart, when a matched row does not end in a dummy at both ends, or when a guard ring is not one closed loop of tap and metal1 on its own net around the group. A transistor member is told apart by its gate and drain nets, and by its source net where the group file gives one (the mirrors, whose devices share the gate). A resistor member is the series chain of res_xhigh_po bodies between its two terminal nets. A capacitor member is the set of MiM units whose top and bottom plates are on the nets it names, and its centroid is taken over the units' capm. Every capacitor group must also sit inside a complete ring of dummy units, one grid step outside its units on all four sides, with both plates of each dummy on the group's dummy net.

## Hdl21 view

eurymatch.hdl21_view builds an Hdl21 module for each cell from the same parameter object the plain SPICE writer reads. The kit's transistors and resistors come from sky130-hdl21. The view runs in a venv of its own, `.venv-hdl21`, pinned in requirements-hdl21.txt, because Hdl21 brings pydantic, protobuf, numpy and pandas that the main venv does without. To netlist every cell through Hdl21:

    make hdl21

This builds the venv on first use and writes build/hdl21/CELL.spice. One cell is netlisted with `.venv-hdl21/bin/python -m eurymatch.hdl21_view DIRECTORY CELL`. Inside Python, `eurymatch.hdl21_view.module(params, name)` returns the module, to be instantiated in a larger Hdl21 design.

The plain writer stays the reference. Its netlists are the ones that netlist/ keeps and sign-off reads. tests/test_hdl21.py compares the two views of every cell, so `make test` builds `.venv-hdl21` as well. The views must have the same kit devices with the same sizes to the nanometre, the same counts and the same connections. Internal nets are matched by their place in the circuit, not by name. Drain and source of a transistor count as interchangeable, and so do the two ends of a resistor segment, but the plates of a MiM unit do not. sky130-hdl21 gives its MiM capacitor no multiplier, so the view declares the kit's cap_mim_m3_1 as an external module with w, l and m. A new primitive needs a builder in eurymatch.hdl21_view, or its cells fail that test with the name of their class.

## Changing a cell

Every cell is one parameter object in eurymatch/cells.py. To change a size or a pattern, edit that object, for example the sinks' unit length in `MirrorDegen(..., w=5, l=5, ...)`, and rebuild:

    make                 # netlists, layouts and the geometry check
    make views           # copy the new netlists into netlist/
    make test
    signoff run signoff/preamp.toml

A parameter that the primitive cannot draw (a res_xhigh_po width the generator does not have, an unmirrored pattern, a ratio that does not split evenly about the reference) raises ValueError naming the field, and nothing is written. A new cell takes an entry in eurymatch/cells.py, its name in CELLS in the Makefile, and a [[cell]] entry with its ports in signoff/preamp.toml. When a writer changes, the fault patches are written again from the new sources (next section).

## Fault patches

Each patch in tests/faults/ plants one deliberate bug, and signoff applies it to a copy and expects the named check to fail. tests/faults/make_patches.py writes every patch from the current sources, so after a change to a writer the patches are refreshed with

    python3 tests/faults/make_patches.py
