Characterisation of the primitives
==================================

Each primitive of the OTA's first stage is measured by sign-off on its extracted netlist, with ideal sources around the cell, at the three corners of the specification (tt at 1.2 V and 27 C, ss_1v1_85c with high resistors, ff_1v3_0c with low resistors). The rows are our own [[spec]] rows in signoff/preamp.toml, and the benches are in benches/. Mismatch rows run 40 fixed seeds at tt.

Every figure below comes from ``signoff run signoff/preamp.toml`` on the commit that holds this note (spec/values.csv of that run), unless a line names another command. The seeds are fixed, so the run repeats exactly.

Sinks (mirror_degen)
--------------------

The bench drives 29.7 nA into g and holds the four sink drains at 0.6 V, then at 0.25 V. The limit on compliance is 5 %, and on the relative sigma 2 %.

===========================  ========  ==========  ==========
figure                       tt        ss_1v1_85c  ff_1v3_0c
===========================  ========  ==========  ==========
M3a current at 0.6 V         0.4714 uA 0.4709 uA   0.4715 uA
compliance, each sink        -1.93 %   -1.73 %     -2.21 %
===========================  ========  ==========  ==========

The four sinks agree in compliance to the fourth digit. The relative sigma over 40 seeds is 1.26 % (M3a), 1.23 % (M3b), 1.14 % (M4a) and 1.48 % (M4b) (``signoff sim signoff/preamp.toml mirror_degen --corner tt``). The one-row cell with 0.69 um resistors read 0.77 %, 0.84 %, 0.80 % and 1.01 %. The rise is the narrower degeneration resistors of the 2-D cell (see Layout of the mirrors), and the current and compliance figures above are the same to the fourth digit before and after.

Tail (mirror_degen_tail)
------------------------

The bench draws 25 nA out of g and holds the tail at 0.6 V below vdd, then at the headroom below vdd (0.2 V unless stated).

=============================  ========  ==========  ==========
figure                         tt        ss_1v1_85c  ff_1v3_0c
=============================  ========  ==========  ==========
tail current at vdd - 0.6 V    1.533 uA  1.539 uA    1.532 uA
compliance                     -1.54 %   -1.55 %     -1.59 %
compliance at 0 C              -1.54 %   -1.50 %     -1.59 %
=============================  ========  ==========  ==========

The relative sigma of the tail current over 40 seeds is 1.15 % (``signoff sim signoff/preamp.toml mirror_degen_tail --corner tt``), 1.05 % on the one-row cell. The table above is from ``signoff sim signoff/preamp.toml mirror_degen_tail --corner tt,ss_1v1_85c,ff_1v3_0c --samples 0`` on the 2-D cell and agrees with the one-row cell to the fourth digit.

Layout of the mirrors
---------------------

Both mirrors are 2-D common-centroid arrays (pattern common_centroid_2d). The reference stack is a row of its own in the middle. Below it lie rows // 2 rows of output placements, and above it the same rows again, each reversed in x and at the same distance from the centre, so every output is point-symmetric about the reference. The placements cycle through the outputs in ABBA order, so each sink of mirror_degen appears in four rows, twice left of centre and twice right. The parameter object refuses a row count that cannot fill the lower rows equally or mirror them.

- Rows face in pairs with their gates towards each other. Both gate lines of a pair share one off track (vss or vdd) between their g tracks, and every dummy and isolation gate is strapped to it with a 1 um strap, so no strap needs the ring.
- Source and drain tracks run over the diffusion, and the nets' metal3 risers stand over the array. Nets shared with the resistors (sref and each source) rise in a column between the two blocks.
- Tap strips lie between rows placed back to back and below the reference row (above it too when there are only two output rows), which keeps every diffusion within the 15 um of the latch-up rules.
- The resistors go beside the transistors, or below them where that gives the smaller box. In mirror_degen they are two rows, the upper the lower reversed, and each resistor runs through a middle net from its half in the lower row to its half in the upper one.

