OTA and bias cell
=================

The OTA is the two-stage split folded cascode of the plan, built from the primitives. Each input half (pair_split) drives its own degenerated sink (mirror_degen) and its own NMOS cascode (cascode_stack). The cascodes of the inp side (M5a, M5b) drain into the folded node x, the output of the PMOS cascode mirror (mirror_cascode), and those of the inn side (M6a, M6b) into the mirror's input y, so the OTA is non-inverting from inp to out. The second stage is M11 (nfet_01v8_lvt, W 2 um, L 1 um) under a load M12 of 25 units of the bias cell's load diode (pfet_01v8_lvt, W 2 um, L 2 um). Cc (cap_array_small, four MiM units of 8.66 um) runs from out, on its bottom plate, to the node xz on its top plate, and the nulling resistor RZ (seven res_xhigh_po_0p35 segments of 29 um, about 1.5 MOhm) from xz to x. The input pair's wells sit on its tail, which buys about 0.04 V of input headroom (design review MR-1).

All currents come from one cell, bias.

Bias cell
---------

The core is a constant-gm reference in weak inversion. MN1 (two nfet_01v8_lvt units of W 4 um, L 8 um) is the diode on vbn, and MN2 (16 units of W 4 um, L 4 um, so K = 16 in W/L) sits on the resistor RCORE (ten res_xhigh_po_0p35 segments of 40 um, about 3 MOhm). The PMOS mirror MP3/MP4 closes the loop, so the core current is n kT/q ln(16) / RCORE, proportional to T / R. vref is the node nr at the top of RCORE, about 75 mV and proportional to T, plus the Vgs of a diode nfet (W 3.5 um, L 20 um) fed by two PMOS units. The two terms have opposite temperature coefficients, and their sum stays inside 0.40 V to 0.50 V at every corner and crossing.

Every output is a number of mirror units. A PMOS unit is four pfet_01v8_lvt of W 0.5 um, L 20 um in series, and an NMOS unit four nfet_01v8_lvt of W 0.42 um, L 20 um in series. At about 5 nA a unit runs in moderate to strong inversion, so its current matches better than a single device of the same area in weak inversion.

=======================  =====================================================  ===========  ===========
line                     made by                                                units        tt
=======================  =====================================================  ===========  ===========
core                     MP3 and MP4                                            3 each       15.0 nA
gsink                    PMOS units into mirror_degen's g                       6            30.1 nA
NMOS line                PMOS units into a diode of NMOS units                  4 and 4      20 nA
gtail                    NMOS units out of mirror_degen_tail's g                5            25.3 nA
vcp                      NMOS units out of mirror_cascode's vcp                 5            25 nA
vload                    NMOS units into the load diode (pfet W 2 um, L 2 um)   2            10 nA
vcn                      PMOS units into a cascode finger over a diode          2            10 nA
vref                     PMOS units into the vref diode on nr                   2            10 nA
ipr                      PMOS units in series, sourced from vdd                 3 in series  1.67 nA
=======================  =====================================================  ===========  ===========

The references sit near the mirrors' nominal 29.7 nA and 25 nA, so the sinks carry 0.47 uA each and the tail 1.54 uA at tt. Each folded branch then carries 170 nA (85 nA in each cascode) where the plan has 150 nA, because the tail mirror reads 4.2 % under its ratio (doc/primitives.rst). The supply current less the tail, the mirror's two branches and the second stage is 0.164 uA at tt, which is the bias cell with its three references, and leaves about 36 nA of the 0.2 uA bias row for the start-up timer of plan step 6.

vcn comes from one finger of the cascodes (nfet W 4 um, L 1 um) over a diode (W 2 um, L 4 um). The cascodes' sources then sit one diode Vgs above vss, which follows the second stage's Vgs over process and temperature. The start-up chain is two diode-connected nfet_01v8_lvt (W 0.42 um, L 20 um) from vbp to vbn. In the zero-current state vbp sits near vdd and vbn near vss, and the chain conducts. Once the core runs, the chain sees less than its two thresholds and carries at most 16 pA (ff, 1.1 V, 85 C with high resistors), about 0.1 % of the core current. A chain of three took more than 40 ms to start the core at ss, 1.1 V, 0 C after a 10 ms supply ramp.

Units in parallel are written ``m=N mult=N``. ngspice gives the m units of one kit instance a single mismatch draw, and the kit's ``mult`` divides that draw by the square root of N. Without ``mult``, 16 units in one instance showed 4.5 % of current sigma in a test at tt, against 1.0 % for 16 separate instances, so every schematic-level mismatch figure before this change overstated the spread of multi-unit devices. The extracted netlists hold one instance per finger and were not affected.

