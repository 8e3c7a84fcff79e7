# Sizing engine

`ginpix size --kit K` sizes the RCCM for one kit from the committed device tables and writes sizes/K.json, the file that every view is made from. It solves the block's DC loop from the tables, predicts every row of the specification at every corner from that solution and from the relations of "Current Mode Read-out Circuit for Infrared Photodiode Applications in 0.35 um CMOS" (Sections 3 and 4), and searches for the smallest design that meets every binding row with margin. `make size` runs it for both kits. In CI, `make check-sizes` runs it again beside the committed files and compares the two.

The block is the paper's mirror with N1 diode-connected on IIN and a tracking bias for N3. N8 copies k times N1's current, and the P10/P11 mirror feeds it into G4 beside the standing current I_B0 from P2 and P4 ("ginpix-sizer architecture", The block).

## Devices from the tables

Each transistor of the block is read from the tables of its corner at its own length (ginpix/devices.py). The tables hold one width, 1 um, so a second sweep at seven widths and every length gives widths.csv. It maps the table onto the device's finger width through a gate shift, a current ratio and a gds/I_D ratio read in weak, moderate and strong inversion (see "Device tables of SKY130 and SG13G2"). The shift matters most. At typical and L = 20 um the SKY130 pfet needs 78 mV less V_SG than the table's 1 um device at W = 0.42 um, and 76 mV more at W = 5 um (widths.csv, `ginpix tables`). The gate capacitance gets no width correction, which is one of the listed misses of the tables.

Units in series with one gate and one bulk act as one device of the summed length, so P5's chain on SG13G2 is one device 128 um long. Past the table's longest device (20 um on SKY130, 8 um on SG13G2) the current goes as 1/L. Below the smallest V_DS of the grid (10 mV) the channel is taken as linear. The output conductance is interpolated on a log scale across V_DS, because it falls by a decade or more between two grid points at the saturation edge.

## DC loop

The loop is solved once for each corner, supply, input current and V_OUT (ginpix/dcloop.py), with no square law anywhere:

1. The reference stack sets V(IBIAS) and V(A) from P1 and P3 at I_REF.
2. The P2/P4 stack's current into G4 is tabulated against V(G4) on a 5 mV grid.
3. V(IIN) is where the diode-connected N1 carries I_IN plus P5's current.
4. V(E) is where P10 carries what N8, its gate on IIN, sinks.
5. For each V(X), G4 settles where the P2/P4 stack and P11 together feed exactly what N3 sinks, and V(X) is found where N4 carries what N2 sinks.

The solution gives V(IIN), V(X), V(G4), V(E), the currents of N3, N8 and P11, P5's current and V_SD of P1, P2, P4 and P11. It feeds the gain (eq. 1 is printed beside it with lambda from gds/I_D of the table), rout, the compliance sweep and the operating points of the small-signal model, the noise and the mismatch predictions. With `paper=True` the same loop leaves P11 out, so N3 runs on I_B0 alone, which is the paper's fixed bias (k = 0).

tests/test_engine_ngspice.py holds the loop against ngspice operating points of the committed sizes (ginpix/operating.py) at every corner and at 50 nA, 1, 5, 10 and 15 uA, for both kits and for both biases. The bounds are 10 mV on V(IIN) and on V(X) - V(IIN), 15 mV on V(X) and V(E), 25 mV on V(G4), 10 % on the currents of N3 and N8, 25 % on P5's current and 0.3 % on the gain. Everything holds but 12 gain cases, three with the tracking bias and nine with the paper's fixed bias. The three are at 50 nA, where P5's current is a large share of N1's and the loop reads it 2.4 to 4.1 % off, and the worst is 1.08 % at slow_hot on SG13G2. Each is listed as tests:engine:dc_loop:... on signoff/pending.

## The tracking loop

With the diode input V(IIN) = V_GS1(I_IN + I_P5), while the output loop holds V(X) = V_GS3 at N3's current. The paper notes that the two match at every input current when N3's current is the share of the input given by the ratio of the aspect ratios of N3 and N1 (Section 3). N8 is drawn at N1's length and k times its width, so it sinks k (I_IN + I_P5). P11 copies that into G4, and N3, drawn at N1's length, carries k times N1's current plus I_B0. With N3 at exactly k times N1's aspect ratio, V_GS3 would follow V_GS1 over the range and the corners, and I_B0 alone would hold V(X) a little above V(IIN).