To fit mirror_degen into its budget the degeneration moved from 0.69 um to 0.35 um segments of 14.3 um, which read the same 105.4 kOhm per segment at tt as 33.4 um at 0.69 um (ngspice op on the combined library). The tail keeps 0.69 um segments, because at 0.35 um its sigma read 2.06 % against the 2 % row.

==========================  ==========================  ==========================  ======  =====
cell                        one row (um2, aspect)       2-D (um2, aspect)           budget  fill
==========================  ==========================  ==========================  ======  =====
mirror_degen                18,955, 4.40                4,435, 1.09                 4,500   33.8 %
mirror_degen_tail           11,610, 8.95                7,594, 1.08                 6,000   43.5 %
mirror_degen_small          -                           3,319, 1.02                 4,500   24.1 %
mirror_degen_tail_small     -                           4,769, 1.72                 6,000   44.0 %
==========================  ==========================  ==========================  ======  =====

The figures are from ``make area``. mirror_degen_tail stays over its budget and is listed in signoff/pending with the reason. The second sizes have half the ratio (8 and 32), four output rows each, and no benches of their own. drc, lvs and pex pass on all four in sign-off, and ``make check`` passes their geometry. The planted fault mirror_row_copied makes the top row of mirror_degen a copy of the bottom row instead of its mirror, and ``make check`` reports a centroid mismatch of 3.97 um in x for the two sinks of that row.

