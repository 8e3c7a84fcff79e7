# First-cut sizes of the SKY130 RCCM

The first cut of the regulated cascode current mirror on SKY130 was sized by hand. This note describes that first cut of the older design, the paper's diode input with a fixed bias for N3, which came before the regulated input branch and the present tracking bias (N8, P10 and P11). The sizing engine has since replaced it in `sizes/sky130.json` (see "Sizing engine"), and the first cut is kept as the test fixture tests/cases/firstcut_sizes_sky130.json. The figures below belong to the first cut and its layout. The sizes follow the budgets of the project's architecture document ("ginpix-sizer architecture", Budgets) and findings F1, F3 and F5 of its design review ("Design review of the first plan"). Every device is nfet_01v8 or pfet_01v8.

| Device | Role | W (um) | L (um) | Fingers | Units | Gate area (um2) |
|---|---|---|---|---|---|---|
| N1 | input mirror device | 3 | 3 | 1 | 1 | 9 |
| N2 | output mirror device | 3 | 3 | 1 | 10 | 90 |
| N3 | regulating amplifier | 0.5 | 5 | 1 | 1 | 2.5 |
| N4 | output cascode | 20 | 0.5 | 4 | 1 | 10 |
| P1, P2 | bias mirror | 2 | 2 | 1 | 1 each | 4 each |
| P3, P4 | bias cascode | 0.5 | 2 | 1 | 1 each | 1 each |
| P5 | standing input current, four devices in series | 0.42 | 20 each | 1 | 4 in series | 33.6 |

I_REF and I_B are both 0.5 uA. The total gate area is 155 um2, most of it in the mirror and in P5.

## Sources of the numbers

Two inputs are estimates taken from the architecture's Budgets section: A_VT = 5 mV um and C_ox = 8.3 fF/um2. The hand poles and the hand THD figures below are estimates too. Everything else comes from one of these runs, each of which runs the kit's models, corners and seeds through `signoff sim`:

| Run | Figures |
|---|---|
| `make char`: decks under char/sky130/, tabled by `python -m ginpix.firstcut` | operating points of one diode-connected unit (W 3, L 3) at 5 uA and 50 nA, the 100-pair Monte Carlo of the bare N1/N2 mirror at fast_cold, and the operating points and V_OUT sweep of the netlisted schematic |
| `make handcheck`: `python -m ginpix.handcheck` on the benches and a second deck, on the schematic | bw, rout, thd at 50 nA and noise against hand relations |
| `make extraction-study` | gain on the schematic and on the capacitance-only extraction |
| `signoff run signoff/rccm_sky130.toml` (in `make test`) | every row on the R/C extraction |
| `make mc-long` | gain_mc with 300 seeds a corner on the R/C extraction |
| `make crossings` | every row at the crossing corners, in "Crossing runs of the SKY130 RCCM" |

A few figures of the design history come from runs of an earlier netlist, without P5, and the tree no longer holds that netlist. The text says so where it quotes them.

## Mirror unit (N1, N2)

The gain_mc row takes 3 sigma from 30 seeds, and that estimate spreads by about 20 %. We therefore aim at a true 3 sigma near 5 % at fast_cold, which is the worst corner because gm/I_D is highest there (F5). For the unit at 5 uA, gm/I_D is 9.55 at tt, 8.45 at ss and 11.34 at ff, so fast_cold sits 19 % above typical.

The hand relation is

    sigma(gain error) = (gm/I_D) A_VT sqrt(1/A1 + 1/(10 A1)) = (gm/I_D) A_VT sqrt(1.1/A1)

With A_VT = 5 mV um and gm/I_D = 11.34, a 3 sigma of 5 % needs A1 = 1.1 (3 x 11.34 x 0.005 / 0.05)^2 = 12.7 um2. The review's Monte Carlo point (5.5 % at 4.4 um2 at ff, -40 C) scales by the area law to 4.4 x (5.5/5)^2 = 5.3 um2, close to the 5.4 um2 of F5. The two disagree by more than a factor of two, because A_VT is only an estimate and because the unit's shape matters, as the bare-mirror run shows.

The bare-mirror Monte Carlo (`make char`) holds the N2 drains at V_GS1 and runs 100 seeds at fast_cold for each of three unit shapes:

| Unit W x L (um) | Area (um2) | Mean (%) | 3 sigma (%) | Mean - 3 sigma (%) | Mean + 3 sigma (%) |
|---|---|---|---|---|---|
| 2 x 2 | 4 | -0.17 | 7.00 | -7.16 | 6.83 |
| 3 x 3 | 9 | -0.11 | 4.53 | -4.65 | 4.42 |
| 2 x 4 | 8 | -0.09 | 3.51 | -3.60 | 3.42 |