Two things read the gain high at that point. P5's standing current enters I_OUT / I_IN as 10 I_P5 / I_IN, and V(X) above V(IIN) makes N2 carry more than ten times N1's current through its output conductance. The hand first cut on the SKY130 schematic (unit 5 x 3 um, k = 0.1, N3 = N8 = 0.5 x 3 um) read the gain at 10.055 to 10.060 and gain_1u at 10.273 to 10.293, which left gain_1u 0.007 under its 10.3 limit (`signoff sim signoff/rccm_sky130.toml` on every bench, `--schematic --samples 0`, 2026-12-23). So the engine widens N3 until the mean gain of the three corners at 5 uA is 10 (engine.centred, within 0.5 to 4 times k times N1's aspect ratio). A wider N3 needs less V_GS for the same current and lowers V(X) under V(IIN). On SKY130 N3 ends at 1.56 um, 2.6 times k times N1's aspect ratio, and on SG13G2 at 0.46 um, 1.15 times.

The centring costs something at the top of the range. On SKY130 P11 leaves saturation above about 5 uA, because G4 rises towards 1.63 V. At 10 uA it gives 0.79 to 0.82 of N8's current with 0.17 to 0.21 V across it (tests/test_tracking.py, a listed miss), and N3's current flattens from 1.57 uA at 10 uA to 1.76 uA at 15 uA at typical, so that V(X) ends 167 to 245 mV under V(IIN) at 15 uA (page "Figures of the input-range study", `make input-study` of 2026-12-23). The gain still moves only 2.0 to 2.2 % from 1 to 15 uA in those ngspice operating points, and the engine's loop reads the same (10.159 to 9.940 at typical, `ginpix size`).

The standing current I_B0 is not what sizes/K.json gives as i_b_ua. That figure (0.0625 uA on SKY130) is P2's width over P1's times I_REF. P1 and P2 run at 50 to 80 mV of V_SD in the self-biased mirror on SKY130, and P4's drain (G4, near 1.5 V) sits far from P3's (IBIAS), so the ngspice operating points with the paper's fixed bias give N3 an I_B0 of 0.142 uA at typical (page "Figures of the input-range study"). The engine's loop agrees there (N3's 0.979 uA less P11's 0.843 uA at typical and 5 uA, `ginpix size`). At low light N3 runs mostly on I_B0, which holds V(X) 60 to 90 mV above V(IIN) at 50 nA on both kits (`ginpix size`), so N2 gives more than ten times N1's current. The dark output is therefore somewhat more than ten times P5's current, and a larger I_B0 raises it. The hand first cut on the SG13G2 schematic (unit 5 x 2.75 um, k = 0.1, P5 12 x (1 / 8 um), a schematic run of 2026-12-23) gave a dark output of 301 nA and gain_1u of 10.60 to 10.73, missing its limit, so its P5 current of about 30 nA and its I_B0 were both too large. The engine's search then picked P5 16 x (1 / 8 um) and I_B0 = I_REF / 8 by width ratio. The dc bench's dark output on the engine's sizes is 174 to 188 nA on the SKY130 extraction and 53 to 70 nA on the SG13G2 schematic (sign-off runs of 2026-12-23), against 170 to 183 nA and 55 to 74 nA predicted.

Without the tracking bias the SG13G2 pixel cannot hold the gain over the range. With the paper's fixed bias (k = 0) at the engine's SG13G2 sizes the gain at 10 uA falls out of the gain_10u band at every corner (page "Figures of the input-range study"), because gds/I_D of N2 is high at these lengths. The note "The gain over the input range" sets both biases side by side on both kits.

## Predictions

| Row | Prediction |
|---|---|
| gain | I_OUT / I_IN from the solved loop at 5 uA and mid V_OUT |
| gain over the input range, gain_1u, gain_10u | the same at 50 nA, 0.5, 1, 2, 5, 10 and 15 uA, with the tracking bias and with k = 0, and V(X) - V(IIN) at each current |
| gain_mc | 3 sigma of the mirror's error from the Pelgrom fit and gm/I_D of N1 (one device holds A / sqrt(2 W L) of the fitted pair difference, and N2's ten units add a tenth), plus the offset of V(X) against V(IIN) through gds/I_D of N2, plus the nominal gain error. The offset comes from N3's threshold and from the error of N3's current: N8 against N1, P11 against P10, and I_B0 from P2 against P1 |
| bw | f-3dB of the small-signal model at 5 uA |
| peaking | the largest rise of the model's I_OUT / I_IN above its DC value from 1 kHz to 10 GHz, at the nine points of the peaking row |
| overshoot | a small step of I_IN in the linear model at 50 nA and at 10 uA, solved through the eigenvalues of the model |
| thd | C_in(V) dV/dt = I_IN(t) + I_P5(V) - I_D1(V) integrated over two periods of the 10 kHz input at 50 % modulation, then N2's static transfer with V(X) following V(IIN) along the DC loop, and the harmonics 2 to 10 of the last period, at each of the twelve points |
| rout | the small-signal model at 1 uA, and the rout bench's window, I_OUT / I_IN at 1 uA |
| compliance, compliance_low | the loop solved over V_OUT from VDD down to 0.2 V in 50 mV steps, with the edge found by bisection; eq. 5 is printed beside it |
| iq | I_REF + the currents of N3, N8 and P5 at I_IN = 0, with the dark output |
| noise | the output spectrum from 1 Hz to pi/2 times the predicted f-3dB, the bench's band |
| area | the Magic script's own placement (ginpix/area.py) plus the implants that the GDS bounding box holds |

