Design review
=============

The plan was read for failing cases before design work started, and again later by a second reader. Each row below gives the case, how severe it is, what was changed or why nothing was, and the test or run that covers it. Where the covering test belongs to a later step of the plan, the row names that step, and signoff/pending carries it until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - DR-1
     - high
     - With the halves placed A B B A over B A A B, M1a and M1b sit a row apart, so a centroid check per half fails on a clean build. Checked per side instead, AABB over BBAA still centres both sides and the AABB fault goes unseen.
     - The four halves form a cross-coupled quad, A1 B1 B2 A2 over A2 B2 B1 A1, so every half is centred. Only mirrored patterns are accepted. The AABB fault is planted in the one-row group pair_split_abba.
     - make check passes on pair_split and pair_split_abba with one member per half. Faults aabb_pattern and quad_row_copied fail the geometry check in ``signoff run``. tests/test_views.py, test_quad_centres_every_half and test_one_row_is_mirrored_per_half. tests/test_params.py, test_mirrored_patterns_only.
   * - DR-2
     - high
     - A unity-gain follower after the folded cascode needs its node to swing 0.2 V divided by the follower slope, while the Vgs of nfet_03v3_nvt moves from -0.26 V to +0.28 V over size and corner. No follower size holds the node in its window at ss, 1.1 V, 0 C and at ff, 1.1 V, 85 C together.
     - A class-A common-source second stage with Miller compensation. The folded-cascode node then moves by millivolts around the second-stage Vgs, and vref is a ground-referenced level near 0.4 V.
     - Plan step 4 (the sizing code prints the input, output and folded-cascode windows at every corner and crossing) and step 6 (thd at ss, 1.1 V, 0 C and ff, 1.1 V, 85 C).
   * - DR-3
     - high
     - A diode-connected pseudo-resistor pair conducts 8.1 pS at tt and 1.9 nS at ff, 85 C, so a 5 Hz high-pass moves to about 1.2 kHz and the 1 kHz gain drops to about 36 dB. THD fails there too.
     - The feedback pseudo-resistor gates are biased from a replica carrying a fraction of the bias current, with f_lower held between 1 Hz and 50 Hz at every corner and under 100 Hz at every crossing. See SR-1 for the stacking.
     - Plan step 3 (operating point of pseudo_res at 27 C and 85 C) and steps 4 and 6 (f_lower from the sizing code, closed_loop and thd at ff, 1.1 V, 85 C).
   * - DR-4
     - high
     - The bias current scales as T/R(T), and res_xhigh_po falls by about 2.5e-3 per kelvin. A 2.8 uA typical design reaches 3.86 uA at 85 C and 4.49 uA with low resistors, past the 4 uA row.
     - The current is budgeted as I_tt (T / 300 K) R_tt / R(T, corner), with a typical total of 2.35 uA and never more than 2.4 uA. Two folded branches are stated.
     - Plan step 4 (op at ss, 1.1 V, 85 C in CI, compared with the sizing code) and step 7 (ff, 1.1 V, 85 C with low resistors in the crossings study).
   * - DR-5
     - medium
     - At 10.89 mV um, 160 um2 per side gives 1.22 mV of sigma for the pair alone, and with sinks and load the total reaches about 5.5 mV at 3 sigma. Forty samples estimate sigma only within about 11 %.
     - The input pair is at L 2 um (320 um2 per side, 0.86 mV sigma), the sinks have at least 50 um2 with degeneration, and the offset is budgeted device by device with 25 % margin to 6 mV.
     - pair_split is drawn at W 160 um and L 2 um per side (tests/test_views.py, test_width_per_side_is_the_plan_size). Each sink of mirror_degen has 200 um2 of gate over 0.1 V of degeneration, and the relative sigma of each sink current is a sign-off row (0.80 % to 0.97 % over 40 seeds, doc/primitives.rst). Plan step 4 (offset with 40 seeds in CI) and step 7 (500 samples against the per-device sum).
   * - DR-6
     - medium
     - Each folded branch carried 9 % of the sink current, so a 9 % error between the weak-inversion tail mirror and the sinks starves a branch, and that sample reads hundreds of millivolts of offset.
     - The branch current exceeds 4 sigma of the tail-to-sink mismatch, with the tail mirror sized and degenerated for it.
     - The sink and tail sigma rows of mirror_degen and mirror_degen_tail in ``signoff run`` (at most 2 %, measured 0.80 % to 0.97 % and 1.26 %). From the hand sigmas in doc/primitives.rst, four sigma of one branch's error is 50 nA against its 0.15 uA. Plan step 7 (the 500-sample target prints the lowest folded-branch current of each sample).
   * - DR-7
     - medium
     - A vref filter made of a pseudo-resistor and a MiM capacitor follows the leakage law of DR-3, so PSRR at 1 kHz falls to 43 dB at ss, 1.1 V, 85 C, and its noise reaches the input one to one.
     - No separate filter. The non-inverting network returns Cin and Cf to vss and its pseudo-resistor to vref, which low-passes vref far below the high-pass corner.
     - Plan step 6 (psrr and noise at ss, 1.1 V, 85 C with the full network).
   * - DR-8
     - medium
     - The bias cell that makes vref sits inside the OTA, whose ports had no vref, so the non-inverting network could not reach it and LVS with pins could not match.
     - The OTA exports vref, and the OTA benches tie inp to vref.
     - Plan step 6 (preamp LVS with pins) and step 4 (the offset log shows v(inp) equal to v(vref)).
   * - DR-9
     - medium
     - res_xhigh_po has generators for five widths only, and Magic extracts width-named subcircuits. A 1.0 um object would pass validation and fail in make, and a 0.69 um one would be netlisted under the bare name and extracted as sky130_fd_pr__res_xhigh_po_0p69.
     - Only the five widths are accepted, and every view writes the width-named device.
     - tests/test_params.py, test_res_width_not_in_table_refused (w = 1.0 raises ValueError) and test_res_width_named_device. LVS of res_array at 0.69 um in ``signoff run`` passes with 18 devices and 9 ports matched, and the extracted netlist names every segment sky130_fd_pr__res_xhigh_po_0p69. tests/test_primitives.py, test_mirror_refuses (res_w = 1.0 raises ValueError naming res_w).

