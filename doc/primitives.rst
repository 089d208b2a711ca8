Characterisation of the primitives
==================================

Each primitive of the OTA's first stage is measured by sign-off on its extracted netlist, with ideal sources around the cell, at the three corners of the specification (tt at 1.2 V and 27 C, ss_1v1_85c with high resistors, ff_1v3_0c with low resistors). The rows are our own [[spec]] rows in signoff/preamp.toml, and the benches are in benches/. Mismatch rows run 40 fixed seeds at tt.

Every figure below comes from ``signoff run signoff/preamp.toml`` on the design of commit 1ee532d (spec/values.csv of that run). The seeds are fixed, so the run repeats exactly.

Sinks (mirror_degen)
--------------------

The bench drives 59.4 nA into g and holds the four sink drains at 0.6 V, then at 0.25 V. The limit on compliance is 5 %, and on the relative sigma 2 %.

===========================  ========  ==========  ==========
figure                       tt        ss_1v1_85c  ff_1v3_0c
===========================  ========  ==========  ==========
M3a current at 0.6 V         0.4776 uA 0.4774 uA   0.4784 uA
compliance, each sink        -1.92 %   -1.72 %     -2.18 %
===========================  ========  ==========  ==========

The four sinks agree in compliance to the fourth digit. The relative sigma over 40 seeds is 0.97 % (M3a), 0.80 % (M3b), 0.86 % (M4a) and 0.85 % (M4b).

Tail (mirror_degen_tail)
------------------------

The bench draws 50 nA out of g and holds the tail at 0.6 V below vdd, then at 0.2 V below vdd.

===========================  ========  ==========  ==========
figure                       tt        ss_1v1_85c  ff_1v3_0c
===========================  ========  ==========  ==========
tail current at vdd - 0.6 V  1.601 uA  1.601 uA    1.603 uA
compliance                   -1.77 %   -2.45 %     -1.54 %
===========================  ========  ==========  ==========

The relative sigma of the tail current over 40 seeds is 1.26 %.

Resistors (res_array)
---------------------

The bench holds 0.1 V across each resistor. Each member reads 210.71 kOhm at tt, 242.28 kOhm at ss_1v1_85c and 179.12 kOhm at ff_1v3_0c. The relative sigma over 40 seeds is 0.84 % (R2), 0.76 % (R3), 0.69 % (R4) and 0.74 % (R5), against a limit of 1 %.

The corner values follow the sheet resistance alone (2300 and 1700 ohm per square), because the combined library gives this resistor no temperature coefficient. study/res_tc shows that, and the bias design has to carry the coefficient by hand.

Hand calculations
-----------------

These are meant to catch a factor of 2 or a wrong sense, not to reproduce the last digit.

- Resistance at tt. Two segments of 33.4 um at 0.69 um are 96.8 squares, which at 2000 ohm per square is 193.6 kOhm. The kit's own equation narrows the body to w - 0.056 um, shortens it by 0.059 um and adds 92.1 ohm per head, which gives 210.72 kOhm against the 210.71 kOhm simulated. With 2300 and 1700 ohm per square the same equation gives 242.27 and 179.17 kOhm.
- Mirror ratio. Eight units against one give 8 x 59.4 nA = 0.475 uA per sink, and 32 x 50 nA = 1.600 uA for the tail. The sinks read 0.5 % high because the reference drain sits at 0.49 V while the sinks are held at 0.6 V.
- Resistor sigma. The kit's coefficient of 4.64 % um over the body area (0.69 um x 66.8 um) gives 0.68 %, against 0.69 % to 0.84 % simulated.
- Sink and tail sigma. sigma(I)/I = sqrt((gm/I sigma_Vt)^2 / (1 + gm R)^2 + (gm R / (1 + gm R))^2 sigma_R^2), taken once for the output and once for the reference, with 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt. study/mirror_degen gives 0.98 % per sink (0.78 % of it from the reference device, which moves all four sinks together) and 1.16 % for the tail, against 0.80 % to 0.97 % and 1.26 % simulated.
- Compliance. study/mirror_degen simulates the same sizes as plain schematic decks and reads -1.92 %, -1.71 % and -2.20 % for the sinks and -1.77 %, -2.45 % and -1.54 % for the tail at the three corners. That is a second simulation of the same figure on another netlist, and it agrees with sign-off within 0.02 points.

Branch starvation
-----------------

Each folded branch carries 0.15 uA, which is what is left of one side's two sinks (0.95 uA) after its two input halves (0.8 uA). With the hand sigmas above, the two sinks of one side vary by 8.4 nA (7.4 nA common through the reference, 2.8 nA from each sink on its own) and half of the tail by 9.3 nA. One side's branch then varies by 12.5 nA, and four sigma is 50 nA, a third of the branch current.

Not measured here: the ss and ff mismatch sections, process Monte Carlo, the spread of the bias cell's reference currents, noise, and the length-of-diffusion and well-proximity terms, which extraction does not carry.