The small-signal model (ginpix/relations.py) is built by sympy from Kirchhoff's current law at IIN, X, G4, E, IOUT, A, B and IBIAS and lambdified, so it holds both loops, the output regulation (X to G4) and the tracking path (IIN through E to G4). Every device brings its gm, gmb and gds and its gate-source, gate-drain, gate-bulk and drain-bulk capacitances from the tables at its solved bias, and the detector's 0.5 pF loads IIN. The sizes file also gives C_in and gm1 / (2 pi C_in) beside the model's bw. tests/test_engine_ngspice.py holds the model against AC runs of the block on three designs a kit (the committed sizes, a unit 1.2 times as wide and 0.5 um shorter, and k doubled), with bounds of 10 % on bw and 0.5 dB on peaking. Its bw agrees within 1.2 % on SKY130 and 3.4 to 3.9 % on SG13G2. ngspice's bw lies 2.5 to 2.9 % (SKY130) and 6.9 to 7.7 % (SG13G2) above gm1 / (2 pi C_in), so the input pole sets the bandwidth at 5 uA and the loops move it only a little. Peaking is 0 dB in the model and in ngspice on every design.

The linear step is a check that no pole pair of the model rings. The step bench swings from 50 nA to 10 uA, far outside the small-signal range, so `ginpix predict` does not hold the overshoot against it.

THD follows finding F1 of the review. With an exponential device and constant C_in the integration lands within 5 % of the review's rule 0.30 x 2 pi f C_in / gm1 (tests/test_engine.py). Both loops are taken as settled at every instant. The DC loop reads the pull-up from its 5 mV table, whose kinks would add harmonics of their own, so V(X) reaches N2 through a cubic fit against V(IIN).

Noise follows finding F4. N1's term is eq. 7's ratio (gm_N2 / gm_N1)^2 S_N1 shaped by the block's response, and every other device reaches the output through the small-signal model's own gain, N8, P10 and P11 included. The sizes file also gives the white density times pi/2 f-3dB and eqs. 6 to 8 as printed, for comparison only.

## Search

The search (ginpix/engine.py) starts from the architecture's first cut and visits the device groups in turn, twice over, then judges the whole design on every row:

| Group | Candidates |
|---|---|
| bias stack, I_REF and I_B0 | eight W/L pairs of P1 and P3 (from 2/2 with 0.5/2 to 8/2 with 8/1 um) at I_REF of 0.25 and 0.5 uA, with P2 and P4 drawn as P1 and P3 at 1/4, 1/8 or 1/16 of their width, leaving out any that falls under the kit's minimum width |
| P10 and P11 | W/L of 1/2, 2/2, 2/4, 4/2 and 1/4 um, P11 drawn as P10 |
| N4 | 4, 8 or 16 fingers of 5 um at L = 0.5 um, 8 at L = 1 um, and 8 or 16 at L = 0.25 um |
| mirror unit and k | W of 3 to 6 um in 1 um steps, L of 2.5, 3 and 3.5 um on SKY130 and of 2, 2.5, 2.75 and 3 um on SG13G2, k of 0.1 and 0.2, with N8 at k times the unit's width |

After every group N3 is centred afresh, and P5 is set afresh as the option with the least current that keeps THD at 50 nA and slow_hot at -41 dB or under. P5 is 1 um wide. A minimum-width SKY130 pfet's threshold shifts with temperature and process so much that its current at fast_cold was twice that at slow_hot, and slow_hot is where THD at 50 nA needs it most. Its options are one device for each total length, of devices 10, 15 or 20 um long and up to 8 in series on SKY130, and 4, 6 or 8 um long and up to 16 in series on SG13G2.