The first review also recomputed four budgets and left them as they were: input noise near 9 uVrms, loop stability, area near 0.06 mm2, and the half-width fault at 15 mV to 30 mV of offset. CI time is recorded in every CI run.

Second review
-------------

A second reader worked four cases from the plan and the specification without simulating. We ran the shortest simulation that could show each one where that served. The pseudo-resistor runs are in study/pseudo_res, with ideal sources and an ideal OTA around the stacks, at tt 27 C and ff 85 C.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - SR-1
     - medium
     - Claimed that series pseudo-resistor elements on one fixed gate line act as one long device, so THD at 400 mVpp reaches tens of percent whatever the stacking. The simulation does not bear that out. THD stays at or under 0.16 % at f_lower = 1 Hz. At f_lower = 50 Hz it is 1.5 % with one element and 1.7 % with eight elements in one shared well, and every fixed-gate stack rectifies and pulls the output DC down by up to 125 mV.
     - The claim as stated is wrong, but the smaller fault is real. pseudo_res uses back-to-back pairs with a floating gate bias, which gave 0.081 % at 50 Hz with no DC shift, and its THD and output DC are simulated with the cell before layout.
     - study/pseudo_res (case1_thd_tt_50hz.cir, case1_well_thd_tt.cir). Plan step 3, held in signoff/pending under eurymatch:cell:pseudo_res.
   * - SR-2
     - high
     - After power-up the non-inverting input charges from 0 V to vref through its own pseudo-resistor into about 20.2 pF. With a fixed-gate stack set for f_lower = 1 Hz it took 125 s to reach 0.3 V and 182 s to settle within 10 mV, against 22 s and 59 s for a linear resistor of the same conductance. No row or bench shows this.
     - The preamplifier gets a start-up mode that drives both pseudo-resistors into strong conduction until inp reaches vref. The start-up bench checks the output DC level and the 1 kHz gain within a stated time.
     - study/pseudo_res (case2_startup_tt.cir). Plan step 6, held in signoff/pending under eurymatch:bench:startup.
   * - SR-3
     - medium
     - The pseudo-resistor gates need a replica bias that follows a current, but the bias cell sits inside the OTA and the OTA's ports carry no such output. A second bias cell would break the 2.4 uA typical ceiling. Not simulated, because the fault is in the port table.
     - The OTA port table gets a pseudo-resistor bias output, stated as a current or a voltage with its value and reference node, and the replica sits in one cell.
     - Plan steps 4 and 5, held in signoff/pending under eurymatch:cell:ota.
   * - SR-4
     - high
     - The centroid check told devices apart by gate net only, so it measured two centroids for four halves. A second quad row copied instead of mirrored puts M1a wholly in column 1 and M1b in column 4, yet both sides stay centred and the check passes.
     - Each half is named by its gate and drain nets together in the group file, and all four centroids must coincide within one 5 nm step. The copied row is a planted fault.
     - Fault quad_row_copied fails the geometry check in ``signoff run``. On a copy with that patch applied, make check put M1a at x = -13.74 um and M1b at x = +13.74 um. tests/test_views.py, test_layout_names_each_half_by_gate_and_drain.

Review of the first primitives
------------------------------

