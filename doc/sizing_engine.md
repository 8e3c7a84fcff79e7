# Sizing engine

`ginpix size --kit K` sizes the RCCM for one kit from the committed device tables and writes sizes/K.json, the file that every view is made from. It solves the block's DC loop from the tables, predicts every row of the specification at every corner from the relations of "Current Mode Read-out Circuit for Infrared Photodiode Applications in 0.35 um CMOS" (Sections 3 and 4), and searches for the smallest design that meets every binding row with margin. `make size` runs it for both kits. In CI, `make check-sizes` runs it again beside the committed files and compares the two.

## Devices from the tables

Each transistor of the block is read from the tables of its corner at its own length (ginpix/devices.py). The tables hold one width, 1 um, so a second sweep at seven widths and every length gives widths.csv, which maps the table onto the device's finger width through a gate shift, a current ratio and a gds/I_D ratio read in weak, moderate and strong inversion (see "Device tables of SKY130 and SG13G2"). The shift matters most. At typical and L = 20 um the SKY130 pfet needs 78 mV less V_SG than the table's 1 um device at W = 0.42 um, and 76 mV more at W = 5 um. Without the correction the engine had P5's current of the first cut up to 37 % off and V(IBIAS) 30 mV low.

Units in series with one gate and one bulk act as one device of the summed length, so a P5 stack of several devices is one device of their summed length. Past the table's longest device (20 um on SKY130, 8 um on SG13G2) the current goes as 1/L. Below the smallest V_DS of the grid (10 mV) the channel is taken as linear. The output conductance is interpolated on a log scale across V_DS, because it falls by a decade or more between two grid points at the saturation edge (P4 sits there at about 0.2 V).

## DC loop

The loop is solved once for each corner, supply, input current and V_OUT (ginpix/dcloop.py), with no square law anywhere:

1. The reference stack sets V(IBIAS) and V(A) from P1 and P3 at I_REF.
2. The P2/P4 stack's current into a drain node is tabulated against that node's voltage. P6/P7 are drawn as P2/P4, so the same curve serves G4 and G5.
3. The input branch is solved for V(Y). For each V(Y), V(IIN) is where N1 (drain on Y) carries I_IN plus P5's current, and G5 settles where the pull-up equals N6's current. V(Y) is found where N5 passes exactly N1's current.
4. For each V(X), G4 settles where the pull-up equals N3's current, and V(X) is found where N4 carries what N2 sinks.

The solution gives V(IIN), V(Y), V(G5), V(X), V(G4), the currents that N3 and N6 actually get, V_SD of P1, P2, P4, P6 and P7, and the regions of N1, N4 and N5. It feeds the gain (eq. 1 is printed beside it with lambda from gds/I_D of the table), rout, the compliance sweep and the operating points of the noise and mismatch predictions. With `paper=True` the same loop runs the paper's input, N1 diode-connected and N5, N6 left out, which gives eqs. 2 to 4 from the tables. tests/test_engine.py holds V(IIN), V(Y), V(G5), V(X), V(G4), V(Y) - V(X), N3's and P5's currents and the gain against an ngspice operating point of the committed sizes (ginpix/operating.py) at every corner and at 0.5, 1, 5, 10 and 15 uA, for both kits. On the SKY130 sizes the loop lands within 8.6 mV of ngspice on V(Y) and V(X), within 0.2 mV on V(Y) - V(X), and within 0.04 % on the gain. The one miss is V(G4) at fast_cold and 0.5 uA, 25.2 mV under ngspice against a bound of 25 mV, which stays in as a listed miss.

## The window of V(Y)

V(Y) = V(X) has a window at every corner (finding F13), and the engine checks it at the three corners of the specification at VDD and at ss, -40 C and ff, 85 C at 90 % of VDD, from tables at those two crossing corners as well. The window's lower edge is V_DSsat = 2 I_D / gm of N1 and N2 at the top input current of the thd bench, 15 uA, so that the mirror stays saturated. Its upper edge is V_GS1 at 1 uA less the V_DS that N5 needs to pass that current with its gate at the pull-up's ceiling, so that 1 uA stays regulated. The ceiling is the highest drain voltage at which the P2/P4 stack is saturated, meaning that P4 holds its V_DSsat and the stack still gives 95 % of its current at mid-supply (finding F14). P1 and P2 run below their own V_DSsat in the self-biased mirror, so P2 is judged by the current it passes. A 5 % shortfall between N3 and N6 moves Y from X by about 2 mV in weak inversion. The engine also holds G4 and G5 at 15 uA below the ceiling, so that P2, P4, P6 and P7 stay saturated up to 15 uA.