Each candidate is predicted at all three corners and judged against our own targets, which sit inside the specification's limits:

| Row | Target |
|---|---|
| gain, gain_1u, gain_10u | 9.8 to 10.2 |
| gain_mc | at most 4.5 %, and 4.0 % on SKY130 |
| bw | at least 5.5 MHz |
| thd | at most -41 dB (at 50 nA in the search, at every point in the sizes file) |
| rout | at least 10 MOhm |
| compliance | at most 0.5 % |
| compliance_low | at most 0.70 V |
| peaking | at most 0.5 dB (at 50 nA, 1 and 15 uA in the search) |
| overshoot | at most 5 % |
| rout window | 9.73 to 10.27 at 1 uA, because the rout bench refuses to measure outside 9.7 to 10.3 |

The gain_mc target is 1.5 points inside the limit because the row is judged on a 30-seed estimate, which spreads by about 20 % (F5). On SKY130 it is 2 points. The engine's first search with the common target picked a 3 x 3 um unit (k = 0.2, N3 1.39 x 3 um) and predicted 4.45 % at fast_cold, while `signoff sim signoff/rccm_sky130.toml dc --schematic --samples 30` on those sizes gave edges of -5.36 and +5.07 % there, 1.18 times the engine's sigma (2026-12-23). SKY130's row is judged after extraction as well, so its target was widened (engine.KIT_MARGINS), and the search then picked the 3 x 3.5 um unit.

From each group the engine keeps the smallest candidate, by predicted layout area, that meets every target that some candidate of the group can meet. On the targets that no candidate meets it keeps only those within a tenth of the target of the best. Where no candidate meets every reachable target, it keeps the one whose worst shortfall is least. The limiting row is the one with the least margin beyond its target, as a share of that target.

## Results

`ginpix size` on 2026-12-23 (sizes/sky130.json and sizes/sg13g2.json):

| Device | SKY130 W / L (um) | SG13G2 W / L (um) |
|---|---|---|
| N1, N2 unit | 3 / 3.5 | 4 / 3 |
| k | 0.2 | 0.1 |
| N3 | 1.56 / 3.5 | 0.46 / 3 |
| N8 | 0.6 / 3.5 | 0.4 / 3 |
| N4 | 20 / 0.5, 4 fingers | 20 / 0.5, 4 fingers |
| P1 | 4 / 2 | 2 / 2 |
| P3 | 4 / 1 | 2 / 2 |
| P2 | 1 / 2 | 0.25 / 2 |
| P4 | 1 / 1 | 0.25 / 2 |
| P10 = P11 | 1 / 2 | 1 / 2 |
| P5 | 1 / 20 | 16 x (1 / 8) in series |
| I_REF, I_B0 by width ratio | 0.25 uA, 0.0625 uA | 0.25 uA, 0.0312 uA |

### SKY130

By the engine's figures every binding row and every predicted row of our own holds its limit, and every target is met but one. The limiting row is bw at slow_hot, 5.45 MHz against our 5.5 MHz target. The gain is centred at 10.00 at all three corners, and gain_1u reads 10.15 to 10.16, of which P5's 16.7 to 18.0 nA accounts for about 1.7 %.

The sign-off run `signoff run signoff/rccm_sky130.toml` on 2026-12-23 on these sizes ended SIGNOFF PASS rccm_sky130 with faults 9 of 9. Its figures on the R/C extraction beside the engine's (`ginpix size`; `ginpix predict` holds the two):