At ss, 1.1 V and 0 C, ``signoff sim signoff/preamp.toml mirror_degen_tail --corner ss_1v1_85c --at temp=0 --at headroom=H`` gives -1.50 % at 0.2 V of headroom, -2.24 % at 0.162 V (the headroom at vref = 0.4 V with the input pair's simulated Vsg of 0.538 V, design review MR-1) and -4.99 % at 0.12 V.

Resistors (res_array)
---------------------

The bench holds 0.1 V across each resistor. Each member reads 210.71 kOhm at tt, 242.28 kOhm at ss_1v1_85c and 179.12 kOhm at ff_1v3_0c. The relative sigma over 40 seeds is 0.84 % (R2), 0.76 % (R3), 0.69 % (R4) and 0.74 % (R5), against a limit of 1 %.

The corner values follow the sheet resistance alone (2300 and 1700 ohm per square), because the combined library gives this resistor no temperature coefficient. study/res_tc shows that, and tests/test_kit_models.py fails if the kit changes it.

Cascode load (mirror_cascode)
-----------------------------

The bench draws 150 nA (one folded branch) out of in and 25 nA out of vcp into M13, and holds out at mid-rail, then 50 mV either side of it for the output resistance, then 0.3 V below vdd. The swing row runs every corner at 1.1 V.

==================================  ===========  ==========  ==========
figure                              tt           ss_1v1_85c  ff_1v3_0c
==================================  ===========  ==========  ==========
output current at mid-rail          0.1502 uA    0.1502 uA   0.1503 uA
output resistance                   1270 MOhm    1328 MOhm   1183 MOhm
current at vdd - 0.3 V, at 1.1 V    -0.37 %      -0.44 %     -0.37 %
M7's source-drain voltage           217 mV       245 mV      203 mV
==================================  ===========  ==========  ==========

The output current and M7's source-drain voltage are printed by the bench and were read with ``signoff sim signoff/preamp.toml mirror_cascode --corner C``. The row asks for 20 MOhm. A first-stage gain of 86 at the input pair's 15.2 uS needs 5.7 MOhm at the node, so each side at least 11 MOhm.

Cascodes (cascode_stack)
------------------------

The first bench draws 75 nA (half a folded branch) out of each source, with the gate at 0.55 V and every drain at 0.38 V, the lowest folded-cascode node of the plan. Each drain current is within 0.03 % of its source current at every corner (the largest at ss_1v1_85c, where the drain junction leaks), against the 5 % limit. The source settles at 193 mV, 225 mV and 187 mV at tt, ss_1v1_85c and ff_1v3_0c for that gate voltage (``signoff sim signoff/preamp.toml cascode_stack --corner C``). The OTA's bias must set the gate for the 0.23 V to 0.26 V the sinks need.

The second bench holds every source at 0.25 V and every drain at 0.38 V. Over 40 seeds at tt the sigma of (I5a + I5b - I6a - I6b) over the sum is 1.93 %, against a limit of 3 %. In the OTA a cascode's mismatch moves its branch current only through the sink's output resistance, so this figure guards the layout more than the offset.

Capacitor array (cap_array)
---------------------------

The array keeps its 10 um units on a pitch of 13.36 um across and 13.0 um up (8.66 um units on 12.02 um and 10.56 um in cap_array_small). Each unit takes its bottom plate (metal3) down through a via2 in the plate's right margin, 0.45 um from capm, to a metal2 track that runs under its own row. The plate covers the track, so no bottom-net track couples to inn or inp. The top plates stay on metal4. A unit on inn drops a stub to a metal4 track in the gap below its row, and a unit on inp raises one to a track in the gap above, so the 2.6 um gap between two rows holds one track of each and no stub crosses a track. Both sets of tracks start at the array's left edge and end on their own metal3 risers, the two nearest the array. A dummy ties its top plate to the generator's metal4 strap on its own bottom plate, so vss needs no track in the gaps.

=========================  ================  ==========  ==========  ======
cell                       box (um)          area (um2)  budget      aspect
=========================  ================  ==========  ==========  ======
cap_array, before          261.74 x 296.55   77,619      48,000      1.13
cap_array                  261.74 x 182.05   47,650      48,000      1.44
cap_array_small, before    52.38 x 64.19     3,362       2,500       1.23
cap_array_small            52.38 x 43.39     2,273       2,500       1.21
=========================  ================  ==========  ==========  ======

The areas are those of ``make area``. Before, a channel of nine metal2 tracks ran under every row, and the vertical pitch was 21.1 um.

The bench holds inn and inp at AC ground and drives 1 V at 1 kHz into one plate net at a time (in_n, out, in_p, fb_p), with the other three at AC ground. Cin/Cf of a side is the ratio of the two currents into its OTA-facing net, so the capacitance of the driven nets to ground does not enter it. In the preamplifier in_p and fb_p sit on vss, and the bench keeps them at AC ground while it reads the inverting side. An earlier version drove in_p together with in_n and fb_p together with out, and the 53.9 fF that extraction then put between in_p and inn entered the inverting ratio (99.61 at tt).

=====================  ========  ==========  ==========
figure                 tt        ss_1v1_85c  ff_1v3_0c
=====================  ========  ==========  ==========
Cin/Cf, inverting      99.79     99.82       99.77
Cin/Cf, non-inverting  99.96     99.97       99.96
=====================  ========  ==========  ==========

The figures come from ``signoff sim signoff/preamp.toml cap_array --corner tt,ss_1v1_85c,ff_1v3_0c --samples 0``. The limit is 100 within 1 %. With the channels under the rows the same bench read 99.73, 99.76 and 99.69 inverting and 99.69, 99.73 and 99.65 non-inverting. The non-inverting ratio rose because the wiring between fb_p and inp fell from 10.58 fF to 9.91 fF, and that coupling adds to Cf_p.

Over 40 seeds at tt (``signoff sim signoff/preamp.toml cap_array --samples 40``) the relative sigma of the inverting ratio is 0.039 %, against a limit of 0.2 %. The same seeds gave 0.046 % on the earlier layout. The redraw changed the extracted netlist, so the seeds fall on other draws, and 40 samples estimate a sigma only within about 11 %. Cin_n reads 21.59 pF and Cf_n 216.3 fF at tt on the extracted netlist. Each unit reads about 216 fF, of which 206 fF is the kit's model of a 10 um unit and the rest mostly the fringe from the top plate to its own bottom plate, which extraction adds as wiring to every unit alike.

``make input-cap`` reads 1485.8 fF on inn and 1490.1 fF on inp, 0.29 % apart, against 5 % (1.01 % before). ``signoff extract signoff/preamp.toml cap_array`` splits inn's total as follows.

=========  ===========  ==========  ============================================
net        before (fF)  after (fF)  what it is
=========  ===========  ==========  ============================================
in_n       990.6        984.3       the top plates' fringe, part of Cin_n
out        10.5         10.3        Cf_n's own fringe and the wiring beside it
inp        33.9         321.2       the inp tracks and plates beside inn's
vss        630.3        105.6       substrate and dummies
in_p       53.9         64.1        the tracks' fringe to in_p plates
fb_p       0.8          0.4
=========  ===========  ==========  ============================================

The wiring on inn, all but its own capacitors' plates (in_n and out), is 491.3 fF, or 2.3 % of Cin_n against the 3 % budget (648 fF). On inp it is 497.1 fF (inn 321.2, vss 110.4, in_n 65.1, out 0.4). The channel layout put 718.8 fF on inn by the same count. The tracks also fringe onto the in_n plates of the row they run beside, which we estimate below at about 64 fF, like the in_p share. That part adds to Cin_n and is inside the 984.3 fF. Counted in, the wiring is about 555 fF, still inside the budget.

The couplings that sit in parallel with Cf fell or held. inn to out is 10.29 fF (10.49 fF before), inp to fb_p 9.91 fF (10.58 fF), inn to fb_p 0.37 fF (0.81 fF) and inp to out 0.37 fF (0.38 fF). Most of the first two is each Cf unit's own top-plate fringe.

The bottom nets now run under each other's plates, so extraction puts 528 fF between in_n and in_p (105 fF before) and 494 fF between in_n and vss (738 fF). In the preamplifier in_p sits on vss, so the input in_n carries about 1.02 pF to ground against 0.84 pF before. The microphone drives that load, and it does not enter Cin/Cf.

Hand calculations
-----------------

These are meant to catch a factor of 2 or a wrong sense, not to reproduce the last digit.

- Resistance at tt. Two segments of 33.4 um at 0.69 um are 96.8 squares, which at 2000 ohm per square is 193.6 kOhm. The kit's own equation narrows the body to w - 0.056 um, shortens it by 0.059 um and adds 92.1 ohm per head, which gives 210.72 kOhm against the 210.71 kOhm simulated. With 2300 and 1700 ohm per square the same equation gives 242.27 and 179.17 kOhm.
- Mirror ratio. A reference of two units in series is half a unit, so eight units per sink give 16 x 29.7 nA = 0.475 uA, and 32 units give 64 x 25 nA = 1.600 uA for the tail. The sinks read 0.8 % low and the tail 4.2 % low. The two-unit stack is not exactly a unit of twice the length, so the bias cell sets its reference currents for the currents it needs.
- Resistor sigma. The kit's coefficient of 4.64 % um over the body area (0.69 um x 66.8 um) gives 0.68 %, against 0.69 % to 0.84 % simulated.
- Sink and tail sigma. sigma(I)/I = sqrt((gm/I sigma_Vt)^2 / (1 + gm R)^2 + (gm R / (1 + gm R))^2 sigma_R^2), taken once for the output and once for the reference, with 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt, gm/I of 25.5 per volt (sinks) and 18.1 per volt (tail) from study/mirror_degen, and 0.1 V and 0.05 V of degeneration. The sinks' resistors are now 0.35 um by 14.3 um, so a sink's own resistor (two segments, 10.0 um2) varies by 1.47 % and the reference's (32 segments) by 0.37 %. That gives 1.25 % per sink (1.09 % from its own devices, 0.55 % from the reference devices and 0.26 % from the reference resistor, which move all four sinks together) and 1.22 % for the tail, against 1.14 % to 1.48 % and 1.15 % simulated. With the earlier 0.69 um resistors the same formula gave 0.80 % per sink, against 0.77 % to 1.01 %.
- Compliance. study/mirror_degen simulated the sinks at their present size as plain schematic decks and read -1.92 %, -1.71 % and -2.20 % at the three corners, against -1.93 %, -1.73 % and -2.21 % here. That is a second simulation of the same figure on another netlist. The tail was changed after that study and has no second simulation.

- Output resistance of the cascode load. (gm10 + gmb10 + gds10 + gds8) / (gds10 gds8) with the operating point at tt (gm10 2.83 uS, gmb10 0.68 uS, gds10 69.6 nS, gds8 40.7 nS) gives 1278 MOhm, against 1271 MOhm simulated on the schematic and 1270 MOhm on the extracted netlist (study/mirror_cascode/hand.cir).
- Headroom of the cascode load. In weak inversion the cascode M10 can run almost to zero Vsd before the current moves, so the output reaches vdd less M8's Vsd. At ss, 1.1 V, 85 C M8 holds 249 mV, and the current has fallen 1 % with the output 248 mV below vdd. The full Vdsat sum, M8's Vsd plus 4 kT/q for M10, is 373 mV and marks where both devices are saturated (study/mirror_cascode/headroom.cir).
- Cascode sigma. 5.456 mV um over the 16 um2 of each cascode gives 1.36 mV, and at gm/I of 1/(n kT/q) with n = 1.3 each current varies by 4.1 %, and the sum of four by 2.0 %. The simulation gives 4.1 % for one device (``signoff sim signoff/preamp.toml cascode_stack_match --samples 40``) and 1.93 % for the sum.

- Ratio sigma. The kit's MiM model varies each unit's capacitance by 0.0047 over the square root of its area in um2, 0.046 % for a 10 um unit. Cf is one unit and Cin a hundred, so the ratio varies by 0.046 % times the square root of 1.01, 0.047 %, against 0.046 % simulated.
- Parasitics of the input nets. Each of the 12 inn tracks is 253.6 um of metal4, 0.3 um wide, 3043 um in all, and 11 of them run beside an inp track at 0.8 um. With the kit's metal4 figures (magic/sky130A.tech, extract section) the sidewall capacitance (94 aF/um at 0.57 um, 67 aF/um at 0.8 um) gives 187 fF from track to track. Each track also faces the edges of the other net's top plates across 0.995 um (53.8 aF/um), 101 plates of 9.61 um on each side, 105 fF, and the two metal3 risers run 131.6 um side by side at 0.4 um (74 aF/um), 10 fF. That makes 301 fF between inn and inp, against 321 fF extracted. To the substrate the tracks add 8 fF of area (8.42 aF/um2) and, with one edge's fringe taken as unshielded (36.7 aF/um), 112 fF, and the riser 13 fF, 133 fF against the 106 fF extracted on vss. The metal4 fringe onto the metal3 plates (70.5 aF/um), counted in full along the 1186 um of in_p plate that the inn tracks pass, is 84 fF against 64 fF extracted. The sum, 518 fF, is 5 % over the 491 fF extracted. The hand count leaves out the shielding of the fringe by the plates and the other track, the stubs, the inn riser's coupling to the dummy column beside it, and the crossings of the tracks over and under the other risers.

Branch starvation
-----------------

Each folded branch carries 0.15 uA, which is what is left of one side's two sinks (0.95 uA) after its two input halves (0.8 uA). With the hand sigmas above, the two sinks of one side vary by 9.3 nA (5.8 nA common through the reference, 5.2 nA from each sink on its own) and half of the tail by 9.7 nA. One side's branch then varies by 13.4 nA, and four sigma is 54 nA, about a third of the branch current (47 nA with the earlier resistors). The bias cell's own reference currents add to this and are not in it (design review MR-3).

Not measured here: the ss and ff mismatch sections, process Monte Carlo, the spread of the bias cell's reference currents, noise, and the length-of-diffusion and well-proximity terms, which extraction does not carry.