The input branch stops regulating where V_GS1 less N5's drop falls below V(Y). The engine finds that threshold current at every point by bisection. It must lie between the swings of the thd bench at 50 nA and at 500 nA (75 to 250 nA), because a 10 kHz input that crosses it distorts while G5 slews between VDD and its regulated level. The first SKY130 sizes of this branch put the threshold at 44 to 59 nA, inside the 25 to 75 nA swing at 50 nA, and the thd bench read -30.2 dB at 50 nA at slow_hot after extraction. Narrowing N3 and N6 to move it to 0.22 to 0.24 uA gave -41.2 dB at 50 nA and -45.5 dB at 500 nA on the schematic. The engine therefore sizes N3 and N6 to put the threshold in the middle of its band, in decades. tests/test_engine.py holds the threshold against ngspice operating points of the committed sizes of both kits at every corner: at twice the threshold N6 gets the current that N3 gets, and at half of it N6 has lost 44 to 48 % on SKY130 and 30 to 31 % on SG13G2.

## Predictions

| Row | Prediction |
|---|---|
| gain | I_OUT / I_IN from the solved loop at 5 uA and mid V_OUT |
| gain over the input range | the same at 0.5, 1, 2, 5 and 10 uA, for our circuit and for the paper's diode input at the same sizes |
| gain_mc | 3 sigma of the mirror's error from the Pelgrom fit and gm/I_D of N1 (one device holds A / sqrt(2 W L) of the fitted pair difference, and N2's ten units add a tenth), plus the offset between Y and X through gds/I_D of N1, plus the nominal gain error. The offset comes from N3 against N6 as a pair and from the currents of P2 against P6 through gm/I_D of N3 |
| bw | f-3dB of the small-signal model, whose only capacitance is C_in = 0.5 pF + cgg of N1 and N2 at their solved V_DS + the drain junctions of N5 and P5 |
| thd | C_in dV/dt = I_IN(t) - I_D1(V, V(Y)) + I_P5(V) integrated over two periods of the 10 kHz input at 50 % modulation, with V(Y) following V(IIN) along its DC curve, then N2's static transfer and the harmonics 2 to 10 of the last period |
| rout | the small-signal model at 1 uA, and the rout bench's window, I_OUT / I_IN at 1 uA |
| compliance, compliance_low | the loop solved over V_OUT from VDD down to 0.2 V, with the edge found by bisection; eq. 5 is printed beside it |
| iq | I_REF + the currents that N3 and N6 get + P5's current, at I_IN = 0 |
| noise | the output spectrum from 1 Hz to pi/2 times the predicted f-3dB, the bench's band |
| area | the Magic script's own placement (ginpix/area.py) plus the implants that the GDS bounding box holds |
| window, threshold | V(Y), its window, the pull-up's ceiling, G4 and G5 at 15 uA and the regulation threshold at each of the five points, and the offset V(Y) - V(X) from 0.5 to 15 uA at each corner |

The small-signal model (ginpix/relations.py) is built by sympy from Kirchhoff's current law at IIN, Y, G5, X, G4, IOUT, A, B, C and IBIAS and lambdified, so it holds both regulation loops. Its rout agrees with the closed form ro4 (1 + gm4 ro2 (1 + gm3 (ro3 || r_up))) within about 1 %, the difference being N4's body effect, because IOUT does not reach the input side. The remaining error of the rout prediction comes from gds of the tables.

THD follows finding F1 of the design review. With an exponential device and constant C_in the integration gives 0.989 times the review's rule 0.30 x 2 pi f C_in / gm1 (tests/test_engine.py). The input branch is taken as settled at every instant, which holds only where the thd bench's swing stays on one side of the regulation threshold, and that is why the threshold has its band.

Noise follows finding F4. N1's term is eq. 7's ratio (gm_N2 / gm_N1)^2 S_N1 shaped by the input pole, and every other device reaches the output through the small-signal model's own gain. The sizes file also gives the white density times pi/2 f-3dB and eqs. 6 to 8 as printed, for comparison only. `make check-noise-prediction` holds the prediction within 25 % of the noise bench on the schematic at every corner (-1.3 to -1.5 % on the SKY130 sizes), and the fault noise_gm_n2_for_n1 must fail it.