| Row | Predicted, typical / slow_hot / fast_cold | Sign-off, typical / slow_hot / fast_cold |
|---|---|---|
| gain | 10.001 / 9.997 / 10.002 | 9.998 / 9.996 / 9.999 |
| gain_mc (%) | 3.20 / 2.84 / 3.82 | 3.49 / 3.10 / 4.18 |
| bw (MHz) | 6.13 / 5.45 / 7.22 | 6.00 / 5.33 / 7.08 |
| thd, worst of twelve points (dB) | -42.43 / -41.24 / -43.83 | -42.07 / -40.95 / -43.66 |
| rout (MOhm) | 45388 / 49600 / 37665 | 23843 / 26578 / 19185 |
| compliance (%) | 0.0040 / 0.0055 / 0.0028 | 0.0035 / 0.0034 / 0.0057 |
| compliance_low (V) | 0.501 / 0.509 / 0.515 | 0.487 / 0.482 / 0.515 |
| gain_1u | 10.159 / 10.159 / 10.152 | 10.157 / 10.163 / 10.154 |
| gain_10u | 9.966 / 9.957 / 9.972 | 9.966 / 9.960 / 9.970 |
| peaking, nine points (dB) | 0 | 0 |
| overshoot (%) | linear model only | 0.035 / 0.003 / 0.028 |
| startup | not predicted | 9.998 / 9.996 / 9.999 |
| iq (uA) | 0.411 / 0.399 / 0.433 | 0.418 / 0.407 / 0.438 |
| noise (nA RMS) | 40.8 / 39.5 / 43.0 | 40.0 / 38.6 / 42.3 |
| area (um2) | 1214.5 | 1214.5 |

The sign-off's gain_mc is the larger edge of mean +- 3 sigma over 30 seeds. At fast_cold its edges are -4.15 and +4.18 %, against 3.82 % from the engine. The 30 seeds read 1.09 times the engine's figure here, where they read 1.20 times it (5.36 against 4.45 %) on the first search's unit on the schematic. The worst THD of the twelve points is at 50 nA at every corner, and the row holds by 0.95 dB at slow_hot. Between the row's points, the thd bench at 60, 85, 115, 145, 180, 250, 400 and 700 nA and 1.5, 3 and 7 uA on the R/C extraction read -41.6 dB at worst (60 nA, slow_hot), and the SG13G2 schematic read -43.2 dB at worst at the same points (`signoff sim ... thd --at iin=...` of 2026-12-23). The tracking bias has no threshold, so THD falls steadily with the input current on both kits. The crossing runs of these sizes are in "Crossing runs of the SKY130 RCCM", and 300 seeds, the dark output and the loops at the edges of the range are below.

### SG13G2

By the engine's figures every binding row and every predicted row of our own holds its limit. gain_mc at fast_cold, 5.36 %, is inside the 6 % limit but short of our 4.5 % target, and it is the limiting row. No candidate of the unit group met the gain_mc target (the log of `ginpix size`), since gain_mc and bw share a floor on this kit (F17, and "ginpix-sizer architecture", Budgets).

The SG13G2 schematic ran through `signoff run signoff/rccm_sg13g2.toml` on 2026-12-23 (layout = "", so every row is held on the schematic). Every ROW/schematic item was met. The run ended SIGNOFF FAIL only because the pending list still held a row for the earlier gain_mc miss on the schematic, which has since been removed. Its figures beside the engine's:

| Row | Predicted, typical / slow_hot / fast_cold | Schematic, typical / slow_hot / fast_cold |
|---|---|---|
| gain | 9.997 / 9.985 / 10.012 | 9.995 / 9.984 / 10.010 |
| gain_mc (%) | 4.22 / 3.64 / 5.36 | 4.16 / 3.61 / 5.04 |
| bw (MHz) | 6.64 / 5.60 / 8.11 | 6.88 / 5.81 / 8.41 |
| thd, worst of twelve points (dB) | -42.50 / -41.17 / -44.86 | -42.68 / -42.07 / -44.79 |
| rout (MOhm) | 256.5 / 211.2 / 321.0 | 249.7 / 209.2 / 307.8 |
| compliance (%) | 0.0070 / 0.0088 / 0.0061 | 0.0074 / 0.0080 / 0.0068 |
| compliance_low (V) | 0.323 / 0.341 / 0.309 | 0.326 / 0.344 / 0.313 |
| gain_1u | 10.141 / 10.134 / 10.157 | 10.139 / 10.134 / 10.153 |
| gain_10u | 9.969 / 9.957 / 9.983 | 9.970 / 9.961 / 9.981 |
| peaking, nine points (dB) | 0 | 0 |
| overshoot (%) | linear model only | 0.026 / 0.001 / 0.011 |
| startup | not predicted | 9.995 / 9.984 / 10.010 |
| iq (uA) | 0.293 / 0.286 / 0.309 | 0.294 / 0.288 / 0.309 |
| noise (nA RMS) | 27.2 / 25.4 / 29.1 | 27.5 / 25.7 / 29.4 |
| area (um2) | 2299.9 | not measured, no layout yet |

The gain_mc edges at fast_cold are -5.01 and +5.04 % over 30 seeds, against 5.36 % from the engine. The worst THD is at 50 nA and slow_hot, where the row holds by 2.07 dB. The engine reads bw 3.5 % under the schematic at every corner, which is the direction that keeps the search on the safe side.

