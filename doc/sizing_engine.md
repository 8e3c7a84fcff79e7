# Sizing engine

`ginpix size --kit K` sizes the RCCM for one kit from the committed device tables and writes sizes/K.json, the file that every view is made from. It solves the block's DC loop from the tables, predicts every row of the specification at every corner from the relations of "Current Mode Read-out Circuit for Infrared Photodiode Applications in 0.35 um CMOS" (Sections 3 and 4), and searches for the smallest design that meets every binding row with margin. `make size` runs it for both kits. In CI, `make check-sizes` runs it again beside the committed files and compares the two.

## Devices from the tables

Each transistor of the block is read from the tables of its corner at its own length (ginpix/devices.py). The tables hold one width, 1 um, so a second sweep at seven widths and every length gives widths.csv, which maps the table onto the device's finger width through a gate shift, a current ratio and a gds/I_D ratio read in weak, moderate and strong inversion (see "Device tables of SKY130 and SG13G2"). The shift matters most. At typical and L = 20 um the SKY130 pfet needs 78 mV less V_SG than the table's 1 um device at W = 0.42 um, and 76 mV more at W = 5 um. Without the correction the engine had P5's current of the first cut up to 37 % off and V(IBIAS) 30 mV low.

Units in series with one gate and one bulk act as one device of the summed length, so P5's stack of 20 um devices is one device 60 or 80 um long. Past the table's longest device (20 um on SKY130, 8 um on SG13G2) the current goes as 1/L. Below the smallest V_DS of the grid (10 mV) the channel is taken as linear. The output conductance is interpolated on a log scale across V_DS, because it falls by a decade or more between two grid points at the saturation edge (P4 sits there at about 0.2 V).

## DC loop

The loop is solved once for each corner, input current and V_OUT (ginpix/dcloop.py), with no square law anywhere:

1. The reference stack sets V(IBIAS) and V(A) from P1 and P3 at I_REF.
2. The P2/P4 stack's current into G4 is tabulated against V(G4).
3. V(IIN) balances N1 against I_IN plus P5's current, which itself depends on V(IIN).
4. For each V(X), G4 settles where the pull-up equals N3's current, and V(X) is found where N4 carries what N2 sinks.

The solution gives V(X), V(G4), the current that N3 actually gets, V_SD of P2 and P4 and N4's region. It feeds the gain (eq. 1 is printed beside it with lambda from gds/I_D of the table), rout, the compliance sweep and the operating points of the noise and mismatch predictions. For the SKY130 first cut (tests/cases/firstcut_sizes_sky130.json) at 5 uA and mid V_OUT the loop landed within 3.7 mV of an ngspice operating point (ginpix/operating.py) on V(IIN), V(X), V(G4) and V(IBIAS) at all three corners, within 3.9 % on N3's current and 7.4 % on P5's, and within 0.005 % on the gain. tests/test_engine.py holds it against an ngspice operating point of the committed sizes for each kit (ginpix/operating.py).

## Predictions

| Row | Prediction |
|---|---|
| gain | I_OUT / I_IN from the solved loop at 5 uA and mid V_OUT |
| gain_mc | 3 sigma of the mirror's error from the Pelgrom fit and gm/I_D of N1 (one device holds A / sqrt(2 W L) of the fitted pair difference, and N2's ten units add a tenth), plus N3's offset through gds/I_D of N2, plus the nominal gain error |
| bw | f-3dB of the small-signal model, whose only capacitance is C_in = 0.5 pF + cgg of N1 and N2 + the drain junctions of N1 and P5 |
| thd | C_in dV/dt = I_IN(t) - I_D1(V) + I_P5(V) integrated over two periods of the 10 kHz input at 50 % modulation, then N2's static transfer and the harmonics 2 to 10 of the last period |
| rout | the small-signal model at 1 uA, and the rout bench's window, I_OUT / I_IN at 1 uA |
| compliance, compliance_low | the loop solved over V_OUT from VDD down to 0.2 V, with the edge found by bisection; eq. 5 is printed beside it |
| iq | I_REF + the current that N3 gets + P5's current, at I_IN = 0 |
| noise | the output spectrum from 1 Hz to pi/2 times the predicted f-3dB, the bench's band |
| area | the Magic script's own placement (ginpix/area.py) plus the implants that the GDS bounding box holds |

The small-signal model (ginpix/relations.py) is built by sympy from Kirchhoff's current law at IIN, X, G4, IOUT, A, B and IBIAS and lambdified. Its rout agrees with the closed form ro4 (1 + gm4 ro2 (1 + gm3 (ro3 || r_up))) within about 1 %, the difference being N4's body effect. On an earlier SKY130 candidate of the search (a 2.5 x 3 um unit), fed with ngspice's own gm, gds and gmb at 1 uA, it gave 8413 MOhm against 8130 MOhm from two ngspice operating points 50 mV either side of mid V_OUT. The remaining error of the rout prediction comes from gds of the tables.