Going from 2 x 2 to 3 x 3 follows the area law (7.00 % x 2/3 = 4.67 %). The 2 x 4 unit has less area than 3 x 3 but a smaller error, where the area law predicts 4.9 %. In this kit the mismatch depends mainly on L. Part of that is the lower gm/I_D of the longer unit, which runs deeper in inversion at W/L = 0.5. For a square unit, 5 % needs about 9 x (4.53/5)^2 = 7.4 um2, so the 5.4 um2 of the review does not hold for a square unit here. An earlier version of this table quoted the lower edge, mean - 3 sigma, as the 3 sigma figure (7.2, 4.66 and 3.6 %).

We took the 3 x 3 unit (9 um2). It meets the 5 % target at fast_cold, keeps W/L = 1 so that N3 can match its current density at a moderate length, and keeps V_GS1 near 0.75 V, which helps the headroom at G4. Its 4.53 % fits A_VT of about 3.8 mV um in the hand relation, while 5 mV um would give 5.95 %. The 2 x 4 unit is left to the sizing engine, because it raises V_GS1 and would need N3 twice as long.

## Input pole and THD

The mirror's gate area loads IIN, so the unit should be no larger than gain_mc needs (F1). The hand estimate is C_in = 0.5 pF + (2/3) C_ox 11 A1 = 0.5 + (2/3)(8.3 fF/um2)(99 um2) = 1.05 pF, which roughly doubles the detector's capacitance. The unit's operating points (`make char`) give Cgg of 49 to 51 fF, so 11 units and the detector make 1.04 to 1.06 pF. The input pole is gm1 / (2 pi C_in).

| Corner | V_GS (V) | gm/I_D (1/V) | Cgg (fF) | C_in (pF) | Hand pole (MHz) |
|---|---|---|---|---|---|
| tt, 27 C | 0.753 | 9.55 | 49.8 | 1.048 | 7.25 |
| ss, 85 C | 0.753 | 8.45 | 49.2 | 1.041 | 6.46 |
| ff, -40 C | 0.758 | 11.34 | 50.8 | 1.058 | 8.52 |

The bandwidth corner is slow_hot, at about 6.5 MHz against the 5 MHz row. The hand pole leaves out N1's drain junction and the wiring at IIN, so the ac bench has the final word. On the schematic with P5, `make handcheck` measures C_in from the admittance at IIN and gm1 at the operating point, and gm1 / (2 pi C_in) lands within 0.4 % of the ac bench's bandwidth at every corner.

THD at 50 nA is tighter. At ss, 85 C the unit's gm/I_D at 50 nA is 19.9 and its Cgg falls to 37.6 fF, so C_in is about 0.91 pF and the input pole sits near 173 kHz. The review's rule THD = 0.30 f/f_p (F1) then gives -35.2 dB at slow_hot and -36.6 dB at typical, against the -40 dB row. The thd bench on the netlist without P5 gave -37.3 dB (typical), -36.0 dB (slow_hot) and -39.1 dB (fast_cold), so the mirror alone misses the row at every corner, and no mirror that meets gain_mc can close the gap.

The 0.30 factor belongs to a sine of 50 % depth. With P5 in place N1 carries 63 to 68 nA at the 50 nA point, so the 25 nA sine is only about 38 % deep and the factor drops to about 0.21. `make handcheck` takes the factor at the real depth and gm1 and C_in at the real operating point, and lands within 0.75 dB of the thd bench at every corner. With the fixed 0.30 it would read 3.7 dB pessimistic.

## Standing input current (P5)

P5 feeds a small standing current I_S from VDD into IIN, so N1 never runs at the bare photocurrent. In weak inversion the error current at the input node is C_in n U_T d/dt ln(I_D1). With a DC input I and a sine of amplitude 25 nA, the second harmonic of that error current is about C_in n U_T omega m^2 / 2 with m = 25 nA / I, while the fundamental stays at 25 nA. THD therefore falls as 1/I^2, and every 10 % of extra DC current buys about 0.8 dB. Going from -36.0 dB to below -40 dB at slow_hot needs I of about 63 nA, so I_S near 13 nA.

I_S also shows up at the output, multiplied by 10. The rout bench refuses to measure when I_OUT is outside 9.7 to 10.3 times I_IN at 1 uA, and the schematic already reads 10.08 to 10.10 there, so I_S must stay under about 20 nA at fast_cold. The gain at 5 uA moves by only 10 I_S / 5 uA, about 0.3 %.