The paper's 0.35 um figures are printed in each sizes file for comparison only: gain 10, 2.3 MHz, 236 kOhm, 4.86 nA RMS in the paper's band, 273 um2, and 1 % error from 0.45 to 3.35 V.

## Dark output

The dc bench prints dark_na, I_OUT with I_IN = 0, at every corner it runs. The engine gives it as the iq row's dark_output_na in sizes/K.json at the three sign-off corners, and `PYTHONPATH=. .venv/bin/python scripts/dark_output.py` gives it at ss, -40 C and ff, 85 C as well, the crossing corners that the tables hold, all at the nominal VDD. The bench figures come from the sign-off runs (`signoff run signoff/rccm_K.toml`) and the crossing runs ("Crossing runs of the SKY130 RCCM", "Crossing runs of the SG13G2 RCCM"), all of 2026-12-23, each crossing corner beside the engine's corner of the same process and temperature:

| Corner | SKY130 bench | SKY130 engine | SG13G2 bench | SG13G2 engine |
|---|---|---|---|---|
| typical | 178.8 | 179.1 | 54.9 | 58.5 |
| slow_hot | 187.5 | 183.5 | 70.0 | 73.8 |
| fast_cold | 173.9 | 170.1 | 52.7 | 55.1 |
| ss_cold | 173.3 | 168.9 (ss_cold) | 50.0 | 52.0 (ss_cold) |
| ss_cold_low_vdd | 173.0 | 168.9 (ss_cold, at VDD) | 50.0 | 52.0 (ss_cold, at VDD) |
| ff_hot_low_vdd | 179.6 | 186.9 (ff_hot, at VDD) | 215.2 | 219.9 (ff_hot, at VDD) |
| ss_rc_low | 187.5 | 183.5 (slow_hot) | 70.0 | 73.8 (slow_hot) |
| ff_rc_high | 173.9 | 170.1 (fast_cold) | 52.7 | 55.1 (fast_cold) |

All figures are in nA. The engine lands within 4.1 % of the bench on SKY130, and within 6.6 % (4.7 nA) on SG13G2. On SKY130 the dark output is ten times P5's current (167 to 184 nA by the engine's loop) and about 2 % more, from the offset of V(X) over V(IIN) at I_B0. On SG13G2 ten times P5's current is 45 to 50 nA at every corner, and the rest comes from N2: N1 passes P5's 4.5 to 5 nA at a V_GS that falls with temperature and the fast process, to 8 mV at ff, 85 C by the engine's loop, so N1 has only its own V_GS across it while each N2 unit, saturated at V(X), carries more than a tenth of the output at the same gate voltage. That share is 5 to 6 nA at the cold corners, 12 nA at typical, 29 nA at slow_hot and about 170 nA at ff, 85 C, where the dark output is 215.2 nA on the schematic at 90 % of VDD (ff_hot_low_vdd) against 220 nA from the engine at the nominal 1.2 V: N2's leakage with its gate near 0 V, as "ginpix-sizer architecture" (Known limits) foresees. 300 seeds on the dc bench (`make mc-long`, below) spread the dark output with a sigma of 6.6 to 9.2 nA on the SKY130 extraction and 1.6 to 2.6 nA on the SG13G2 schematic.

## 300 seeds

`make mc-long` ran the dc bench with 300 seeds at each sign-off corner on 2026-12-23, on the R/C extraction of SKY130 and on the SG13G2 schematic (`signoff sim signoff/rccm_sky130.toml dc --samples 300` and `signoff sim signoff/rccm_sg13g2.toml dc --schematic --samples 300`). gain_mc, the two edges of mean +- 3 sigma in %, beside the sign-off's 30 seeds and the engine's |mean| + 3 sigma:

| Kit, corner | Engine | 30 seeds (sign-off) | 300 seeds | sigma of 300 seeds | Engine's sigma |
|---|---|---|---|---|---|
| SKY130, typical | 3.20 | -3.49 / +3.49 | -3.06 / +2.99 | 1.01 | 1.06 |
| SKY130, slow_hot | 2.84 | -3.10 / +3.06 | -2.73 / +2.62 | 0.89 | 0.94 |
| SKY130, fast_cold | 3.82 | -4.15 / +4.18 | -3.64 / +3.58 | 1.20 | 1.27 |
| SG13G2, typical | 4.22 | -4.16 / +3.90 | -3.99 / +4.03 | 1.34 | 1.40 |
| SG13G2, slow_hot | 3.64 | -3.61 / +3.14 | -3.43 / +3.23 | 1.11 | 1.16 |
| SG13G2, fast_cold | 5.36 | -5.01 / +5.04 | -4.85 / +5.23 | 1.68 | 1.75 |