## Search

The search (ginpix/engine.py) starts from the architecture's arrangement and visits the device groups in turn, twice over:

| Group | Candidates |
|---|---|
| P1, P3 and I_REF, I_B | eight W/L pairs of P1 and P3 (from 2/2 with 0.5/2 to 8/2 with 8/1 um), each at I_REF of 0.25, 0.5 and 1 uA and I_B of I_REF or half of it, with P2, P4 (and so P6, P7) scaled by I_B / I_REF |
| N4 | 4, 8 or 16 fingers of 5 um at L = 0.5 or 0.25 um, and 8 fingers at L = 1 um |
| N5 | 1, 2 or 4 fingers of 2 or 4 um at L = 0.5 um, and 2 fingers of 4 um at L = 1 um |
| N3 = N6 | L of 1, 2 and 4 um, each as wide as puts the regulation threshold in the middle of its band |
| N1 and N2 unit, P5 | on SKY130 W of 2 to 5 um and L of 2.5 to 4 um, on SG13G2 W of 4 to 10 um and L of 1.5 to 3 um, each with the P5 that gives the most current the rout bench's window allows |

P5 is 1 um wide. The minimum-width SKY130 pfet's threshold shifts with temperature and process so much that its current at fast_cold was twice that at slow_hot, while THD at 50 nA needs the current most at slow_hot and the rout bench's window caps it at fast_cold. At 1 um the two differ by 7 %. Each bias candidate takes its N3, N6 and P5 afresh, because P5's gate sits on IBIAS.

Each candidate is predicted at all three corners and at the five window points and judged against our own targets, which sit inside the specification's limits:

| Row | Target |
|---|---|
| gain | 9.8 to 10.2 |
| gain_mc | at most 4.5 % |
| bw | at least 5.5 MHz |
| thd | at most -41 dB |
| rout | at least 10 MOhm |
| compliance | at most 0.5 % |
| compliance_low | at most 0.70 V |
| rout window | 9.73 to 10.27 at 1 uA |
| V(Y) inside its window | 30 mV from either edge |
| pull-up saturated | G4 and G5 at 15 uA 20 mV under the ceiling |
| regulation threshold | 0.08 decades inside 75 to 250 nA |

The gain_mc target is 1.5 points inside the limit because the row is judged on a 30-seed estimate, which spreads by about 20 % (F5). From each group the engine keeps the smallest candidate, by predicted layout area, that meets every target that some candidate of the group can meet. Candidates that hold every limit of the specification's binding rows and the rout bench's window come before the others. Where no candidate meets a row, the engine keeps the one nearest on it, looking at the specification's rows before its own. The limiting row is the one with the least margin beyond its target, as a share of that target.

## Results

`ginpix size` on 2026-12-23 (sizes/sky130.json and sizes/sg13g2.json):

| Device | SKY130 W / L (um) | SG13G2 W / L (um) |
|---|---|---|
| N1, N2 unit | 5 / 3 | 6 / 2 |
| N3 = N6 | 4.6 / 1 | 6.91 / 2 |
| N4 | 80 / 0.25, 16 fingers | 20 / 0.5, 4 fingers |
| N5 | 8 / 0.5, 2 fingers | 8 / 0.5, 2 fingers |
| P1 | 4 / 2 | 2 / 2 |
| P3 | 4 / 1 | 0.5 / 2 |
| P2 = P6 | 4 / 2 | 1 / 2 |
| P4 = P7 | 4 / 1 | 0.25 / 2 |
| P5 | 1 / 15 | 12 x (1 / 8) in series |
| I_REF, I_B | 0.25 uA, 0.25 uA | 0.5 uA, 0.25 uA |

### SKY130

Every binding row is predicted to hold, and the limiting row is gain_mc at fast_cold at 4.75 %, inside the 6 % limit but short of our 4.5 % target. The search found no unit that meets the gain_mc target with the thd and bw targets together. A longer unit lowers gm/I_D and the mismatch, and it adds the gate capacitance that THD at 50 nA and the bandwidth cannot take.

The gain over the input range at typical, ours and the paper's diode input at the same sizes:

| I_IN | 0.5 uA | 1 uA | 2 uA | 5 uA | 10 uA |
|---|---|---|---|---|---|
| ours | 10.472 | 10.236 | 10.118 | 10.047 | 10.024 |
| paper's input | 10.406 | 10.147 | 10.015 | 9.927 | 9.882 |

slow_hot and fast_cold read within 0.01 of these for our circuit. What is left above 10 in our circuit is P5's standing current of 23 to 24 nA, which is 2.4 % of 1 uA and 0.5 % of 5 uA. The offset V(Y) - V(X) stays between -0.02 and -0.07 mV from 0.5 to 15 uA at every corner.

| Point | V(Y) (V) | window (V) | margin (mV) | ceiling (V) | G4, G5 at 15 uA (V) | pull-up margin (mV) | threshold (uA) |
|---|---|---|---|---|---|---|---|
| typical | 0.505 | 0.280 to 0.595 | 91 | 1.630 | 1.289, 1.295 | 335 | 0.113 |
| slow_hot | 0.476 | 0.325 to 0.575 | 99 | 1.610 | 1.242, 1.250 | 360 | 0.128 |
| fast_cold | 0.544 | 0.228 to 0.625 | 81 | 1.665 | 1.361, 1.364 | 301 | 0.095 |
| ss, -40 C, 1.62 V | 0.576 | 0.233 to 0.655 | 79 | 1.485 | 1.439, 1.439 | 46 | 0.106 |
| ff, 85 C, 1.62 V | 0.443 | 0.320 to 0.543 | 100 | 1.430 | 1.165, 1.173 | 257 | 0.126 |

The cold slow corner at 1.62 V sets the headroom of the pull-up. G4 must carry N4's V_GS at 150 uA on top of V(X), and that is why N4 is 80 um wide.

The sign-off run `signoff run signoff/rccm_sky130.toml` on 2026-12-23 on these sizes, with the rows of our own (gain_1u, gain_10u, peaking, overshoot and startup) and their benches, ended SIGNOFF PASS with faults 9 of 9. Its figures on the R/C extraction beside the engine's (the engine predicts no peaking, overshoot or start-up):

| Row | Corner | Predicted | Sign-off |
|---|---|---|---|
| gain | typical / slow_hot / fast_cold | 10.047 / 10.048 / 10.045 | 10.043 / 10.046 / 10.042 |
| gain_mc (%) | typical / slow_hot / fast_cold | 4.13 / 3.73 / 4.75 | 3.91 / 3.55 / 4.50 |
| bw (MHz) | typical / slow_hot / fast_cold | 6.87 / 6.15 / 7.96 | 6.81 / 6.11 / 7.88 |
| thd at 50 nA (dB) | typical / slow_hot / fast_cold | -42.9 / -41.7 / -44.4 | -42.2 / -41.1 / -43.8 |
| rout (MOhm) | typical / slow_hot / fast_cold | 7998 / 9391 / 5355 | 5851 / 6227 / 5093 |
| compliance (%) | typical / slow_hot / fast_cold | 0.0008 / 0.0007 / 0.0010 | 0.0008 / 0.0011 / 0.0007 |
| compliance_low (V) | typical / slow_hot / fast_cold | 0.364 / 0.347 / 0.413 | 0.370 / 0.350 / 0.412 |
| iq (uA) | typical / slow_hot / fast_cold | 0.565 / 0.559 / 0.575 | 0.562 / 0.563 / 0.565 |
| noise (nA RMS) | typical / slow_hot / fast_cold | 48.4 / 47.2 / 49.9 | 47.9 / 46.8 / 49.3 |
| gain_1u | typical / slow_hot / fast_cold | 10.236 / 10.239 / 10.227 | 10.233 / 10.244 / 10.226 |
| gain_10u | typical / slow_hot / fast_cold | 10.024 / 10.024 / 10.023 | 10.019 / 10.020 / 10.017 |
| area (um2) | | 1338.1 | 1334.7 |

The sign-off's gain_mc is the larger edge of mean +- 3 sigma over 30 seeds. At fast_cold its edges are -4.39 and +4.50 %, so both hold with 1.5 points to spare. `make mc-long` on 2026-12-23 ran the dc bench with 300 seeds at each corner on the same R/C extraction (`signoff sim signoff/rccm_sky130.toml dc --samples 300`); mean and sigma are read from the 300 runs' gain_err_pct:

| Corner | 300 seeds: mean, sigma (%) | mean +- 3 sigma (%) | larger edge, 300 seeds | larger edge, 30 seeds | engine |
|---|---|---|---|---|---|
| typical | 0.342, 1.161 | -3.14 to +3.82 | 3.82 | 3.91 | 4.13 |
| slow_hot | 0.378, 1.032 | -2.72 to +3.47 | 3.47 | 3.55 | 3.73 |
| fast_cold | 0.309, 1.361 | -3.77 to +4.39 | 4.39 | 4.50 | 4.75 |

The 30 seeds read 0.1 point above the 300, and the engine 0.3 to 0.4 point above those, in the direction of the SKY130 Pelgrom fit, which reads 15 % high against 100 pairs at one size (note "Device tables of SKY130 and SG13G2"). The mean of +0.31 to +0.38 % sits near the gain's offset without mismatch (10.042 to 10.046 at 5 uA, +0.4 %). The thd row at 50 nA and slow_hot holds by 1.1 dB, and 30 seeds there give -41.44 to -40.72 dB ("Crossing runs of the SKY130 RCCM"). The rout bench's window at 1 uA reads 10.23 to 10.24 at the sign-off corners.

### SG13G2

On SG13G2 the rout bench's window now holds. The engine puts I_OUT / I_IN at 1 uA at 10.25 to 10.26, where the paper's input gave 10.65 to 10.73 on the earlier sizes. Two rows are predicted to miss. gain_mc at fast_cold reads 7.29 % against the 6 % limit, and V(Y) is outside its window at typical, slow_hot and ff, 85 C at 1.08 V, by up to 279 mV.

The gain over the input range at slow_hot, where the two circuits differ most, ours and the paper's diode input at the same sizes:

| I_IN | 0.5 uA | 1 uA | 2 uA | 5 uA | 10 uA |
|---|---|---|---|---|---|
| ours | 10.519 | 10.255 | 10.120 | 10.031 | 9.979 |
| paper's input | 9.975 | 9.449 | 9.098 | 8.628 | 8.108 |

typical and fast_cold read within 0.04 of these for our circuit. The paper's input fares worse here than on the earlier sizes, because N3 and N6 are now sized to hold V(X) near 0.14 to 0.18 V, far under V_GS1, which the paper's diode puts on N1's drain alone. The offset V(Y) - V(X) stays under 0.16 mV at 0.5 uA and grows to 1.0 to 2.3 mV at 15 uA, because N1 runs close to triode there.

| Point | V(Y) (V) | window (V) | margin (mV) | ceiling (V) | G4, G5 at 15 uA (V) | pull-up margin (mV) | threshold (uA) |
|---|---|---|---|---|---|---|---|
| typical | 0.156 | 0.205 to 0.222 | -51 | 0.960 | 0.573, 0.504 | 387 | 0.102 |
| slow_hot | 0.139 | 0.262 to 0.220 | -127 | 0.935 | 0.581, 0.496 | 354 | 0.092 |
| fast_cold | 0.180 | 0.158 to 0.228 | 21 | 0.980 | 0.576, 0.523 | 404 | 0.120 |
| ss, -40 C, 1.08 V | 0.251 | 0.160 to 0.305 | 54 | 0.875 | 0.756, 0.699 | 119 | 0.105 |
| ff, 85 C, 1.08 V | 0.070 | 0.345 to 0.151 | -279 | 0.805 | 0.400, 0.315 | 405 | 0.092 |

The SG13G2 nfet reaches 0.1 uA at a low V_GS, so the V(Y) that puts the regulation threshold in its band sits at 0.07 to 0.25 V, under V_DSsat of the mirror at 15 uA at the hot corners. There the window is shut, its upper edge lying below its lower one at slow_hot and at ff, 85 C. N1 then runs at the edge of triode at 5 uA at slow_hot. The unit's shape trades the two misses against each other, as this sweep of the unit shows (predicted, with N3, N6 and P5 set afresh for each unit and everything else as committed):