P5's gate sits on IBIAS, where P1 runs at a V_SG of about 1.2 V with only a few tens of mV across it. A single W 0.42, L 20 device (the longest the model accepts) carries several times the current wanted. Four such devices in series give 12.9 nA at slow_hot, 15.7 nA at typical and 18.0 nA at fast_cold (`make char`). A fifth device would cut I_S by about a fifth at slow_hot, and by the 1/I^2 rule above that costs about 0.4 dB, more than the row's margin, so four it is. The price is a dark output offset of 0.14 to 0.19 uA on the schematic, which the column sees as a fixed pedestal, and 34 um2 of gate area. The stack's mismatch adds little to gain_mc because I_S is under 0.4 % of the 5 uA input.

## Regulation loop (N3, N4)

N3 holds V_DS2 = V_X = V_GS3(I_B). The lambda term of eq. 1 cancels when V_DS2 equals V_DS1 = V_GS1, so N3 runs at N1's current per square (I_D divided by W/L). N1 carries 5 uA at W/L = 1, which is 5 uA per square. N3 carries 0.5 uA at W/L = 0.5/5 = 0.1, which is also 5 uA per square. The long channel gives N3 a high output resistance and so a high loop gain, and the narrow width keeps it at 2.5 um2. In the loop N3 gets 0.43 to 0.47 uA (see the bias mirror below), and V_X lands within 12 mV of V_GS1 at all three corners.

N4 carries 10 I_IN = 50 uA in four 5 um fingers. At W/L = 40 it runs near weak inversion, with a V_DSsat of 0.08 to 0.12 V, so it costs little of the output swing. Eq. 5's lower bound V_GS3 + V_DSsat4 comes to 0.82 to 0.88 V, above the 0.75 V row. The schematic sweep holds the gain within 1 % down to 0.551 to 0.569 V, because below N4's saturation edge the loop drives G4 up and pushes N4 into triode (F3). Note that N4's source sits at V_X, about 0.75 V above the substrate. Body effect lifts its threshold, which puts G4 at 1.59 to 1.60 V and leaves only about 0.2 V for P2 and P4.

## Bias mirror (P1 to P4) and supply current

P1 and P2 are W 2, L 2 and P3 and P4 are W 0.5, L 2. All four gates sit on IBIAS. P3 is four times weaker than P1, so it needs the larger V_SG and leaves P1 and P2 a small V_SD, which makes a self-biased cascode. P2 and P4 copy I_REF into G4 one to one as I_B. With G4 at 1.59 to 1.60 V, P2 keeps only 32 to 35 mV of V_SD and runs in triode, so N3 gets 0.43 to 0.47 uA of its 0.5 uA. IBIAS sits at 0.54 to 0.65 V, which is what the column's I_REF sink sees.

The quiescent current is I_REF + I_B = 1 uA, a third of the 3 uA stretch row.

## Layout and extraction

The Magic layout puts N1 and the ten N2 units in one row, N1 at the centroid, with a dummy at each end. Every unit carries 5 uA, but the ten N2 units together carry ten times N1's current, so any resistance they share with N1 on the way to VSS moves the ratio. On the first layout the sources met VSS only through the row's tap ring, which was strapped to metal at its right end. The sign-off then extracted capacitance only and missed it. With wire resistance extracted as well, the gain read about 1 % high. At gm/I_D of 9.5 to 11.3, every mV of drop between N1's source and an N2 source moves that unit's current by about 1 %, and N2's 50 uA crossed the ring's local interconnect on its way to the strap.

The sources now land on a metal1 bus 1.2 um wide that runs under the whole row, over the lower side of the tap ring and joined to it along its length. The bus reaches the VSS track only through one strap at N1's source column. The drop at each N2 source is then set by the current that the units beyond it return to the strap. By hand, metal1 at 0.125 ohm/sq makes each 3.88 um pitch of the bus about 0.4 ohm, and the five units on each side put at most about 30 uV between N1's source and the outermost N2 source, a few hundredths of a percent of gain.

| Corner | Schematic | "c" extraction | "rc" extraction | "rc" against the schematic |
|---|---|---|---|---|
| typical | 10.0297 | 10.0297 | 10.0262 | -0.035 % |
| slow_hot | 10.0269 | 10.0268 | 10.0235 | -0.034 % |
| fast_cold | 10.0300 | 10.0300 | 10.0261 | -0.039 % |

The schematic and "c" columns come from `make extraction-study` (`signoff sim signoff/rccm_sky130.toml dc --schematic --samples 0` and `signoff sim signoff/studies/rccm_sky130_c.toml dc --samples 30`). The "rc" column comes from the sign-off run, `signoff run signoff/rccm_sky130.toml`, which now extracts with `parasitics = "rc"`. For comparison, the first layout gave 10.030, 10.027 and 10.030 on "c" (its own sign-off run) and 10.130, 10.115 and 10.150 on "rc" (the build of the fault below). The fault source_bus_removed in the sign-off puts that first arrangement back, and `make check-extracted-gain`, which holds the "rc" gain within 0.3 % of the schematic's at every corner, must then fail (it reads +1.00, +0.88 and +1.19 %).