The engine's sigma lies 4 to 6 % above that of 300 seeds at every corner of both kits. The larger edge of the sign-off's 30 seeds reads 1.14 to 1.15 times that of 300 seeds on SKY130 and 0.96 to 1.05 times on SG13G2, within the spread of a 30-seed estimate (F5). The worst edge of 300 seeds, +5.23 % at fast_cold on SG13G2, is 0.77 points inside the row.

## Loops at the edges of the range

`make edges` ran the step bench from 50 nA to 1 uA and from 1 uA to 15 uA and back, and the start-up bench with I_IN = 50 nA, with I_IN = 0 until 20 us and 50 nA after, and with I_REF at its full value before VDD ramps, at the three sign-off corners of both kits on 2026-12-23 (signoff/studies/rccm_K_edges.toml, on the R/C extraction of SKY130 and the SG13G2 schematic). Its rows hold the overshoot row's 10 % on both steps, the start-up bench's I_OUT within 1 % of the operating point of the same sources at 50 nA and from dark, and the startup row's band with I_REF first. Every row is met at every corner on both kits, so none is added to the sign-off or to the pending list.

| Figure | SKY130, typical / slow_hot / fast_cold | SG13G2, typical / slow_hot / fast_cold |
|---|---|---|
| overshoot, 50 nA to 1 uA (%) | 0.034 / 0.036 / 0.028 | 0.035 / 0.053 / 0.019 |
| settling to 1 %, rising / falling, 50 nA to 1 uA (us) | 0.42 / 3.13, 0.48 / 3.57, 0.36 / 2.63 | 0.33 / 2.24, 0.39 / 2.63, 0.27 / 1.78 |
| overshoot, 1 to 15 uA (%) | 0.003 / 0.0005 / 0.004 | 0.0009 / 0.0015 / 0.0003 |
| settling to 1 %, rising / falling, 1 to 15 uA (us) | 0.085 / 0.345, 0.10 / 0.39, 0.07 / 0.295 | 0.065 / 0.29, 0.08 / 0.345, 0.055 / 0.24 |
| start-up at 50 nA, I_OUT against the operating point (%) | 0.000001 / 0.000001 / 0.000006 | 0.000009 / 0.000006 / 0.000000 |
| start-up from dark, the same (%) | 0.000001 / 0.000001 / -0.0003 | 0.000009 / 0.000006 / 0.000000 |
| start-up from dark, I_IN's step to 90 % of the final I_OUT (us) | 4.02 / 3.75 / 4.32 | 2.32 / 2.36 / 2.23 |
| startup with I_REF before VDD | 9.998 / 9.996 / 9.999 | 9.995 / 9.985 / 10.010 |

