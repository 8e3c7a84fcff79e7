Design review findings
======================

The first plan of the RCCM pixel ("ginpix-sizer architecture") went through one design review ("Design review of the first plan"), which raised findings F1 to F8. A second reading added the two cases at the end, the first sign-off on the R/C extraction added F11, measurements of the engine's SG13G2 sizes and a review of the regulated input branch added F12 to F15, and the thd row at twelve points and the SG13G2 mismatch runs added F16 and F17. A review of the input stage added F18, and the common-gate input it reviewed was not built. The crossing runs, 300 seeds and the runs at the edges of the input range on the tracking bias now cover F16 to F18 as the table gives. The input branch that F12 to F14 concern has since been removed (F16), so those three rows are superseded. The plan was fixed for every finding. The table gives the case that fails, the fix and the test or run that covers it. The sign-off run is ``signoff run signoff/rccm_sky130.toml``, which holds the benches on the extracted netlist against the locked rows. Where the covering test belongs to a part that is not built yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At 50 nA on slow_hot, N1 is in weak inversion and the input pole sits at 226 to 265 kHz and moves with the signal. THD comes out near -38 dB, while a static transfer curve predicted it 7 to 20 times too low.
     - high
     - The 0.5 pF detector stays on the thd bench. The mirror alone missed the row at every corner (-36.0 dB at slow_hot on the schematic), so a standing input current from P5 now raises N1's current at low light (second review, case 1). The sizing engine predicts THD from the input node's dynamics, and THD at 50 nA is one of the rows each candidate of its search is held to.
     - The thd row (thd bench at twelve points from 50 nA to 10 uA) in the sign-off run of 2026-12-23, met after extraction on the engine's sizes with -40.95 dB at worst (50 nA, slow_hot). ``make handcheck`` holds the thd bench at 50 nA against the review's rule, taken at N1's real current, within 1.5 dB. tests/test_engine.py holds the engine's integration of the input node against 0.30 x 2 pi f C_in / gm1 at a weak-inversion point within 5 %. ``ginpix predict`` holds the engine's THD at all twelve points within 25 % as a ratio, -41.2 against -41.0 dB at 50 nA and slow_hot ("Sizing engine"), with the misses listed as predict:sky130:thd and predict:sg13g2:thd on signoff/pending.
   * - F2
     - With N4's gate net opened, the rout bench still reads a high resistance (50 to 280 MOhm for a plain cascode, more with N4 off), or ngspice stops on a singular matrix and the run is void. Neither fails the rout row.
     - high
     - The rout bench checks its own operating point. When I_OUT is outside 9.7 to 10.3 times I_IN it prints rout_mohm = 0 with the current it found. A high rshunt in the ``[spice]`` options lets the open net solve.
     - Two fault entries open N4's gate net in the Magic script. One must fail lvs and the other spec:rout, both in the sign-off run.
   * - F3
     - Eq. 5 puts the lower compliance edge at 0.87 to 0.92 V, above the 0.75 V row, while a first cut holds 1 % down to about 0.60 V. Below N4's saturation edge the loop drives G4 up and N4 into triode, which eq. 5 does not cover.
     - high
     - The engine solves the DC loop from the tables and feeds the solution to the compliance, gain and rout predictions. Eq. 5 is printed only as the paper's relation.
     - The compliance and compliance_low rows (compliance bench) in the sign-off run. tests/test_engine_ngspice.py holds the engine's DC loop against ngspice operating points of the committed sizes of each kit at 50 nA to 15 uA (V(IIN), V(X), V(G4), V(E), the currents of N3, N8 and P5, and the gain), with the 12 gain cases that miss listed on signoff/pending. The engine's compliance edge and eq. 5 are both in sizes/<kit>.json.
   * - F4
     - The noise bench integrates the pole-shaped spectrum from 1 Hz to pi/2 f-3dB, but the plan multiplied flat densities by that band and read 22 % high in RMS. A wrong gm in the noise sum could then not be told from an ordinary miss.
     - medium
     - The engine predicts the bench's own figure, integrating the terms of eqs. 7 and 8 with thermal and flicker fits from the tables over the same band.
     - The noise bench gives out_na for the noise stretch row in the sign-off run. The device tables hold a thermal and flicker fit of the drain noise at every point, held against ngspice noise runs by ``make opcheck`` (see "Device tables of SKY130 and SG13G2"). ``make check-noise-prediction`` holds the engine's prediction over the bench's band within 25 % of the noise bench on the schematic at every corner, and the fault noise_gm_n2_for_n1 (gm of N2 in place of gm of N1 in eq. 7's ratio) must fail it in the sign-off run. tests/test_relations.py checks the pi MHz band of a 2 MHz pole and the 0.639 share kept by integrating to pi/2 f-3dB.
   * - F5
     - The unit's gm/I_D is 18 to 26 % higher at fast_cold than at typical, so fast_cold is the worst gain_mc corner. The plan's 4.4 um2 unit gave a true 3 sigma near 5.5 % there, and a 30-seed estimate can land above 6 %.
     - medium
     - Pelgrom coefficients are fitted for each kit and corner, and the unit is sized at fast_cold for a true 3 sigma near 5 %. Bandwidth and THD are rechecked in the same pass.
     - The gain_mc row (dc bench, 30 seeds a corner) in the sign-off run, on the unit that the engine sized at fast_cold against a target of 4.0 % on SKY130 and 4.5 % on SG13G2 for the predicted 3 sigma plus mean. The SKY130 sign-off run of 2026-12-23 read edges of -4.15 and +4.18 % at fast_cold after extraction (engine 3.82 %), and the SG13G2 schematic sign-off of the same day -5.01 and +5.04 % (engine 5.36 %). The Pelgrom fits of both kits at the three corners of the specification are in tables/<kit>/pelgrom.csv, and ``make opcheck`` holds them against 30-pair Monte Carlo, which SKY130 misses (listed on signoff/pending). tests/test_engine.py holds the engine's mismatch figure against a hand calculation from the fit.
   * - F6
     - The schematic and the SPICE netlist came from separate templates. Writing N2 as one device of unit width with nf = 10 gave a gain near 1 in CACE and 10 in signoff, and nothing compared the two.
     - medium
     - Only the xschem schematic and symbol are rendered from the sizes (``ginpix render``). ``make netlist`` netlists ``netlist/sky130/rccm.spice`` from that schematic with xschem. N2 is ten instances, and m is never set on a subcircuit of our own.
     - ``make netlist``, then the gain row of the dc bench, which reads the netlisted schematic. LVS in the sign-off run compares the layout with the same netlist. ``make cace`` now compares the two directly: CACE netlists xschem/<kit>/rccm.sch with its own xschem call, runs the same benches and holds every row against the sign-off's figure, the gain within 0.5 %. In its run of 2026-12-23 the gain agreed within 0.005 % on both kits and every other figure within 0.16 %.
   * - F7
     - signoff fails a figure that meets a lone maximum only by being negative, unless the bench lists it in as_printed. Every passing thd_db is negative.
     - low
     - The thd bench lists thd_db in as_printed.
     - The thd row in the sign-off run.
   * - F8
     - Without an SG13G2 layout, every binding row of rccm_sg13g2 fails as having no layout yet. A blanket rccm_sg13g2:spec:* entry on the pending list would also hide a schematic regression.
     - medium
     - The locked pending list names the seven SG13G2 rows one by one, and the ROW/schematic items keep holding the schematic to each row until the layout exists.
     - ``signoff run signoff/rccm_sg13g2.toml`` in CI, with ``layout = ""``, so a schematic regression of any row fails CI. The runs of 2026-12-23 met every ROW/schematic item, gain_mc at fast_cold included, and ended SIGNOFF OPEN. The SG13G2 layout is later work, and drc, lvs, pex, lef and the faults have nothing to judge until it exists.
   * - F11
     - The sign-off extracted wiring capacitance only. With wire resistance as well, the gain on the first layout read 10.130, 10.115 and 10.150 instead of about 10.03, gain_mc reached 6.27 % at fast_cold and the rout bench left its window at fast_cold. The sources of N1 and the ten N2 units met VSS through the row's tap ring, strapped at one end, so N2's 50 uA set a drop along the ring between N1's source and theirs.
     - high
     - The sign-off extracts R and C (``parasitics = "rc"``). The mirror's sources land on a wide metal1 bus under the row, which reaches the VSS track only from N1's source column at the row's centroid.
     - Every binding row in the sign-off run on the R/C extraction. ``make check-extracted-gain`` holds the extracted gain within 0.3 % of the schematic's at each corner, and the fault source_bus_removed (the bus left out, the ring strapped at its end as before) must fail it.
   * - F12
     - The paper's diode input holds V_DS1 at V_GS1(I_IN) while N3 holds V_DS2 at V_GS3(I_B), so the gain depends on the input current through N2's output conductance. On SG13G2 with the engine's earlier sizes, I_OUT/I_IN read 10.58 to 10.76 at 1 uA and 9.81 to 9.84 at 10 uA, and the rout bench's window failed at 1 uA.
     - high
     - Superseded by F16. The regulated input branch (N5, N6, P6 and P7) that fixed this case is removed. The gain over the range is now held by the tracking bias, N8 and the P10/P11 mirror feeding k (I_IN + I_P5) into G4, so that V_GS3 follows V_GS1.
     - The rows gain_1u and gain_10u in the sign-off runs of 2026-12-23: 10.154 to 10.163 and 9.960 to 9.970 on the SKY130 R/C extraction, and 10.134 to 10.153 and 9.961 to 9.981 on the SG13G2 schematic. tests/test_engine_ngspice.py holds the DC loop's gain against ngspice at 50 nA to 15 uA at every corner for both kits, with the tracking bias and with the paper's fixed bias. The note "The gain over the input range" sets the two biases side by side on both kits from ngspice operating points (``make check-input-study`` in CI).
   * - F13
     - V(Y) = V(X) must sit above V_DSsat of N1 and N2 at 15 uA and below V_GS1 at 1 uA less N5's drop. With SG13G2's 4 x 3 um unit there was no such window at ss, 85 C and at ff, 85 C at 1.08 V, N1 and N2 ran in triode at 5 uA and the bandwidth fell to 4.91 MHz.
     - high
     - Superseded by F16. With N1 diode-connected there is no node Y and no window, and the engine's window check and tests/test_input_branch.py are removed with the branch.
     - The removal is covered as under F16. The bandwidth is held by the bw row, 5.33 MHz at slow_hot on the SKY130 R/C extraction and 5.81 MHz on the SG13G2 schematic (sign-off runs of 2026-12-23).
   * - F14
     - P6 and P7 do not see the drain voltages of P2 and P4. With a pull-up in triode, N3 and N6 get different currents and Y leaves X, 30 to 46 mV apart in G5 and G4 on SG13G2 at ss, 85 C.
     - low
     - Superseded by F16. P6 and P7 are removed. G4 is now fed by the P2/P4 stack and by P11, and the DC loop solves both from the tables with their drains on G4, so a pull-up out of saturation shows in the predicted gain.
     - The rows gain_1u and gain_10u, tests/test_engine_ngspice.py and the note "The gain over the input range", as under F12. On SKY130 P11 leaves saturation above about 5 uA, and the gain still moves only 2.0 to 2.2 % from 1 to 15 uA in the ngspice operating points of the input-range study (note "Sizing engine").
   * - F15
     - The locked gain_mc row held only the upper edge of mean +- 3 sigma, so a lower edge of -6.5 % would have passed.
     - medium
     - Both locked limits files hold min = -6 beside max = 6.
     - The gain_mc row in the sign-off runs of 2026-12-23, whose edges at fast_cold read -4.15 and +4.18 % on the SKY130 R/C extraction and -5.01 and +5.04 % on the SG13G2 schematic.
   * - F16
     - The regulated input branch stopped regulating inside the thd row's range, where V_GS1 fell below V(X) plus N5's drop. G5 then slewed towards VDD, Y followed IIN and the gain stepped by about 3 %. The thd bench between the four points the row then ran read -35.72 dB at 160 nA and slow_hot on the SKY130 R/C extraction (-35.72 to -38.41 dB from 100 to 250 nA), and -34.2 dB at 130 nA and slow_hot on the SG13G2 schematic.
     - high
     - The locked thd row holds twelve points from 50 nA to 10 uA. The input branch (N5, N6, P6 and P7) is removed. N1 is diode-connected again, as in the paper, and N3's bias tracks the input through N8, P10 and P11, so V(X) follows V_GS1 without a threshold.
     - The thd row at twelve points in the SKY130 sign-off run of 2026-12-23 on the R/C extraction, -40.95 dB at worst (50 nA, slow_hot), and in the SG13G2 schematic sign-off of the same day, -42.07 dB at worst (50 nA, slow_hot). Between the row's points, ``signoff sim ... thd --at iin=...`` at eleven more currents read -41.6 dB at worst on the SKY130 extraction and -43.2 dB on the SG13G2 schematic (note "Sizing engine"). At the crossing corners ``make crossings`` and ``make crossings-sg13g2`` of 2026-12-23 ran thd at all twelve points: -40.76 dB at worst (50 nA, ff_hot_low_vdd) and -40.42 dB on the worst of 30 seeds there on the SKY130 extraction, and -42.07 dB at worst on the SG13G2 schematic (notes "Crossing runs of the SKY130 RCCM" and "Crossing runs of the SG13G2 RCCM"). tests/test_sizes.py refuses a sizes file that holds N5, N6, P6 or P7.
   * - F17
     - With the detector on the mirror's node, gain_mc and bw share a floor on SG13G2. With the input branch the engine's 6 x 2 um unit gave gain_mc of 6.94 % at fast_cold over 30 seeds and 7.30 % over 300 on the schematic, and a 4 x 2.75 um unit 5.77 % over 300 seeds with bw at 5.34 MHz at slow_hot.
     - high
     - The input branch is removed (F16), and with it the offset of Y against X and the low V_DS of the mirror that cost mismatch. The engine places the unit against gain_mc and bw together, with a gain_mc target 2 points inside the limit on SKY130 and 1.5 points on SG13G2. The common-gate detector input, which takes the detector off the mirror's node, is not built (F18).
     - The gain_mc and bw rows in the SG13G2 schematic sign-off of 2026-12-23: -5.01 and +5.04 % at fast_cold over 30 seeds, and 5.81 MHz at slow_hot. On SKY130 ``signoff sim signoff/rccm_sky130.toml dc --schematic --samples 30`` on the engine's first unit (3 x 3 um) read -5.36 and +5.07 % at fast_cold, 1.18 times the engine's sigma, which set the wider SKY130 target. The sign-off run of the chosen 3 x 3.5 um unit on the R/C extraction read -4.15 and +4.18 % over its 30 seeds. ``make mc-long`` of 2026-12-23 read -4.85 and +5.23 % at fast_cold over 300 seeds on the SG13G2 schematic and -3.64 and +3.58 % on the SKY130 extraction, with the engine's sigma 4 to 6 % above that of the 300 seeds on both kits (note "Sizing engine", 300 seeds). ``make crossings-sg13g2`` of the same day read gain_mc of -5.23 % at worst (ss_cold_low_vdd) and bw of 5.78 MHz at worst (ff_hot_low_vdd), where the input branch had missed both.
   * - F18
     - A review of the plan with a common-gate detector input (P8, P9, N7) beside the tracking bias. On SKY130 the input cannot bias with pfet_01v8 thresholds (G8 sits at 0 V and V(IIN) moves by 102 to 222 mV), and with a level shift the SKY130 step did not settle and the SG13G2 step overshot by 7.7 to 10.5 %. The input stage adds 20.6 to 23.5 nA of noise through the detector's capacitance, and with I_IN = 0 at power-up its loop stays open.
     - high
     - The common-gate input is not built. The tracking bias on the paper's diode input is built alone, and P5 keeps N1 biased in the dark.
     - Not built, so no test covers the common-gate input. The step and start-up rows cover the tracking path in the sign-off runs of 2026-12-23: overshoot of 0.035 % at most on the SKY130 R/C extraction and 0.026 % at most on the SG13G2 schematic, and the gain 50 us after the supply ramp at 9.996 to 9.999 and 9.984 to 10.010. The peaking row reads 0 dB at all nine points on both. ``make edges`` of 2026-12-23 ran the step from 50 nA to 1 uA and from 1 to 15 uA (0.053 % overshoot at most) and the start-up at 50 nA, from I_IN = 0 and with I_REF before VDD at every sign-off corner of both kits, all within their rows, and the start-up from I_IN = 0 reached 90 % of its final output 2.2 to 4.3 us after the input's step. The diode input comes up in the dark on P5's current alone, where the common-gate input's loop stayed open, though slowly: 10 us after the ramp the SKY130 pixel's I_OUT was still 0.4 to 29 nA against its 174 to 188 nA dark output (note "Sizing engine", Loops at the edges of the range). ``make handcheck`` holds the settling of the step's falling edge against ln(100) C_in / gm1 at 50 nA within 15 %, and the rise after the start-up from dark against the input pole within 30 %.

Second review
-------------

A second reading of the plan raised two cases. The first was run on the thd bench, and the second needs the column tile, which is not built yet.

1. **The thd row at 50 nA was given up although a standing input current meets it.** The thd bench on the schematic at 50 nA gave -37.3 dB (typical), -36.0 dB (slow_hot) and -39.1 dB (fast_cold), so the row failed at every corner, by more than the review expected. A standing current of about 10 nA, as suggested, gave -39.6 dB at slow_hot and still missed. P5, four W 0.42, L 20 pfets in series from VDD to IIN with their gates on IBIAS, feeds 13 nA at slow_hot and 18 nA at fast_cold. After extraction the row holds with -40.2 dB at slow_hot. The cost is a dark output offset of 0.14 to 0.19 uA, a gain of 10.03 at 5 uA, and an I_OUT / I_IN on the rout bench at 1 uA of up to 10.264 at the sign-off corners and 10.294 at the ss, -40 C crossing corner, inside its 9.7 to 10.3 window. Status: fixed, and covered by the thd, gain and rout rows in the sign-off run.

2. **The pixel has no row select.** Eight pixels on one column line would add their output currents, and every bench holds a single pixel on its own voltage source, so no row catches it. A select input with switches that steer IOUT either to the column line or to a biased dump line, so that the loop stays regulated while a pixel is not read, belongs to the eight-pixel column tile. Its switch must be counted in the pixel's compliance, gain and area figures, and a bench must hold two pixels on one line. Status: not built yet, and listed on the pending list under tile_sky130:*, the column tile with its select cells.