A reader who had no part in the work was given the plan, the specification and a short description of the change. The change covers the identification of each half by gate and drain net (SR-4), the pair_split ports with the n-well as its own port nw, the end dummies and the placement. The reader worked headroom, dummies, capacitance and offset cases with short ngspice runs of its own, which are not committed. Where a case was then reproduced in the project, the row names that run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - FP-1
     - medium
     - With one dummy at each row end, the inp halves hold the row-end places of the quad, and the kit's length-of-diffusion model puts the inp side 1.150 mV below the inn side at tt (1.130 mV to 1.158 mV at the three corners). The offset budget had no term for a mean.
     - pair_split is drawn with three dummies at each row end, which leaves 0.418 mV at tt. The quad order of DR-1 stays as it is.
     - study/lod (``python3 lod.py``), which reproduced the reader's figures. The 40-seed offset bench of plan step 4 does not see this term, because extraction carries no sa or sb.
   * - FP-2
     - medium
     - Estimated from strap lengths, the inp gate wiring would carry about 3.25 fF more than inn, past the 5 % input-capacitance band.
     - Not shown on the layout as drawn. Both gate tracks run the full row and reach a riser each, and ``signoff extract`` of pair_split gives 68.37 fF of wiring on inp and 68.03 fF on inn, 0.5 % apart.
     - The input-capacitance check of plan step 3 measures the OTA input nets.
   * - FP-3
     - medium
     - If the check took one side of a symmetric finger as its drain, alternate fingers would key on the tail and a correct quad would be flagged.
     - Already handled. A gate belongs to a member when its gate net matches and either of its two diffusion nets is the member's drain.
     - make check passes on pair_split. tests/test_geometry.py, test_gates_resolve_to_labelled_nets.
   * - FP-4
     - medium
     - At the reference paper's 20 um by 2 um per half, the one-row cell has 80 um2 per side, so the pair alone gives 3 x sqrt(2) x 10.89 mV um / sqrt(80 um2) = 5.17 mV at 3 sigma. That is past the 4.5 mV budget of the whole OTA.
     - No fix. pair_split_abba tests the one-row pattern and is not the OTA's pair, which is drawn at the plan size. The README says so.
     - Plan step 4 sizes the OTA from pair_split.
   * - FP-5
     - low
     - With one diffusion per row, an odd finger count per place would join a drain to the tail or to the next drain.
     - Already handled. pair_split refuses a finger count per half that is not a multiple of 4.
     - tests/test_params.py, test_pair_split_rules (6 fingers raise ValueError).

The reader found no fault in the input headroom. One half at 0.4 uA at ss, 1.1 V, 0 C leaves a vref ceiling of 0.478 V with the body on vdd and 0.505 V with the body on the tail, so the plan's vref near 0.4 V fits with either tie. A dummy with its gate on nw is off in both ties.

Review of the degenerated mirrors
---------------------------------

A reader who had no part in the work was given the plan, the specification and a description of the mirrors and the resistor array as first drawn (ratio 8 for the sinks at a 59.4 nA reference, ratio 32 for the tail at 50 nA, one-unit references, 0.1 V of degeneration in both), with the finding of study/res_tc. It ran its own short ngspice decks, which are not committed. Each row gives what we did and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - MR-1
     - high
     - At ss, 1.1 V, 0 C the input pair's Vsg is 0.538 V with its well on vdd, not 0.5 V, so at vref = 0.4 V the tail keeps 0.162 V, of which 0.1 V was across its resistor. The tail current fell by 5 % at vref = 0.42 V, so the plan's vref ceiling of about 0.5 V did not hold. The sign-off corner ss_1v1_85c does not show it.
     - The tail's degeneration is halved to 0.05 V (one 9.9 um segment, 31.2 kOhm). The tail now loses 2.24 % at 0.162 V of headroom and 4.99 % at 0.12 V, which puts the ceiling near 0.44 V with the well on vdd. Tying the pair's wells to the tail, which the reader found worth about 0.04 V more, is left to the OTA (plan step 4).
     - The row mirror_degen_tail_compliance_cold in ``signoff run`` (0 C at every corner). The headroom sweep in doc/primitives.rst.
   * - MR-2
     - medium
     - The combined library gives res_xhigh_po no temperature coefficient, where the kit's model card means about -2.5e-3 per kelvin. Applied to the 2.35 uA typical total, the card gives 2.85 uA at ss_1v1_85c and the combined library 2.44 uA, so sign-off would pass a typical total of up to 3.74 uA, and nothing in CI holds the plan's 2.4 uA ceiling.
     - No change to the primitives. The sizing code of plan step 4 must apply the card's tc1 and tc2 in its own budget and print that supply current beside sign-off's. The pending row eurymatch:doc:sizing says so. A test fails if the kit starts to apply the coefficient.
     - study/res_tc (``./run.sh``). tests/test_kit_models.py.
   * - MR-3
     - medium
     - The folded branches carry the difference between the sinks' and the tail's currents, and step 4 makes the two references in separate bias branches. With a 4-sigma branch limit of 150 nA and the mirrors' own share, each reference may vary by at most about 2.8 % sigma. One undegenerated unit in weak inversion gives about 6.5 %, which starves about 1.8 % of samples.
     - Recorded as requirements on the bias cell in signoff/pending: each reference within 2.5 % sigma, and the two references' ratio within 5 % at every corner and crossing. The 500-sample target must include the bias cell.
     - Pending rows eurymatch:cell:bias and eurymatch:study:monte_carlo.
   * - MR-4
     - medium
     - The one-unit references drew 0.109 uA of the 0.2 uA bias row, which must also hold the core, vref, ipr, the cascode biases, every follower and level shift and the timer. At the plan's allocation the typical total would reach 2.46 uA, past the 2.4 uA ceiling.
     - Each reference is two units in series. The ratios become 16 and 64 at 29.7 nA and 25 nA with the same output units, and the references draw 0.055 uA. The stacks read 0.8 % (sinks) and 4.2 % (tail) under the exact ratio, which the bias cell absorbs by its reference currents.
     - The stretch rows mirror_degen_3a_current and mirror_degen_tail_current in ``signoff run``. tests/test_primitives.py, test_series_reference_halves_the_current_with_the_same_units.
   * - MR-5
     - low
     - res_array was described as the sinks' degeneration, but mirror_degen draws its own. Wired to the sinks as described, it would halve their resistance and give 3.18 uA of sink current. res_array_wide had no stated use, and its ports r1a and r2a collided with the R2 naming.
     - The README now calls res_array the resistor primitive at the sinks' size, characterised on its own and not wired to the sinks, and res_array_wide the same primitive at the second width. Its resistors are named Rw1 and Rw2.
     - README, cell table.