Bench figures
-------------

Figures from ``signoff sim signoff/preamp.toml BENCH --schematic`` on the commit that holds this note. The offset runs 40 fixed seeds at tt.

==============================  =========  ==========  =========  ==============
figure                          tt         ss_1v1_85c  ff_1v3_0c  limit or budget
==============================  =========  ==========  =========  ==============
supply current (op)             2.32 uA    2.33 uA     2.60 uA    4 uA (row, on preamp)
core resistor current (op)      25.0 nA    25.2 nA     27.8 nA
ipr (op)                        1.67 nA    1.67 nA     1.83 nA
a0 (open_loop)                  101.3 dB   101.4 dB    101.0 dB   80 dB, printed
loop crossover (open_loop)      35.8 kHz   29.2 kHz    46.9 kHz   20 kHz
phase margin (open_loop)        95.0 deg   95.9 deg    94.2 deg   70 deg
sink reference (bias)           30.07 nA   30.30 nA    33.41 nA   25 to 36 nA
tail reference (bias)           25.29 nA   25.35 nA    28.27 nA   21 to 30 nA
reference ratio error (bias)    -0.94 %    -0.41 %     -1.52 %    5 %
vref (bias)                     0.458 V    0.447 V     0.459 V    0.40 to 0.50 V
==============================  =========  ==========  =========  ==============

Over 40 seeds at tt the sink reference varies by 1.53 % and the tail reference by 1.74 % (sigma over mean), against 2.5 % (design review MR-3). The offset in unity gain with inp on vref has a mean of 0.043 mV and a sigma of 1.174 mV, so |mean| + 3 sigma is 3.57 mV against the plan's 4.5 mV budget and the 6 mV row, and the lowest folded-branch current of the 40 samples is 60.4 nA against 85 nA nominal. These offset figures come from ``signoff sim signoff/preamp.toml offset --schematic --corner tt`` (40 seeds) on the 2-D sinks of commit 483ab7d.

The open_loop bench breaks the loop at the output with Tian's probe, in the capacitive loop of the preamplifier (Cin 20 pF, Cf 0.2 pF, the 2 pF load and a 1e12 ohm DC path from out to inn). inp carries the same network to vss with its DC path to vref, as in the preamplifier. At DC the DC path closes the loop whole, so a0 is the OTA's open-loop gain. tests/test_benches.py runs the same probe on an ideal amplifier (gain 1e4, one pole at 10 Hz) and finds 80.0 dB, the crossover at A beta fp and 90.6 degrees. Behind 72 MOhm, where the output resistance loads the network near the crossover, it reads the exact return ratio's crossover within 2 % and its margin within 1 degree. The parameter rfb sets both DC paths, so ``--at rfb=...`` sweeps the feedback resistance (design review OT-1).

The benches solve the operating point twice, the second time from the first solution, with ``.option rshunt=1e15 gminsteps=0`` and nodesets on the OTA's own nets. Under ngspice's HSPICE mode, source stepping stopped in 3 of the 40 offset samples on a point that is no solution (a second solve leaves it at once), with the output at a rail. For one of them, a transient from power-up and a second solve both reached the normal state, with the offset at -0.71 mV.

Sizing code
-----------

``python -m eurymatch.sizing`` runs an operating point of the OTA schematic at the three corners and the four crossings, with ipr loaded by pr_bias, and reads each device's id, gm, gds, gmbs, Vdsat, Vgs and Vds. From these it evaluates the reference paper's equations (*Design of low power preamplifier IC for cochlear implant using split folded cascode technique*, sections 1.3 to 1.6) as printed, and the same quantities for the circuit as built:

- Eq. 11 as printed takes gm3b ro3b, a pure number, as a resistance in parallel with R4 and ro1a, and R9 = gm6a ro6a as the resistance into the cascode. Evaluated with those numbers in ohms it gives Gm near gm1a, about 9.4 uS at tt. As built, each half's current divides between its sink (ro3 (1 + gm3 R) in parallel with ro1) and the cascode's source (1 / (gm5 + gmb5)), which takes nearly all of it, so Gm is the sum of the four halves' gm over two, 14.8 uS at tt.
- Eq. 12 as printed mixes ro3b with R4 in parallel, which drops the degeneration's gain, and gives 0.10 MOhm. As built, Rout at x is the mirror's output cascode (1.28 GOhm) against the two folded cascodes over their degenerated sinks, 192 MOhm at tt.
- Gm Rout as built with the second stage's gm11 / (gds11 + gds12) gives 101.34 dB, 101.43 dB and 101.05 dB at the three corners, within 0.05 dB of the open_loop bench's a0.
- Eq. 17 as printed needs the flicker coefficients Kp / Cox and Kn / Cox. The code measures them on a diode-connected copy of each device at its own current, from its noise at 10 Hz and 10 kHz. As printed, with its Gm and the terms of M9 and M13, which are a cascode and a bias diode, it gives 140 nV/rtHz at 1 kHz and 17.7 uVrms from 100 Hz to 20 kHz at tt. As built, counting the four halves, the four sinks through their degeneration with their resistors, and the mirror's sources M7 and M8, each with the density measured on its copy, it gives 58.2 nV/rtHz and 7.51 uVrms. ``.noise`` of the OTA in unity gain, with inp driven from an ideal source at vref's level, gives 52.3 nV/rtHz and 6.23 uVrms. The as-built sum is 9 % to 13 % above ``.noise`` at 1 kHz and 18 % to 22 % above it over the band at every point, close enough to catch a factor of 2.

The code also prints the four windows, the supply current with the kit's temperature coefficient, f_lower, the single stage at the same current, and where nfet_03v3_nvt would sit.

Windows
~~~~~~~

Each window is a margin in volts, negative when closed. A device is taken out of saturation below the larger of its Vdsat and 4 kT/q, because in weak inversion BSIM's Vdsat reads about 2 kT/q while the output conductance settles only at 4 kT/q (design review OT-2).

- input common mode, the tail's Vsd less its saturation above, and the least of the halves' below;
- output swing of 400 mVpp about vref, M11's saturation below vref - 0.2 V and M12's above vref + 0.2 V;
- folded-cascode node, the least margin of the sinks, of the cascodes and of the mirror's M8 and M10;
- pseudo-resistor gate, the least Vds of the level shift's sink and common-gate device in pseudo_res, fed through pr_bias with the OTA's own ipr and vref, less 4 kT/q.

The input window below the tail closes at ss, 1.1 V, 0 C with low resistors, by 20.9 mV. vref is highest there (0.492 V), and the tail keeps only 78 mV of Vsd against 94 mV of 4 kT/q at 0 C, so it sits 9.6 % under its current in the review's deck with the resistor's coefficient. The case stays listed in signoff/pending. Lowering vref at that point would take ff, 1.1 V, 85 C with high resistors (0.411 V) under the 0.40 V floor, so the fix is on the tail side, either less degeneration or a wider tail, with the 2-D tail mirror. The next tightest are the tail at ss, 1.1 V, 0 C with high resistors (5.0 mV), the sinks at ff, 1.1 V, 85 C with high resistors (4.8 mV) and the pseudo-resistor gate (18 mV at ss, 1.1 V, 0 C with high resistors). With Vdsat alone, as first printed, no window closed and the tail's margin was 24 mV.

Supply current and the resistor's coefficient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The combined library that sign-off simulates gives res_xhigh_po no temperature coefficient (study/res_tc). Every current in the OTA comes from the bias core, which scales as 1 / R, so the code divides the simulated supply current by R(T) / R(27 C) from the kit card's tc1 (-2.47e-3 per kelvin) and tc2 (2.7e-6 per kelvin squared). That gives 2.70 uA at ss_1v1_85c and 3.81 uA at ff, 1.1 V, 85 C with low resistors, the largest, against the 4 uA row.

As the second simulation, ``--tc-check`` runs the same operating point with the kit's libs.tech/ngspice models. It gives 3.53 uA at ss_1v1_85c and 4.25 uA at ff, 1.1 V, 85 C with low resistors, past the 4 uA row. The difference is not the coefficient: that library's res_xhigh_po reads 7 % lower at 27 C, and its high-resistor corner leaves the resistor 23 % under the combined library's (93.6 kOhm against 121.1 kOhm for one 0.69 um segment of 33.4 um at ss, 85 C). The two libraries of the kit disagree about this resistor by more than the coefficient, and the design is sized on the combined library that sign-off simulates. The crossing is listed in signoff/pending.

f_lower
~~~~~~~