I_OUT / I_IN at 50 nA after start-up reads 13.54 to 13.80 on SKY130 and 11.56 to 11.86 on SG13G2, because P5's standing current is a large share of N1's there; that is why the start-up bench also prints startup_err_pct, I_OUT against the operating point of its own sources, which the rows at 50 nA hold. The largest overshoot at the edges is 0.053 % of the step, and the start-up from dark reaches 90 % of its final output within 4.3 us of the input's step. When I_IN arrives at 20 us, 10 us after the ramp, neither pixel is yet up in the dark: I_OUT is 0.4 to 29 nA on SKY130 against a dark output of 174 to 188 nA, and 8 to 54 nA on SG13G2 against 53 to 70 nA, because only P5's standing current, 17 to 18 nA on SKY130 and under 5 nA on SG13G2, charges IIN with its detector. So t90 holds the rest of that charge, and the rise starts from 0.06 to 4.2 % of the final I_OUT on SKY130 and 1.4 to 9.2 % on SG13G2 (the runs' startup.txt). `make handcheck` holds t90 against an exponential diode fed its final current from the bench's own I_OUT at the step, C_in / gm1 (ln(1 / s - 1) - ln(1 / 0.9 - 1)) with s that share and gm1 and C_in at 50 nA from the hand-check deck: on the SKY130 schematic 3.88 against 4.53 us at typical, 3.62 against 3.95 us at slow_hot and 4.17 against 5.33 us at fast_cold (-8 to -22 %, within its 30 % tolerance; C_in and gm1 are smaller on the way up than at the final current, which the hand holds fixed).

The slowest pole of the pixel is the input pole at the bottom of the range. For the step that falls to 50 nA, a subthreshold diode that discharges C_in from far above its final current comes within 1 % of that current after ln(100) C_in / gm1, to 0.3 %. `make handcheck` holds the step bench's settle_fall_us against that figure, with gm1 and C_in at 50 nA from the hand-check deck, at every sign-off corner on the SKY130 schematic: 3.14 against 3.02 us at typical, 3.59 against 3.46 us at slow_hot and 2.65 against 2.53 us at fast_cold (+3.7 to +4.9 %, within its 15 % tolerance; the run of 2026-12-23). The edge from 1 uA to 50 nA settles in the same time (3.13 us at typical on the extraction), and the falls to 1 uA take a tenth of it, as the pole at 1 uA is about ten times faster.

## Input resistance

The ac bench's rin_kohm, the resistance that the detector sees at IIN at 1 kHz, stands beside the engine's 1 / (gm + gds) of N1 from 50 nA to 15 uA at the three corners of both kits in the note "Input resistance", made from the sign-off runs and held there within 10 %. It runs from 524 to 741 kOhm at 50 nA down to 11.5 to 16.5 kOhm at 15 uA on SKY130, and from 461 to 688 kOhm down to 6.9 to 10.6 kOhm on SG13G2. `make handcheck` also holds it at 5 uA against 1 / gm1 of the hand-check deck, within 0.3 %. Between the peaking row's nine points, `signoff sim signoff/rccm_K.toml ac --at iin=70n,150n,300n,700n,1.5u,3u,7u,12u` (SKY130 on the R/C extraction, SG13G2 with `--schematic`, 2026-12-23) read 0 dB of peaking at every corner of both kits, and rin_kohm fell steadily with the current between the points, from 410 to 578 kOhm at 70 nA to 12.8 to 18.1 kOhm at 12 uA on SKY130 and from 343 to 516 kOhm to 7.8 to 12.0 kOhm on SG13G2.

## Run time

The sizing runs of 2026-12-23 on this machine with 8 cores, one process a kit, took 208.6 s for SKY130 (192.3 s of it the search over 96 candidates) and 316.6 s for SG13G2 (298.0 s over 148 candidates), as the logs of `ginpix size` give them. `make benchmark-size` has not been run on this engine, so its peak memory is not known.

## Where the engine misses

`ginpix predict`, run by `make test` for both kits, holds every prediction against the sign-off's figures (the gains within 2 %, peaking within 0.5 dB, the other rows within 25 %), and signoff/pending lists each miss as predict:KIT:ROW. Against the runs of 2026-12-23 it held 88 of 94 figures on SKY130 and 81 of 94 on SG13G2, with every miss listed:

| Row | Kit | Miss |
|---|---|---|
| rout | SKY130 | 87 to 96 % above the R/C extraction at every corner (45388 against 23843 MOhm at typical). Not traced yet. Both are four decades above the 1 MOhm limit |
| compliance | SKY130 | 64 % high at slow_hot and 52 % low at fast_cold, on errors under 0.006 % against the 1 % limit |
| thd | SKY130 | at 5 uA and slow_hot, -64.7 against -66.8 dB (27 % as a ratio). At 50 nA, where the row binds, -41.2 against -41.0 dB |
| thd | SG13G2 | 2.0 to 3.6 dB above the schematic at 100 to 300 nA and slow_hot, and 2.1 to 4.9 dB above it at 2 to 10 uA, where THD is under -57 dB. A static transfer read from the tables with V(X) held already gives -43 to -45 dB at 100 to 300 nA, so the miss lies in the static curve and not in the input node's dynamics (not traced further). At 50 nA it holds, -41.2 against -42.1 dB |
| area | SG13G2 | not measured, because the SG13G2 layout is not yet drawn |

Every listed THD miss is on the safe side, with the engine reading THD higher than the bench. Beside these, the DC loop misses its 0.3 % gain bound against ngspice in the 12 cases of section DC loop, all listed as tests:engine:dc_loop:... on signoff/pending, and the tables miss on the gate capacitance of a wide SKY130 nfet and on the SKY130 Pelgrom fit ("Device tables of SKY130 and SG13G2"). The noise prediction has its own check (`make check-noise-prediction`), and through `ginpix predict` it lands within 2.2 % of the noise bench on both kits.