The reader found these budgets closing: the offset (2.8 mV at 3 sigma for the pair and sinks, leaving 1.17 mV sigma for the load), the branch margin with ideal references, the sink headroom at the fold node (36 mV to spare at ff, 85 C, with the cascode bias holding the sink drain between 0.23 V and 0.26 V), the reference diode voltages, the isolation fingers' leakage (0.35 pA at ff, 85 C), the length-of-diffusion term of the long rows (about 0.03 mV of offset), noise, start-up and the fold-node pole. The noise and stability lines were estimates and were not simulated.

Review of the pseudo-resistor change
------------------------------------

The five cases below come from the review of the plan's pseudo-resistor (PR-1 to PR-5 of the plan's review). Each row gives what study/pseudo_res shows for the circuit in study/pseudo_res/followed.inc, with the command that made the figure (``python3 followed.py DECK`` from that folder, vref 0.45 V). The cell is now laid out and clean in drc, lvs and pex, and signoff/pending still carries it under eurymatch:cell:pseudo_res for the cases below that stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - PR-1
     - high
     - Four pairs with their wells tied to m settle at 255 mV instead of 400 mV at tt, because the well's 25 fF holds m still at 1 kHz. The study found that a followed well fails the same way when its follower cannot slew it: with the well at its drawn size the earlier circuits drifted by -202 mV to -290 mV (commit cb73ff4).
     - A buffer at 1.5 nA holds the elements' well and the replica's source and well on a copy of m, and 72 fF MiM from m to each end keeps m at the pair's midpoint. Drift -6.3 mV to -8.7 mV at the three corners and at ff, 1.1 V, 85 C, and -17.0 mV to -19.8 mV at ss, 1.1 V, 0 C, with THD at most 0.100 % and every well diode in the deck. Open on the laid-out cell, which drifts by -16.9 mV to -33.5 mV, see PRR-1, and at ss, 1.1 V, 0 C, see PRR-2.
     - ``followed.py followed_thd.cir``.
   * - PR-2
     - high
     - A level shift that only lowers the gate leaves ff, 1.1 V, 85 C at a 213 Hz corner.
     - Each level shift holds its own replica Q of element units in a loop through a common-gate device, so the gate sits wherever Q needs it. m - g runs from +0.221 V (ss, 1.1 V, 0 C) to -0.176 V (ff, 1.1 V, 85 C), and f_lower stays between 7.0 Hz and 15.3 Hz at every corner and crossing.
     - ``followed.py followed_op.cir``.
   * - PR-3
     - high
     - The leakage of three wells through the first pair sinks both inputs by 99 mV at ss, 85 C.
     - The buffers carry the well leakage, not the elements. With every well diode in the deck inp sits 0.41 mV from vref at ss_1v1_85c, and never more than 2.1 mV from it at any point.
     - ``followed.py followed_op.cir``, figures inn_mv and inp_mv.
   * - PR-4
     - medium
     - One wide replica device mistracks the elements by 3.2 to 8.6 times over the corners.
     - The replica in each level shift is 20 units identical to an element, at the elements' own bias. f_lower moves from 7.0 Hz to 15.3 Hz over every corner and crossing, and the hand value from Q's current (11.3 Hz) lies within 10 % of the 10.26 Hz simulated at tt. A replica sits in every pair instead of once in pr_bias, because a shift that follows an element's threshold needs an element at the shifted node.
     - ``followed.py followed_op.cir``, f_lower and q_total_pa. The hand calculation in study/pseudo_res/README.rst.
   * - PR-5
     - medium
     - At ss, 1.1 V, 0 C the gates must sit 0.07 V to 0.2 V above vss, and the level shift's output device drops out above about 20 Hz.
     - With no body bias on the elements the gate sits at 0.229 V at ss, 1.1 V, 0 C, and both devices that drive it keep at least 4 kT/q (S 0.112 V, C 0.116 V, against 0.094 V). At vref = 0.40 V C keeps 0.068 V, short of it, so vref is 0.45 V, which asks the OTA to tie the input pair's wells to its tail (MR-1).
     - ``followed.py followed_op.cir`` with and without ``--vref 0.4``, figures drain_n1 and common_n1.