THD follows finding F1 of the design review. With an exponential device and constant C_in the integration gives 0.989 times the review's rule 0.30 x 2 pi f C_in / gm1 (tests/test_engine.py). On SKY130 it lands within 0.6 dB of the thd bench at 50 nA.

Noise follows finding F4. N1's term is eq. 7's ratio (gm_N2 / gm_N1)^2 S_N1 shaped by the input pole, and every other device reaches the output through the small-signal model's own gain. P5 and, through P5's gate, P1 and P3 add to IIN, which the paper's circuit does not have. The sizes file also gives two forms for comparison only. The first is the white density times pi/2 f-3dB. The second is eqs. 6 to 8 as printed, with white densities, which reads 1.3 to 2.7 uA because the printed N3 and P factor, gm4^2 ro3^2 / (ro2 (gm4 + 1/ro4) + 1), carries no loop gain. A 2 MHz single pole gives a noise band of pi MHz, and a white single-pole spectrum integrated to pi/2 f-3dB keeps atan(pi/2)/(pi/2) = 0.639 of its full-band power (tests/test_relations.py). `make check-noise-prediction` holds the prediction within 25 % of the noise bench on the schematic at every corner. The fault noise_gm_n2_for_n1 puts gm of N2 in place of gm of N1 in eq. 7's ratio, and the check must then fail.

Mismatch follows finding F5. Against the bare-mirror Monte Carlo of the first-cut note (100 seeds at fast_cold) the prediction reads 3.28 % for a 2 x 4 unit (3.51 % simulated), 4.43 % for 3 x 3 (4.53 %) and 6.57 % for 2 x 2 (7.00 %).

## Search

The search (ginpix/engine.py) starts from the architecture's arrangement and visits the device groups in turn, twice over:

| Group | Candidates |
|---|---|
| P1 to P4 and I_REF = I_B | P1 and P2 W/L of 2/2, 1/2, 2/1, 4/2 and 2/2 um with P3 and P4 0.5 or 1 um wide at the same length, each at I_REF of 0.25, 0.5 and 1 uA |
| N4 | 2, 4 or 6 fingers of 5 um, or 4 of 3 um, at L = 0.5 um, and 4 fingers of 5 um at L = 1 um |
| N3 | L of 2, 3, 5 and 8 um, each as wide as it must be to run at N1's V_GS on I_B at typical, so that V_DS2 = V_DS1 (never under the kit's least width) |
| N1 and N2 unit, P5 | W of 1.5 to 4 um and L of 1.5 to 5 um, each with the fewest P5 devices that keep the rout bench's window |

Each candidate is predicted at all three corners and judged against our own targets, which sit inside the specification's limits:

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

The gain_mc target is 1.5 points inside the limit because the row is judged on a 30-seed estimate, which spreads by about 20 % (F5), and because the SKY130 Pelgrom fit is drawn from square devices. From each group the engine keeps the smallest candidate, by predicted layout area, that meets every target that some candidate of the group can meet. Where no candidate meets a row, it keeps among the rest the one nearest on that row, which is how the thd row at 50 nA and slow_hot would be handled. The limiting row is the one with the least margin beyond its target, as a share of that target.

## Results

`ginpix size` on 2026-12-23 (sizes/sky130.json and sizes/sg13g2.json):

| Device | SKY130 W / L (um) | SG13G2 W / L (um) |
|---|---|---|
| N1, N2 unit | 1.5 / 3 | 4 / 3 |
| N3 | 0.42 / 2 | 1.83 / 8 |
| N4 | 12 / 0.5, 4 fingers | 10 / 0.5, 2 fingers |
| P1, P2 | 2 / 2 | 1 / 2 |
| P3, P4 | 0.5 / 2 | 0.5 / 2 |
| P5 | 3 x (0.42 / 20) in series | 12 x (0.15 / 8) in series |
| I_REF = I_B | 0.5 uA | 1 uA |

On SKY130 the limiting row is gain_mc at fast_cold. N3 sits at the kit's least width, so it runs at a lower current density than N1, and V(X) lands 150 to 180 mV below V(IIN). The gain still reads 9.96 to 9.99. G4 sits at 1.56 to 1.58 V, P2 has 34 to 38 mV across it and N3 gets 0.45 to 0.47 uA of its 0.5 uA.

The sign-off run `signoff run signoff/rccm_sky130.toml` on these sizes ended SIGNOFF PASS, with faults 8 of 8. Its figures on the R/C extraction beside the engine's:

| Row | Corner | Predicted | Sign-off |
|---|---|---|---|
| gain | typical / slow_hot / fast_cold | 9.976 / 9.962 / 9.986 | 9.974 / 9.964 / 9.981 |
| gain_mc (%) | typical / slow_hot / fast_cold | 3.82 / 3.49 / 4.49 | 4.79 / 4.34 / 5.62 |
| bw (MHz) | typical / slow_hot / fast_cold | 6.60 / 5.74 / 8.00 | 6.42 / 5.61 / 7.73 |
| thd at 50 nA (dB) | typical / slow_hot / fast_cold | -46.3 / -43.9 / -48.7 | -45.7 / -43.4 / -48.2 |
| rout (MOhm) | typical / slow_hot / fast_cold | 7410 / 4678 / 9295 | 8358 / 6255 / 9028 |
| compliance (%) | typical / slow_hot / fast_cold | 0.037 / 0.063 / 0.020 | 0.026 / 0.052 / 0.015 |
| compliance_low (V) | typical / slow_hot / fast_cold | 0.545 / 0.572 / 0.528 | 0.513 / 0.532 / 0.512 |
| iq (uA) | typical / slow_hot / fast_cold | 1.018 / 1.013 / 1.021 | 1.016 / 1.012 / 1.020 |
| noise (nA RMS) | typical / slow_hot / fast_cold | 40.9 / 38.4 / 44.6 | 40.0 / 37.5 / 43.6 |
| area (um2) | | 864.4 | 864.4 |

The sign-off's gain_mc is the larger edge of mean +- 3 sigma over 30 seeds. At fast_cold the 30 seeds give a mean of -0.46 % and 3 sigma of 5.17 %, where the engine predicts -0.14 % and 4.35 %. That is within the spread that F5 expects of 30 samples, but it leaves the row 0.38 points from its limit. The thd row at 50 nA and slow_hot has 3.4 dB to spare, where the first cut had 0.2 dB, because the smaller unit lowers C_in and three P5 devices in series give 18 to 26 nA of standing current. The dark output offset rises to 0.19 to 0.27 uA (predicted), and the rout bench's window at fast_cold reads 10.26 (predicted) against its 10.3 edge.

On SG13G2 no candidate keeps the rout bench's window. The engine puts I_OUT / I_IN at 1 uA at 10.65 to 10.73. N3 holds V(X) at N1's V_GS for 5 uA, while V(IIN) at 1 uA is 81 to 123 mV lower, and the SG13G2 nfet's gds/I_D near V_DS = 0.3 V is large enough to turn that difference into 6 to 7 % of gain. P5's 9 to 14 nA add only about 1 % at 1 uA. An ngspice operating point of the same sizes (ginpix/operating.py) reads 10.67 to 10.76 at 1 uA and 10.00 to 10.02 at 5 uA, within 0.3 % of the loop. The rout bench would therefore print rout_mohm = 0, and the rout row would fail on SG13G2. A longer unit does not close the gap within the bandwidth row. With only the unit changed and N3 sized again, the engine puts the ratio at 10.57 to 10.65 for a 4 x 5 um unit, with bw down to 3.1 MHz at slow_hot, and at 10.52 to 10.57 for 4 x 8 um, with 1.7 MHz. V(IIN) moves by 81 to 123 mV from 1 to 5 uA on the committed unit, and a unit wide enough to bring that near n U_T ln 5, about 55 mV, would put several times the present gate capacitance on IIN (a hand estimate). gain_mc at fast_cold is predicted at 5.41 %, over our 4.5 % target but under the 6 % limit, and bw at slow_hot at 5.57 MHz. G4 sits at 0.72 to 0.81 V with 54 to 68 mV across P2, and N3 gets 0.98 to 0.99 uA of its 1 uA. Every other binding row is predicted to hold with its margin. The SG13G2 schematic and its sign-off come with the SG13G2 issue, and meeting the rout bench's window there needs a change to the regulation loop, which this note does not settle.

The paper's 0.35 um figures are printed in each sizes file for comparison only: gain 10, 2.3 MHz, 236 kOhm, 4.86 nA RMS in the paper's band, 273 um2, and 1 % error from 0.45 to 3.35 V.

## Benchmark

`make benchmark-size` (scripts/benchmark_size.py) times `ginpix size` for each kit from the committed tables, in one process a kit, and reads the process's peak resident memory. On 2026-12-23 on this machine (8 cores) it took 132.6 s at a peak of 1019 MB for SKY130 and 153.0 s at 988 MB for SG13G2. About 92 % of the time is the search over 100 candidates, and the rest predicts every row of the chosen design. Most of the memory holds the devices that the search has read from the tables, each on a 1 mV gate grid. Both runs wrote files equal to the committed ones.

## Where the engine misses

The predictions are not yet held against the benches by a check of their own, except the noise prediction. signoff/pending lists each of them as predict:KIT:ROW. The sign-off figures above put the SKY130 rout prediction 11 to 25 % low at typical and slow_hot and 3 % high at fast_cold and compliance 35 to 42 % high in linear terms, on figures of a few hundredths of a percent. gain_mc reads 20 % under the 30-seed estimate.