pseudo_res and pr_bias are fed with the OTA's ipr and vref in a deck of their own, with gmin at 1e-16. The conductance of one pseudo-resistor at rest, from a sweep of 1 mV either side, sets f_lower = G / (2 pi Cf) with Cf = 200 fF. It is 6.7 Hz to 17.3 Hz over the corners and crossings, inside 1 Hz to 50 Hz. The same deck copies the operating point of the inverting pair onto a probe unit element, driven from the pair's m, gate and well by ideal controlled sources with its drain 0.2 V below its source, and divides its current by the replica's current per unit. That element-to-replica ratio is 0.96 to 1.26 over the seven points (design review AR-2).

Single stage against two
~~~~~~~~~~~~~~~~~~~~~~~~

The paper's single folded cascode driving the load itself, with the second stage's current added to the first stage, gets Gm of 17 uS at tt and an upper corner beta Gm / (2 pi (Cload + Cf)) of 12.1 kHz with beta = Cf / (Cin + Cf). It needs 3.5 uA to 4.0 uA at the corners and crossings for 20 kHz, against 2.3 uA for the two stages. The two stages' beta Gm / (2 pi Cc) is 29 kHz to 47 kHz.

nfet_03v3_nvt in M11's place (W 2 um, L 0.9 um, the nearest model bin) would have a Vgs of 9 mV to 50 mV at M11's current. The folded node would sit there, and the cascodes would lose about 0.3 V of margin, so the native device buys no headroom at the folded node. It buys none at the input either, where the tail and the PMOS halves set the window.

.. include:: sizing_tables.rst

Start-up
--------

study/bias/run.py ramps the supply from 0 V in 10 us and in 10 ms, with every node at 0 V, and runs 40 ms with steps of at most 2 us. The OTA runs in unity gain with inp on vref and ipr into pr_bias. The table is from ``.venv/bin/python study/bias/run.py --jobs 5``, which compares MN1's current at 40 ms with the operating point (within 1 %) and out with vref (within 10 mV).

==========  ==================  =========  =======  ========  ========  =======
ramp        point               MN1 (nA)   op (nA)  t90 (ms)  vref (V)  out (V)
==========  ==================  =========  =======  ========  ========  =======
10 us       tt                  15.017     15.017   0.316     0.4577    0.4576
10 us       ss_1v1_85c          15.144     15.144   0.303     0.4468    0.4468
10 us       ff_1v3_0c           16.694     16.694   0.196     0.4590    0.4589
10 us       ss_1v1_0c_rlow      15.840     15.840   2.756     0.4918    0.4918
10 us       ss_1v1_0c_rhigh     11.570     11.570   2.784     0.4794    0.4794
10 us       ff_1v1_85c_rlow     21.205     21.205   0.127     0.4259    0.4257
10 us       ff_1v1_85c_rhigh    15.583     15.583   0.139     0.4114    0.4111
10 ms       tt                  15.017     15.017   8.174     0.4577    0.4576
10 ms       ss_1v1_85c          15.144     15.144   6.783     0.4468    0.4468
10 ms       ff_1v3_0c           16.694     16.694   7.672     0.4590    0.4589
10 ms       ss_1v1_0c_rlow      15.840     15.840   12.517    0.4918    0.4918
10 ms       ss_1v1_0c_rhigh     11.602     11.570   12.492    0.4797    1.7925
10 ms       ff_1v1_85c_rlow     21.205     21.205   5.377     0.4259    0.4257
10 ms       ff_1v1_85c_rhigh    15.583     15.583   4.971     0.4114    0.4111
==========  ==================  =========  =======  ========  ========  =======

The core starts every time. t90 is the time at which MN1 reaches 90 % of its final current, and with the 10 ms ramp it follows the supply. The one flagged run, 10 ms at ss, 1.1 V, 0 C with high resistors, ends with out at 1.79 V, above the 1.1 V supply, which no state of the circuit can give. The same deck run again with method=gear, and again with the trapezoidal rule at steps of 1 us, ends with MN1 at 11.570 nA, vref at 0.4794 V and out at 0.4794 V, t90 12.53 ms. So the first run was a numerical failure of the 2 us step, and the point reaches its current. The study's own check still reports that run as not reached, and run.py is left at 2 us, so a later run may show it again.

The review's own decks (10 us and 10 ms ramps at three of the crossings) agree, with the core at 99 % by 12.7 ms at the latest and at most 11 pA in the start-up chain once the core runs.

Not run
-------

- The layout of bias and ota (plan step 5), so every figure here is on the schematic.
- Mismatch at ss and ff, and process Monte Carlo.
- The noise of the bias lines into the OTA's input, and PSRR.
