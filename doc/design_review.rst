Design review findings
======================

The first plan of the RCCM pixel ("ginpix-sizer architecture") went through one design review ("Design review of the first plan"), which raised findings F1 to F8. A second reading added the two cases at the end, the first sign-off on the R/C extraction added F11, and measurements of the engine's SG13G2 sizes and a review of the regulated input branch added F12 to F15. The plan was fixed for every finding. The table gives the case that fails, the fix and the test or run that covers it. The sign-off run is ``signoff run signoff/rccm_sky130.toml``, which holds the benches on the extracted netlist against the locked rows. Where the covering test belongs to a part that is not built yet, the table says so.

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
     - The thd row (thd bench at 50 nA, 500 nA, 5 uA and 10 uA) in the sign-off run, met after extraction on the engine's sizes with -41.1 dB at 50 nA and slow_hot, and with -40.7 dB at worst over 30 seeds there ("Crossing runs of the SKY130 RCCM"). ``make handcheck`` holds the thd bench at 50 nA against the review's rule, taken at N1's real current, within 1.5 dB. tests/test_engine.py holds the engine's integration of the input node against 0.30 x 2 pi f C_in / gm1 at a weak-inversion point within 5 %. The engine's figures lie within 0.7 dB of the sign-off's at 50 nA ("Sizing engine"), which no check holds yet (predict:sky130:thd on signoff/pending).
   * - F2
     - With N4's gate net opened, the rout bench still reads a high resistance (50 to 280 MOhm for a plain cascode, more with N4 off), or ngspice stops on a singular matrix and the run is void. Neither fails the rout row.
     - high
     - The rout bench checks its own operating point. When I_OUT is outside 9.7 to 10.3 times I_IN it prints rout_mohm = 0 with the current it found. A high rshunt in the ``[spice]`` options lets the open net solve.
     - Two fault entries open N4's gate net in the Magic script. One must fail lvs and the other spec:rout, both in the sign-off run.
   * - F3
     - Eq. 5 puts the lower compliance edge at 0.87 to 0.92 V, above the 0.75 V row, while a first cut holds 1 % down to about 0.60 V. Below N4's saturation edge the loop drives G4 up and N4 into triode, which eq. 5 does not cover.
     - high
     - The engine solves the DC loop from the tables and feeds the solution to the compliance, gain and rout predictions. Eq. 5 is printed only as the paper's relation.
     - The compliance and compliance_low rows (compliance bench) in the sign-off run. tests/test_engine.py holds the engine's DC loop against an ngspice operating point of the committed sizes of each kit (V(IIN), V(X), V(G4), N3's and P5's currents and the gain). The engine's compliance edge and eq. 5 are both in sizes/<kit>.json.
   * - F4
     - The noise bench integrates the pole-shaped spectrum from 1 Hz to pi/2 f-3dB, but the plan multiplied flat densities by that band and read 22 % high in RMS. A wrong gm in the noise sum could then not be told from an ordinary miss.
     - medium
     - The engine predicts the bench's own figure, integrating the terms of eqs. 7 and 8 with thermal and flicker fits from the tables over the same band.
     - The noise bench gives out_na for the noise stretch row in the sign-off run. The device tables hold a thermal and flicker fit of the drain noise at every point, held against ngspice noise runs by ``make opcheck`` (see "Device tables of SKY130 and SG13G2"). ``make check-noise-prediction`` holds the engine's prediction over the bench's band within 25 % of the noise bench on the schematic at every corner, and the fault noise_gm_n2_for_n1 (gm of N2 in place of gm of N1 in eq. 7's ratio) must fail it in the sign-off run. tests/test_relations.py checks the pi MHz band of a 2 MHz pole and the 0.639 share kept by integrating to pi/2 f-3dB.
   * - F5
     - The unit's gm/I_D is 18 to 26 % higher at fast_cold than at typical, so fast_cold is the worst gain_mc corner. The plan's 4.4 um2 unit gave a true 3 sigma near 5.5 % there, and a 30-seed estimate can land above 6 %.
     - medium
     - Pelgrom coefficients are fitted for each kit and corner, and the unit is sized at fast_cold for a true 3 sigma near 5 %. Bandwidth and THD are rechecked in the same pass.
     - The gain_mc row (dc bench, 30 seeds a corner) in the sign-off run, on the unit that the engine sized at fast_cold against a target of 4.5 % for the predicted 3 sigma plus mean (4.75 % on the sizes with the input branch, inside the 6 % limit). The Pelgrom fits of both kits at the three corners of the specification are in tables/<kit>/pelgrom.csv, and ``make opcheck`` holds them against 30-pair Monte Carlo, which SKY130 misses (listed on signoff/pending). tests/test_engine.py holds the engine's mismatch figure against a hand calculation from the fit. On the sizes with the input branch the prediction reads 6 % above the sign-off's 30-seed figure at fast_cold (predict:sky130:gain_mc on signoff/pending).
   * - F6
     - The schematic and the SPICE netlist came from separate templates. Writing N2 as one device of unit width with nf = 10 gave a gain near 1 in CACE and 10 in signoff, and nothing compared the two.
     - medium
     - Only the xschem schematic and symbol are rendered from the sizes (``ginpix render``). ``make netlist`` netlists ``netlist/sky130/rccm.spice`` from that schematic with xschem. N2 is ten instances, and m is never set on a subcircuit of our own.
     - ``make netlist``, then the gain row of the dc bench, which reads the netlisted schematic. LVS in the sign-off run compares the layout with the same netlist.
   * - F7
     - signoff fails a figure that meets a lone maximum only by being negative, unless the bench lists it in as_printed. Every passing thd_db is negative.
     - low
     - The thd bench lists thd_db in as_printed.
     - The thd row in the sign-off run.
   * - F8
     - Without an SG13G2 layout, every binding row of rccm_sg13g2 fails as having no layout yet. A blanket rccm_sg13g2:spec:* entry on the pending list would also hide a schematic regression.
     - medium
     - The locked pending list names the seven SG13G2 rows one by one, and the ROW/schematic items keep holding the schematic to each row until the layout exists.
     - ``signoff run signoff/rccm_sg13g2.toml`` in CI, with ``layout = ""``: every ROW/schematic item holds except gain_mc at fast_cold (6.94 % against 6 %), which has a pending row of its own, so a schematic regression of any other row fails CI. The SG13G2 layout is later work, and drc, lvs, pex, lef and the faults have nothing to judge until it exists.
   * - F11
     - The sign-off extracted wiring capacitance only. With wire resistance as well, the gain on the first layout read 10.130, 10.115 and 10.150 instead of about 10.03, gain_mc reached 6.27 % at fast_cold and the rout bench left its window at fast_cold. The sources of N1 and the ten N2 units met VSS through the row's tap ring, strapped at one end, so N2's 50 uA set a drop along the ring between N1's source and theirs.
     - high
     - The sign-off extracts R and C (``parasitics = "rc"``). The mirror's sources land on a wide metal1 bus under the row, which reaches the VSS track only from N1's source column at the row's centroid.
     - Every binding row in the sign-off run on the R/C extraction. ``make check-extracted-gain`` holds the extracted gain within 0.3 % of the schematic's at each corner, and the fault source_bus_removed (the bus left out, the ring strapped at its end as before) must fail it.
   * - F12
     - The paper's diode input holds V_DS1 at V_GS1(I_IN) while N3 holds V_DS2 at V_GS3(I_B), so the gain depends on the input current through N2's output conductance. On SG13G2 with the engine's earlier sizes, I_OUT/I_IN read 10.58 to 10.76 at 1 uA and 9.81 to 9.84 at 10 uA, and the rout bench's window failed at 1 uA.
     - high
     - The input side is regulated too. N5 sits between IIN and N1's drain (Y), and N6, drawn as N3 and fed through P6 and P7 drawn as P2 and P4, holds Y at V(X).
     - The gain and rout rows (dc and rout benches) in the sign-off run, met after extraction on the SKY130 sizes with 10.04 at 5 uA and 10.23 to 10.24 at 1 uA. sizes/<kit>.json gives the gain at 0.5 to 10 uA for our circuit and for the paper's input at every corner, and SG13G2 now predicts 10.25 to 10.26 at 1 uA. tests/test_engine.py holds the DC loop, V(Y), V(G5), V(X) and the gain among them, against ngspice operating points at every corner and at 0.5 to 15 uA for both kits. The rows gain_1u and gain_10u of our own gate the sign-off and read 10.226 to 10.244 and 10.017 to 10.020 after extraction. The note "The gain over the input range" sets the paper's input beside ours on both kits from ngspice operating points (``make check-input-study`` in CI): with the paper's input SKY130 would read 9.89 to 9.91 at 10 uA and SG13G2 8.41 to 9.25.
   * - F13
     - V(Y) = V(X) must sit above V_DSsat of N1 and N2 at 15 uA and below V_GS1 at 1 uA less N5's drop. With SG13G2's 4 x 3 um unit there was no such window at ss, 85 C and at ff, 85 C at 1.08 V, N1 and N2 ran in triode at 5 uA and the bandwidth fell to 4.91 MHz.
     - high
     - The engine checks the window at the three corners of the specification and at ss, -40 C and ff, 85 C at 90 % of VDD, from tables at those two crossing corners too, and predicts the bandwidth at N1's solved V_DS. Its unit search on SG13G2 includes wide, short units.
     - The engine's y_window row in sizes/<kit>.json at the five points. SKY130 holds it with 79 to 100 mV, and its sign-off run meets bw after extraction (6.11 MHz at slow_hot). SG13G2 misses it at three points, by up to 279 mV, which the note "Sizing engine" explains (listed on signoff/pending). tests/test_input_branch.py tests the window's edges, the pull-up's ceiling and the regulation threshold with cases either side of each limit.
   * - F14
     - P6 and P7 do not see the drain voltages of P2 and P4. With a pull-up in triode, N3 and N6 get different currents and Y leaves X, 30 to 46 mV apart in G5 and G4 on SG13G2 at ss, 85 C.
     - low
     - The engine holds G4 and G5 at 15 uA below the highest drain voltage at which the P2/P4 stack is saturated (P4 at its V_DSsat and the stack within 5 % of its current at mid-supply), at all five window points, and predicts the offset V(Y) - V(X) from 0.5 to 15 uA.
     - The engine's pull_up row in sizes/<kit>.json. SKY130 holds it with 46 mV at ss, -40 C and 1.62 V and more elsewhere, and its predicted offset V(Y) - V(X) stays within 0.07 mV. tests/test_engine.py holds V(Y) - V(X) of the loop within 2 mV of ngspice at every corner and current for both kits.
   * - F15
     - The locked gain_mc row held only the upper edge of mean +- 3 sigma, so a lower edge of -6.5 % would have passed.
     - medium
     - Both locked limits files hold min = -6 beside max = 6.
     - The gain_mc row in the sign-off run, whose edges on the SKY130 sizes read -4.39 and +4.50 % at fast_cold.

Second review
-------------

A second reading of the plan raised two cases. The first was run on the thd bench, and the second needs the column tile, which is not built yet.

1. **The thd row at 50 nA was given up although a standing input current meets it.** The thd bench on the schematic at 50 nA gave -37.3 dB (typical), -36.0 dB (slow_hot) and -39.1 dB (fast_cold), so the row failed at every corner, by more than the review expected. A standing current of about 10 nA, as suggested, gave -39.6 dB at slow_hot and still missed. P5, four W 0.42, L 20 pfets in series from VDD to IIN with their gates on IBIAS, feeds 13 nA at slow_hot and 18 nA at fast_cold. After extraction the row holds with -40.2 dB at slow_hot. The cost is a dark output offset of 0.14 to 0.19 uA, a gain of 10.03 at 5 uA, and an I_OUT / I_IN on the rout bench at 1 uA of up to 10.264 at the sign-off corners and 10.294 at the ss, -40 C crossing corner, inside its 9.7 to 10.3 window. Status: fixed, and covered by the thd, gain and rout rows in the sign-off run.

2. **The pixel has no row select.** Eight pixels on one column line would add their output currents, and every bench holds a single pixel on its own voltage source, so no row catches it. A select input with switches that steer IOUT either to the column line or to a biased dump line, so that the loop stays regulated while a pixel is not read, belongs to the eight-pixel column tile. Its switch must be counted in the pixel's compliance, gain and area figures, and a bench must hold two pixels on one line. Status: not built yet, and listed on the pending list as column_tile_sky130:row_select.