| Unit W / L (um) | gain_mc at fast_cold (%) | bw at slow_hot (MHz) | thd at 50 nA, slow_hot (dB) |
|---|---|---|---|
| 6 / 2 (committed) | 7.30 | 6.58 | -41.9 |
| 10 / 2 | 6.69 | 5.98 | -39.4 |
| 6 / 3 | 5.34 | 3.96 | -45.1 |
| 10 / 3 | 4.98 | 3.46 | -38.8 |
| 12 / 4 | 3.93 | 2.16 | -37.2 |

By the engine's figures no unit holds gain_mc and bw together. The engine keeps the one that misses least against our targets, which misses gain_mc.

The SG13G2 schematic ran through `signoff run signoff/rccm_sg13g2.toml` on 2026-12-23 (layout = "", so every row is held on the schematic). Every row holds there except gain_mc at fast_cold, 6.94 % against 6 %, and `ginpix predict` holds every prediction against it within its bound except compliance_low, where the engine reports the 0.2 V floor of its sweep. The engine reads bw 6 to 11 % low on SG13G2 on every design but one of those run below (6.56 against 7.25 MHz at slow_hot here). Its input conductance is gm1, within 3 % of ngspice (59.3 against 60.8 uS at slow_hot and 5 uA), so the difference lies in C_in, which the engine puts at 1.436 pF where the bench's bandwidth and ngspice's gm1 give 1.334 pF. Two parts account for most of it. The table gives the unit's gate capacitance 4 % high (84.6 fF against 81.1 fF from an AC run of one 6 x 2 um device at the same bias, overlaps included), which is 0.04 pF over the eleven units. And the engine's small-signal model has no capacitance but C_in, so the output regulation holds X still at every frequency and N2's gate-drain capacitance counts whole (about 125 fF over ten units, which run near triode). An AC run of the block at slow_hot shows X following IIN by 0.41 at 7 MHz, against 0.02 at 10 kHz, which takes about 0.05 pF off. On SKY130 the engine's bw lands within 1 % of the bench, with N2 at a V_DS of about 0.5 V.

The same unit sweep on the schematic, with N3, N6 and P5 set afresh by the engine's rules for each unit, was run with `.venv/bin/python scripts/unit_sweep.py --kit sg13g2 6x2 4x2.5 5x2.5 6x2.5 8x2.5 4x3 6x3` on 2026-12-23. It runs the dc bench with 30 seeds at fast_cold and the ac bench at slow_hot through `signoff sim` in a copy of the tree for each unit:

| Unit W / L (um) | N3 = N6 W (um) | gain_mc at fast_cold (%) | bw at slow_hot (MHz) |
|---|---|---|---|
| 6 / 2 | 6.76 | 6.95 | 7.29 |
| 4 / 2.5 | 4.09 | 6.20 | 6.09 |
| 5 / 2.5 | 5.2 | 6.03 | 5.85 |
| 6 / 2.5 | 6.19 | 5.88 | 5.63 |
| 8 / 2.5 | 8.4 | 5.64 | 5.14 |
| 4 / 3 | 3.92 | 5.39 | 4.85 |
| 6 / 3 | 5.93 | 5.13 | 4.43 |

The 6 x 2 um row is the committed unit with N3 and N6 at 6.76 um, where the search left them at 6.91 um, so it reads a little off the sign-off's 6.94 % and 7.25 MHz. So a 6 x 2.5 um unit holds both rows on the schematic, by 0.12 point and 0.63 MHz, which leaves little for the extraction. The engine does not choose it, because it predicts 5.02 MHz for that unit, under our 5.5 MHz target, and 6.15 % for gain_mc. The miss stands on signoff/pending as rccm_sg13g2:spec:gain_mc/schematic.

#### Population runs and engine variants

The 30 seeds of the sign-off are a draw, so the dc bench was run with 300 seeds at fast_cold on the schematic (`signoff sim signoff/rccm_sg13g2.toml dc --schematic --samples 300 --corner fast_cold`, 2026-12-23), on the committed sizes and in copies of the tree with other sizes files. The engine's gain_mc is a population figure, mean + 3 sigma from the Pelgrom fit, and it lands within 0.5 % of the 300 seeds on every design run:

| Design | engine gain_mc (%) | 300 seeds (%) | 30 seeds (%) | bw at slow_hot, engine / schematic (MHz) |
|---|---|---|---|---|
| committed, unit 6 x 2 um | 7.29 | 7.30 | 6.94 | 6.56 / 7.25 |
| unit 6 x 2.5 um (unit sweep above) | 6.15 | 6.15 | 5.88 | 5.02 / 5.63 |
| A: unit 4 x 2.75 um, N3 = N6 4.27 um, P5 12 x (0.5 / 8) | 5.80 | 5.77 | 5.53 | 4.84 / 5.34 |
| B: as A with P5 11 x (0.5 / 6) | 5.93 | 5.91 | 5.67 | 4.84 / 5.34 |
| C: unit 4 x 2.75 um, I_REF = I_B = 1 uA, N3 = N6 20.12 / 4 um, N5 4 x (4 / 0.5), P5 7 x (0.5 / 8) | 6.01 | 5.99 | 5.71 | 4.89 / 4.54 |
| D: unit 4 x 2.5 um, I_B = 0.5 uA, N3 = N6 7.54 um, P2 = P6 2 / 2, P4 = P7 0.5 / 2 | 6.47 | 6.46 | 6.17 | 5.52 / 5.88 |

A and B keep every other device of the committed sizes; C and D are what two of the engine variants below chose. The engine's figures in the table are the committed engine's, read on each sizes file. So the committed design misses gain_mc as a population, not by an unlucky draw, and the 30 seeds read 4 to 5 % under the 300 on every design, as the same 30 seeds are drawn on each. Design A holds gain_mc (by 0.23 point on the population, 0.47 on the 30 seeds) and bw (by 0.34 MHz) on the schematic. `signoff run signoff/rccm_sg13g2.toml` in a copy of the tree with A's sizes (2026-12-23) met every ROW/schematic item: gain 10.005 to 10.026, THD at worst -45.1 dB (50 nA, slow_hot), rout 132 MOhm, compliance 0.043 %, compliance_low 0.180 V, gain_1u 10.13 to 10.14, gain_10u 9.95 to 10.01, no peaking, overshoot 0.014 %, and startup as the gain. Its only failure there was the pending row of gain_mc/schematic, which had nothing under it.