The centring capacitors add about 18 fF across each pseudo-resistor, in parallel with Cf, and the gain at 1 kHz is 39.19 dB to 39.22 dB at every point of the study, about 0.2 dB above the row's floor.

A reader with no part in the change was given the plan, the specification and the circuit of commit d360726 (the present one before the sink's cascode and the long followers) with its study figures. It ran its own decks, which are not committed. Its findings stand for the present circuit until they are run on it. PRR-1 has since been run on the laid-out cell, and PRR-5 was found there, after that review.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - PRR-1
     - high
     - The study's devices carry no junction capacitance and its MiM units no bottom plate. About 3 fF from m to ground (the centring capacitors' bottom plates) and 10 fF on g (C's drains and wiring) take the drift at ss, 1.1 V, 0 C from -19.1 mV to -26.0 mV (R/C low) and -23.8 mV (R/C high), and at tt to -19.2 mV.
     - The first layout drifted by -16.9 mV to -33.5 mV on its extracted netlists (study/pseudo_res/extracted.rst), from the load on the buffer's w and y nodes and the large wells. The compact cell (Review of the compact pseudo-resistor, below) follows each well with a buffer whose copy current is mirrored from the follower, keeps the elements alone in a well of 403 um2, and sets m's centring on the extracted cell. It drifts by -10.7 mV to +3.7 mV at the seven points with vref at 0.45 V, and by -19.3 mV to +3.8 mV at the bias cell's own vref (PRR-2).
     - ``compact.py thd --circuit extracted``, with ``--vref`` at each point's own (study/pseudo_res/compact.rst).
   * - PRR-2
     - high
     - At ss, 1.1 V, 0 C the drift passes 20 mV at 438 mVpp (-23.2 mV) and at vref = 0.50 V (-24.2 mV). The buffer's y sits about 0.42 V above m, and its source Y keeps 84 mV at the positive peak. The present circuit shows the same limit as 22 % of odd symmetry at that crossing.
     - The compact cell has one pair per side, so m swings by half the output and peaks 0.1 V above vref, and the copy's current is mirrored from the follower's, so the diode's Vds no longer sets the copy. Open as a thin margin. At ss, 1.1 V, 0 C with low resistors and 400 mVpp the drift is -10.7 mV at vref 0.45 V and -19.3 mV at the bias cell's own vref there (0.492 V), past 20 mV at vref 0.50 V (-21.8 mV) and at 438 mVpp with vref 0.492 V (-26.0 mV); at 438 mVpp with vref 0.45 V it is -14.3 mV. The drift grows with vref, so the bias cell's vref at that point sets the margin. Listed as eurymatch:miss:pseudo_res_drift_margin.
     - ``compact.py thd --circuit extracted`` with ``--vref`` and ``--swing`` (study/pseudo_res/compact.rst).
   * - PRR-3
     - medium
     - A start-up timer that pulls every gate to vss sinks Y's current through Q and C, so xp falls to 0.22 V while m stays at 0.45 V, and the element sources are forward-biased by 0.23 V during the hold.
     - Open, with the timer (plan step 6). The timer must open C or pull the gates through a limited current. The release was clean in the reader's run (gain normal within 1 ms, output DC within 20 mV by about 50 ms).
     - Pending row eurymatch:cell:pr_bias_timer.
   * - PRR-4
     - low
     - About 4,700 um2 a pair, most of it the buffer sink X (40 units of W 1 um, L 20 um) and the 1 pF hold capacitor. Four pairs and the rest of the design estimate to about 0.066 mm2, over the plan's 0.06 mm2 and under the 0.1 mm2 stretch row.
     - The first layout was 127,860 um2 (pr_bias 12,363 um2). The compact cell sizes each current source for its current instead of from one unit, has one pair per side, and runs its risers over the rows: pseudo_res is 101.94 um by 97.38 um (9,926 um2) and pr_bias 58.11 um by 44.93 um (2,611 um2), inside 10,000 um2 and 3,500 um2.
     - ``make area``.
   * - PRR-5
     - medium
     - Found on the extracted netlist of the laid-out cell. The odd symmetry is 4.52 %, 10.10 % and 5.17 % at tt, ss_1v1_85c and ff_1v3_0c against the 5 % row. The schematic with the layout's dummies gives 0.29 %, 2.04 % and 4.40 %, and 0.77 % at ff_1v3_0c without the end dummies of the element rows, which leak from the ends into the well. At ss, 85 C the drain and source junctions add the rest. The extraction puts a node's remaining diffusion, taps included, on one device of the node whatever its well, and with every transistor given its own junctions back the figures are 4.81 %, 1.29 % and 5.64 %.
     - The compact cell holds the replica's drain with a cascode at the replica's gate, so the replica does not follow the level of m through its drain, and no node's diffusion lands on a device of a signal well. On its extracted netlist the odd symmetry is 1.81 %, 3.90 % and 2.58 % at the three corners.
     - Row pseudo_res_symmetry in ``signoff run``; ``compact.py rows --circuit extracted`` and ``compact.py junctions``.

The reader found these closing: the gain (39.16 dB with about 0.2 dB of margin), the drift against element, follower and load mismatch (0.1 mV to 0.7 mV), the latch of the Q and C loop (4.6 sigma of margin), the loop's step response (monotonic, about 1.7 ms), recovery from an overload, the timer's release, the bias current against the 0.2 uA row, PSRR through the bias lines, and vref against the 0.49 V input ceiling of MR-1. Its noise figure by the hand formula (0.5 uVrms) did not agree with the study's 0.13 uVrms for that circuit. The present circuit gives 0.87 uVrms, within a factor of 2 of the hand figure.

Review of the area budgets
--------------------------

The plan's Area table came out of a review of the first budgets, whose rows AR-1 to AR-5 are in the plan's design review. AR-3 is covered here. AR-1, AR-2, AR-4 and AR-5 belong to the pseudo-resistor redraw and are named there.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - AR-3
     - medium
     - The first budgets left the OTA's children summing to its whole box and the preamplifier's children over its box, with nothing for routing.
     - Each parent keeps at least 10 % of its box for routing and rings (ota 26,500 um2, preamp children 88,000 um2). Six cells were over their budgets when the report was added. The 2-D mirrors brought mirror_degen to 4,435 um2, and the capacitor arrays' routing in the gaps between rows brought cap_array to 47,650 um2 and cap_array_small to 2,273 um2. mirror_degen_tail (7,594 um2), pseudo_res and pr_bias stay over and are listed in signoff/pending under eurymatch:area.
     - ``make area`` in CI (eurymatch/area.py, tests/test_area.py). It prints every cell's box, area, aspect ratio, fill and budget from the built GDS and fails a cell over its budget, or over an aspect ratio of 3, that signoff/pending does not list.

Review of the OTA and bias cell
-------------------------------

A reader with no part in the design was given the plan, the locked specification, the schematic netlists of every cell, the op, open-loop, offset and bias benches, doc/sizing.rst with its tables, and the model lines of each point. It ran its own ngspice decks on the schematic (one thread each, fixed seeds), with a linear copy of the res_xhigh_po card that keeps its tc1 and tc2 where marked. Nothing was extracted, and the start-up timer was not in the packet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - OT-1
     - low
     - The loop's phase margin depends on the feedback resistance. With RF in place of both pseudo-resistors (out to inn, and inp to vref), the open_loop bench gives 33 deg at 1 MOhm, 35 deg at 3 MOhm, 46 deg at 10 MOhm, 64 deg at 30 MOhm and 83 deg at 100 MOhm at tt. At ff, 1.1 V, 85 C with low resistors it gives 20 deg at 100 kOhm, 30 deg at 1 MOhm, 42 deg at 5.6 MOhm and 50 deg at 10 MOhm. The drawn elements in strong conduction (gates at vss) read 5.6 MOhm at that point, 19 MOhm at tt and 152 MOhm at ss, 1.1 V, 0 C with high resistors, so the release of the planned start-up timer begins at 42 deg of margin. A 1 mV input step at 1 MOhm at tt leaves a sustained 700 mVpp oscillation at 72 kHz when inp is tied to vref with RF on inn alone, and settles when inp is held as in the preamplifier. The cause is the pole 1 / (2 pi RF Cin) of the feedback factor, inside the loop bandwidth once RF is a few megaohms.
     - Open until the timer is designed (plan step 6). At the three points run, strong conduction held above about 10 MOhm keeps 45 deg. A switch from out to inn would leave 20 deg to 32 deg at 100 kOhm to 300 kOhm. The open_loop bench's rfb sweep must then show at least 45 deg at every RF from strong conduction to the working value.
     - ``signoff sim signoff/preamp.toml open_loop --corner tt --at rfb=1e6,3e6,10e6,30e6,100e6`` and ``--at rfb=1e5,3e5,19e6``, ``--corner ss_1v1_85c --at rfb=1e6,3e6,10e6,30e6,100e6``, and ``--corner ff_1v3_0c --at vdd=1.1 --at temp=85 --at rfb=1e5,3e5,1e6,3e6,5.6e6,10e6,30e6,100e6``. The two transients ran on copies of the tt open_loop deck and are not committed. Listed in signoff/pending as eurymatch:review:OT-1.
   * - OT-2
     - low
     - The tail leaves saturation at ss, 1.1 V, 0 C with low resistors. Its Vsd is 78 mV against 94 mV of 4 kT/q, its gm / gds is 9, and its current is 9.6 % under 64 times its reference. The sizing code had taken the tail's margin as Vsd less BSIM's Vdsat (about 2 kT/q in weak inversion) and printed 24 mV open.
     - The sizing code now takes saturation at the larger of Vdsat and 4 kT/q for every device of the windows. The input window below the tail then closes by 20.9 mV at that point and stays listed. The fix belongs to the tail mirror (less degeneration than the present 41 mV, or a wider device), because a lower vref would break the 0.40 V floor at ff, 1.1 V, 85 C with high resistors.
     - ``python -m eurymatch.sizing`` (doc/sizing_tables.rst, Closed windows), tests/test_sizing.py. Listed in signoff/pending as eurymatch:review:OT-2.
   * - OT-3
     - low
     - The combined library's res_xhigh_po has no temperature coefficient, so the sign-off benches at 0 C and 85 C carry the 27 C resistance. With the card's coefficients the supply current is 2.73 uA at ss_1v1_85c (2.33 uA in the bench) and 3.79 uA at ff, 1.1 V, 85 C with low resistors, and the sink and tail references there are 48.6 nA and 40.7 nA, above the bounds of the bias cell's own rows (25 nA to 36 nA and 21 nA to 30 nA), which sign-off judges only at its three corners.
     - No change to sign-off, which simulates the kit's combined library. The sizing code already prints the supply current with tc1 (3.81 uA at most, against 4 uA), and the second library's figures are listed (eurymatch:study:supply_second_library). The reference currents with tc1 are to be printed beside the bench figures when the crossings study runs (plan step 7).
     - ``python -m eurymatch.sizing --tc-check`` and the existing pending row. The review's figures are from its own decks and were not rerun here.
   * - OT-4
     - medium
     - The open_loop probe's cross term had the wrong sign and inp sat on vref, so margins read high where the network's impedance nears the OTA's.
     - Sign corrected, inp held by its own network.
     - tests/test_benches.py, 72 MOhm output resistance.

The reader found these sound: the supply current (1.78 uA to 3.30 uA over the points on the op bench), vref (0.411 V to 0.492 V, and with 40 seeds at ss, 1.1 V, 0 C the largest sample 0.494 V), the offset over 40 seeds with tc (|mean| + 3 sigma 3.28 mV at tt, 3.35 mV at both ss, 1.1 V, 0 C points, lowest folded branch 50.3 nA), the open loop at all seven points (a0 99.3 dB to 101.7 dB), the closed loop with both input networks (39.99 dB at 1 kHz, f_upper 21.4 kHz to 55.2 kHz, PSRR 66.9 dB to 72.6 dB, noise 7.1 uVrms to 8.6 uVrms), start-up at three crossings, and the folded-node devices (least Vds 129 mV on a cascode, 134 mV on a sink). It did not check THD, drift, extracted parasitics, process Monte Carlo, mismatch at ff or 85 C, the timer, the loading of vref and ipr by pr_bias, or the libs.tech/ngspice models.

The tail mirror stays over its 6,000 um2 budget after the 2-D redraw. These attempts were recorded on the built cell (``make area`` and ``signoff sim signoff/preamp.toml mirror_degen_tail --corner tt``):

- One row of 0.35 um resistor segments (4.26 um long, the same 31 kOhm) below the 2-D transistors. 7,121 um2, but the tail sigma read 2.06 % against the 2 % row, so it was not kept.
- The same with the 0.69 um segments of the one-row cell. 7,594 um2 and 1.15 % sigma, the present cell.
- Output and reference from equal units, 8 in parallel and 8 in series, 16 segments of 0.35 um by 34 um beside the array. Estimated from the row code's pitches at about 6,400 um2 and not built. The 2-D transistors with their n-well ring and substrate ring already take about 5,400 um2.

Review of the compact pseudo-resistor
-------------------------------------

The pseudo-resistor was redrawn to its area budget (study/pseudo_res/compact.rst): one back-to-back pair per side with elements of four units in series, the replica in a well of its own behind a cascode at its gate, two identical followers whose copy current is mirrored from the follower, a load stack of eight and centring units trimmed on the extracted cell. The rows AR-1, AR-2, AR-4 and AR-5 of the plan's review of the area budgets belong to this cell. A reader with no part in the change was given the plan, the locked specification and a description of the change with its schematic netlists, at a state that had the second centring unit on vss, the 5-device load stack and the 4 um sink. It ran its own decks on the schematic with an ideal OTA, which are not committed; its rows are RV-1 to RV-5.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - AR-1
     - high
     - ngspice's default gmin passes more current across a reverse-biased junction than an element carries at a 1 Hz corner.
     - Every bench and study deck that holds a pseudo-resistor sets gmin at 1e-16. With the extracted cells at tt, out at rest moves by 0.1 uV between gmin 1e-15 and 1e-16.
     - tests/test_gmin.py, which fails above 1 mV.
   * - AR-2
     - medium
     - A replica in a well tied to its own source mistracks the elements by 2.2 to 35 times over the corners.
     - The replica has its own well, driven by a follower identical to the elements' and at the same current. The element-to-replica current ratio is 0.96 to 1.26 at the seven points.
     - ``python -m eurymatch.sizing`` (doc/sizing_tables.rst), tests/test_sizing.py.
   * - AR-4
     - medium
     - pr_bias at 2,500 um2 could not hold a replica of a few hundred units.
     - The replicas sit in pseudo_res. pr_bias is 2,611 um2 against 3,500 um2, with 889 um2 left for the start-up timer.
     - ``make area``.
   * - AR-5
     - low
     - The same unit counts give different gains on the schematic and the extracted cell, so a 0.2 dB target cannot hold on both.
     - Unmet on the extracted cell: 39.64 dB at tt with the ideal OTA, and 39.63 dB with the OTA's loop gain at 1 kHz (a0 of 101 dB from the sizing code and a feedback factor of 1/101 cost 0.008 dB). The two centring units are the kit's smallest MiM class (2 um, 9.25 fF) and are needed at both ends (RV-5 attempts below). The cap_array's ratio row holds Cin/Cf at 100, so the units were not changed. Listed as eurymatch:miss:pseudo_res_gain.
     - ``compact.py op --circuit extracted``.
   * - RV-1
     - high
     - With a 5-device load the replica's current was the sink's less 83 % (tt) to 92 % (ff_1v3_0c) of it. Over 100 mismatch samples one side's replica was below 1 pA in 9 at tt and 23 at ff_1v3_0c, and that pseudo-resistor was open.
     - The load stack is eight devices and the sink 3 um wide, so the load is about half the sink. Over 40 samples of the sign-off bench on the extracted cell the conductance is 2.0 pS to 25.7 pS at tt and 1.4 pS to 22.1 pS at ff_1v3_0c, never off, but its sigma is 45 % and 59 % of the mean, and one sample at ff_1v3_0c (seed 5) reads a conduction of nanoamperes that was not examined. Listed as eurymatch:miss:pseudo_res_mismatch.
     - ``signoff sim signoff/preamp.toml pseudo_res --corner tt,ff_1v3_0c --samples 40``.
   * - RV-2
     - high
     - The schematic, with the centring unit to out trimmed to 2.5 um for the extracted cell, drifts by +26 mV to +32 mV, about 7 mV per fF of imbalance on m.
     - The trim is set on the extracted cell, which carries m's capacitance to AC ground that the schematic lacks. The extracted cell drifts by -10.7 mV to +3.7 mV at the seven points. The schematic's drift is not a figure the design is set by, and the sensitivity is stated in study/pseudo_res/compact.rst.
     - ``compact.py thd --circuit extracted``.
   * - RV-3
     - high
     - There is no start-up timer, and pseudo_res has no port on its gates for one. At 0.5 s after a 100 us ramp inp has reached 10 mV to 24 mV of its 0.4 V.
     - Open with the timer's issue. Its pending row now names the missing port and the area left in pr_bias.
     - Pending row eurymatch:cell:pr_bias_timer.
   * - RV-4
     - medium
     - At ss, 1.1 V, 0 C the level shift's common-gate device kept 61 mV to 74 mV at vref 0.4 V.
     - vbc's stack grew from six devices to eight. The sizing code's gate window (both devices of the level shift above 4 kT/q) is open by 8.9 mV to 14.1 mV at the seven points with the bias cell's own vref (0.41 V to 0.49 V). A vref of 0.30 V, which the reader also ran, is below the bias cell's vref row and was not run again.
     - ``python -m eurymatch.sizing`` (window table).
   * - RV-5
     - low
     - The description gave the centring unit as 2.15 um and the netlist had 2.5 um, and the reader's f_lower was 4.1 Hz to 17.8 Hz against the description's 3.2 Hz to 12.9 Hz.
     - The description was written before the trim; the reader's ipr followed the resistor's temperature coefficient, which the study's ideal PTAT ipr does not. The study note gives the cell as built and names its ipr.
     - study/pseudo_res/compact.rst.

The reader found sound: f_lower at the nominal points, the followers' tracking (0.996 of m at 1 kHz), the replica's drain 7 to 8.5 kT/q below its source, the supply current of both cells (9.4 nA to 13.5 nA), PSRR through these cells, the headroom at ff, 1.1 V, 85 C and the area arithmetic. It did not run the extracted cell, noise, a real OTA or mismatch beyond tt and ff_1v3_0c.

Three attempts were recorded for the THD aimed for (0.1 % at the seven points) and the gain (40.0 dB within 0.2 dB), each on the extracted cell with ``compact.py``:

- Centring units of 2.15 um to out and 2 um to inn, a 5-device load and a 4 um sink: drift -31.0 mV to -16.7 mV, THD 0.049 % to 0.144 %, gain 39.69 dB, f_lower 3.1 Hz to 16.0 Hz.
- The second centring unit on vss instead of inn, which takes it out of parallel with Cf: gain 39.90 dB with the unit to out at 2.15 um; with it at 2.5 um, drift -11.0 mV to -1.0 mV and THD 0.079 % to 0.278 % at four points (0.133 % at tt, 0.278 % at ff, 1.1 V, 85 C with low resistors), because inn then takes the second element's current alone instead of the mean of both.
- Both units at the ends, the one to out at 2.5 um, and the load and sink of RV-1: drift -10.7 mV to +3.7 mV, THD 0.086 % to 0.196 %, gain 39.64 dB. This is the cell as built.

THD follows f_lower, which RV-1 raised. A lower f_lower at ff, 1.1 V, 85 C needs more replica or element units, which do not fit in 10,000 um2 with this layout.