## Results

The sign-off run `signoff run signoff/rccm_sky130.toml` holds every row on the netlist extracted from the Magic layout with wire resistance and capacitance, at the three corners and with 30 mismatch seeds a corner. On the layout with the source bus it ended SIGNOFF PASS with these figures:

| Figure | typical | slow_hot | fast_cold | Row |
|---|---|---|---|---|
| gain | 10.026 | 10.023 | 10.026 | 9.7 to 10.3 |
| gain_mc, mean + 3 sigma (%) | 4.25 | 3.77 | 4.98 | at most 6 |
| gain_mc, mean - 3 sigma (%) | -4.20 | -3.72 | -5.01 | |
| bw (MHz) | 7.07 | 6.30 | 8.30 | at least 5 |
| thd at 50 nA (dB) | -42.3 | -40.2 | -44.7 | at most -40 |
| thd at 500 nA, 5 uA, 10 uA, worst (dB) | -55.5 | -54.3 | -56.6 | at most -40 |
| rout (MOhm) | 3461 | 2324 | 3909 | at least 1 |
| compliance error (%) | 0.150 | 0.186 | 0.131 | at most 1 |
| compliance low edge (V) | 0.559 | 0.558 | 0.576 | at most 0.75 |
| iq (uA) | 1.010 | 1.006 | 1.013 | at most 3 (stretch) |
| noise (nA RMS) | 45.4 | 43.9 | 47.8 | at most 10 (stretch) |

The worst margin of every binding row, from the run's report.json:

| Row | Worst figure | Where | Limit | Margin |
|---|---|---|---|---|
| gain | 10.026 | typical | at most 10.3 | 0.274 |
| gain_mc | 4.98 % | fast_cold | at most 6 % | 1.02 points |
| bw | 6.30 MHz | slow_hot | at least 5 MHz | 1.30 MHz |
| thd | -40.17 dB | slow_hot, 50 nA | at most -40 dB | 0.17 dB |
| rout | 2324 MOhm | slow_hot | at least 1 MOhm | a factor of 2300 |
| compliance | 0.186 % | slow_hot | at most 1 % | 0.81 points |
| compliance_low | 0.576 V | fast_cold | at most 0.75 V | 0.174 V |

`make handcheck` holds four of these figures, on the schematic at each corner, against a second calculation. The bandwidth lies within 0.4 % of gm1 / (2 pi C_in), rout within 0.15 % of the slope between two operating points 50 mV either side of mid V_OUT, thd at 50 nA within 0.75 dB of the review's rule at N1's real current, and the noise within 0.02 % of a trapezoid sum of the output spectrum over the same band.

The rout bench's own window sits beside these. I_OUT / I_IN at 1 uA reads 10.264 at fast_cold, 0.036 inside the 10.3 edge, and 10.294 at the ss, -40 C crossing corner. The thd row at 50 nA and slow_hot and that window are the first things to watch when the sizes change.

`make mc-long` ran the dc bench with 300 seeds a corner on the same R/C extraction. Its edges at fast_cold were -3.88 % and +4.54 %, so the mean sits at +0.33 % (mostly P5's standing current) and the true 3 sigma is about 4.2 %. The 30-seed figure of 4.98 % above lies within the spread that finding F5 expects of a 30-sample estimate.

The layout's bounding box is 52.94 um by 19.54 um, 1050 um2 against the 300 um2 stretch row. The dc bench also prints the dark output offset, I_OUT at I_IN = 0, which came to 137 nA (slow_hot) to 189 nA (fast_cold) on the schematic (`make extraction-study`).

Operating points and the V_OUT sweep of the netlisted schematic with P5 (`make char`):

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| V_GS1 (V) | 0.753 | 0.754 | 0.758 |
| V_X (V) | 0.749 | 0.756 | 0.746 |
| V_G4 (V) | 1.589 | 1.589 | 1.604 |
| V_SD of P2 (mV) | 34.8 | 34.3 | 32.3 |
| Current in N3 (uA) | 0.455 | 0.433 | 0.467 |
| V(IBIAS) (V) | 0.602 | 0.650 | 0.537 |
| V_DSsat of N4 (V) | 0.102 | 0.123 | 0.079 |
| P5 current into IIN at I_IN = 5 uA (nA) | 15.7 | 12.9 | 18.0 |
| Lowest V_OUT within 1 % (V) | 0.552 | 0.551 | 0.569 |