What stops the engine from finding such a design is its f-3dB on SG13G2, which reads 6 to 11 % under the schematic on every design above but C, where it reads 8 % over. C reads 2 % under at typical (6.43 against 6.56 MHz) and 4 % under at fast_cold (8.39 against 8.78 MHz), so the error turns over at slow_hot alone, where the engine's DC loop puts N1 in triode (V(Y) at 0.164 V). On the schematic figures above the two rows trade at gain_mc^2 / bw of 6.2 to 6.6 %^2/MHz (A, 6 x 2.5 um, D), and the engine's own figures at 7.2 to 7.7 for every unit whose predicted bw lies between 4.4 and 5.6 MHz, whatever its shape (units of 2 to 10 um by 1.5 to 3.5 um, each with N3, N6 and P5 set by the engine's rules, read with the committed engine on 2026-12-23). So a unit that holds gain_mc by 0.2 to 0.3 point on the population leaves 5.0 to 5.4 MHz, and the engine must read bw within those 0 to 7 % to choose it. Four variants of the engine were tried on 2026-12-23 and none was kept:

1. A small-signal model with every device's cgs, cgd, the gate-to-body rest of cgg and the drain and source junctions on their own nodes, in place of one C_in at IIN. It raises the SG13G2 bw by 1.7 to 2.7 % (6.70 against 6.56 MHz at slow_hot on the committed sizes) and the SKY130 bw by 1 % (6.22 against 6.15 MHz), and moves a gate-drain capacitance of N1 out of the input, since the input regulation returns its current through N5. `ginpix size` with it alone left SKY130's sizes as they are and on SG13G2 picked design D, which misses gain_mc as before.
2. P5 options at 0.5 um wide on SG13G2, with each unit candidate also tried at about 0.7 and 0.5 times the W / L of the P5 that keeps the rout bench's window. Halving P5's 26 nA takes 0.2 to 0.3 point off gain_mc (its mean is I_P5 / I_IN) and costs 2.5 to 7.6 dB of THD at 50 nA at slow_hot (4 x 2.75 and 6 x 2.5 um units). Run with 1 through `ginpix size` on both kits, and again on SG13G2 with a 2.75 um unit length added to its grid, where design A is among the candidates, the search keeps a 4 x 2.5 um unit with the leaner P5, predicted at 6.4 %, because no candidate holds every limit by the engine's figures and the rule then puts our 5.5 MHz bw target before the gain_mc limit. On SKY130 the same options move the search to a 4 x 3 um unit with P5 20 um long and a smaller bias stack (predicted gain_mc 4.66 % and THD at 50 nA -41.1 dB at slow_hot, against 4.75 % and -41.7 dB), which would need a new layout.
3. A rule that keeps, where no candidate holds every limit, the one that comes nearest to holding them. With 1, 2 and the 2.75 um length (and the SKY130 leaner options left out, which kept SKY130's sizes), `ginpix size` on both kits settles on design C, whose bw the model of 1 reads at 5.00 MHz against 4.54 MHz on the schematic, so C misses bw.
4. A cgg ratio of each width against the table's, read from the width sweep in weak, moderate and strong inversion like the gds ratio (`ginpix tables` on both kits rebuilt every other file unchanged; `ginpix size` was not run with it). It took the SG13G2 unit's cgg from 87.1 to 85.9 fF against 83.5 fF in an ngspice operating point at slow_hot (design A), and the design's bw under the model of 1 from 4.95 to 5.00 MHz; the rest of the gap, N1's gm 3.2 % under ngspice (44.6 against 46.1 uS) and cgg 2.9 % over, stands. On SKY130 the ratio is 1.02 to 1.04 for the 5 x 3 um nfet unit, which would move every SKY130 prediction of THD and bw.

The next step is the engine's bw on SG13G2 itself: gm and cgg of the unit at its own width and V_DS, and whatever C's input loop adds, held against AC runs of the block at several designs before the search is trusted to choose.

The solved bias of the output side, beside ngspice at 5 uA (tests/test_engine.py holds both within the loop's bounds):

| Corner | V(G4), engine / ngspice (V) | N3's current, engine / ngspice (uA) | V_SD of P2 (mV) |
|---|---|---|---|
| typical | 0.494 / 0.485 | 0.263 / 0.266 | 24 |
| slow_hot | 0.488 / 0.479 | 0.247 / 0.251 | 25 |
| fast_cold | 0.511 / 0.503 | 0.297 / 0.293 | 25 |

G4 sits near 0.5 V, so the P2/P4 stack has about 0.7 V at 1.2 V, and P2 runs at 24 to 25 mV of V_SD in the self-biased mirror. A first cut with N3 0.5 um wide put V(X) far higher through the narrow-width rise of V_th. With the committed sizes and N3 and N6 at 0.5 um, the loop puts V(X) 0.09 to 0.15 V higher and V(G4) at 0.62 to 0.67 V, within 1.3 mV and 3.2 mV of ngspice (tests/test_engine.py, test_narrow_sg13g2_regulator_against_ngspice). The input regulation now tracks that rise, so the gain stays at 10.05 where the first cut read 9.68 at fast_cold.

The paper's 0.35 um figures are printed in each sizes file for comparison only: gain 10, 2.3 MHz, 236 kOhm, 4.86 nA RMS in the paper's band, 273 um2, and 1 % error from 0.45 to 3.35 V.

## Benchmark

`make benchmark-size` (scripts/benchmark_size.py) times `ginpix size` for each kit from the committed tables, in one process a kit, and reads the process's peak resident memory. On 2026-12-23 on this machine (8 cores) it took 378.8 s at a peak of 366 MB for SKY130 and 352.3 s at 271 MB for SG13G2. About 95 % of the time is the search over 166 to 168 candidates, each judged at three corners and five window points, and the rest predicts every row of the chosen design. The devices of one length share their curves from the tables, which keeps the memory low. Both runs wrote files equal to the committed ones (`ginpix compare-sizes`).

## Where the engine misses

`ginpix predict`, run by `make test` for both kits, holds every prediction against the sign-off's figures (the gains within 2 %, the other rows within 25 %), and signoff/pending lists each miss as predict:KIT:ROW. The noise prediction has its check (`make check-noise-prediction`), and tests/test_engine.py holds the DC loop against ngspice operating points. The sign-off figures above put the SKY130 rout prediction 5 to 51 % high, mostly from gds of the tables at N4's short length, and the gain_mc prediction 6 % above the 30-seed figure at fast_cold. On SG13G2 the gain_mc prediction lands within 0.5 % of 300 seeds on six designs, and bw reads 6 to 11 % low on five of them and 8 % high on one (section SG13G2).
