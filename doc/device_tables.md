# Device tables of SKY130 and SG13G2

The sizing engine reads the transistors of each kit from tables that ginpix builds with its own ngspice runs, never from the square law. `ginpix tables --kit K` (or `make tables` for both kits) sweeps the kit's core devices at the three corners of the specification and at two crossing corners, ss at -40 C (ss_cold) and ff at 85 C (ff_hot), and writes the CSV files under tables/K/: one table for each device and corner, the mismatch files and widths.csv. The crossing corners were added for the window check of the earlier input branch, and the present engine reads only the three corners of the specification. They get no mismatch decks. The files are committed, and `make check-tables` rebuilds them in CI and compares every value with the committed one.

## Sweeps

Each deck holds one device type at one corner, drawn once for every table length at a width of 1 um, with the gate, drain and bulk of all lengths tied together. A control loop steps V_SB and V_DS, runs a DC sweep of V_GS for the operating-point quantities, and then a noise analysis at every V_GS for the drain current of each length. A 0 V source in each drain and a 1 ohm current-controlled voltage source turn the drain noise current into the output of the noise analysis. Every run is one ngspice process on one thread in its own folder under build/tables/, and the runs of a kit share the cores.

| | SKY130 | SG13G2 |
|---|---|---|
| Devices | nfet_01v8, pfet_01v8 | sg13_lv_nmos, sg13_lv_pmos |
| Models | combined continuous models, as signoff loads them | cornerMOSlv.lib, with the kit's .spiceinit beside each deck and PDK=ihp-sg13g2 |
| Corners | typical (tt, 27 C), slow_hot (ss, 85 C), fast_cold (ff, -40 C) | the same |
| W | 1 um | 1 um |
| L (um) | 0.15, 0.18, 0.22, 0.27, 0.33, 0.4, 0.5, 0.6, 0.75, 0.9, 1.1, 1.4, 2, 3, 5, 8, 12, 20 | 0.13, 0.16, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.1, 1.4, 2, 3, 5, 8 |
| V_GS | 0 to 1.8 V in 50 mV steps | 0 to 1.2 V in 50 mV steps |
| V_DS (V) | 0.01, 0.025, 0.05, 0.1, 0.2, 0.35, 0.6, 0.9, 1.3, 1.8 | 0.01, 0.025, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2 |
| V_SB (V) | 0, 0.4, 0.8 | 0, 0.3, 0.6 |

The lengths are dense below 1 um because gds/I_D falls steeply there. With the first grid of ten lengths, a pfet of L = 0.65 um read gds/I_D 22 % high between the table's 0.5 and 0.8 um.

V_DS starts at 10 mV, with 25 mV as the next point, so the engine reads P2 in triode at about 30 mV from the table rather than from a straight line below 50 mV. SKY130's lengths go on to 12 and 20 um. SG13G2 stops at 8 um because its noise fit fails the 5 % gate at 20 um. A typical sweep of both SG13G2 devices with 12 and 20 um added (run on 2026-12-23 in a copy of the tree) missed by 5.6 % on the nmos at V_GS = 0.2 V and by 43 % on the pmos at V_GS = 0.4 V, both at L = 20 um, V_DS = 25 mV and V_SB = 0.6 V.

Voltages and currents are stored as magnitudes, so a pfet row reads like an nfet row. The pfet decks hold the source at 0 V and drive the gate and drain negative.

## Columns

| Column | Meaning |
|---|---|
| l, vgs, vds, vsb | grid point (um, V) |
| id | drain current (A) |
| gm, gds, gmb | transconductances and output conductance (S) |
| vth | threshold voltage the model reports (V) |
| cgg, cgs, cgd | gate capacitances including the overlap (F) |
| cdb | drain junction capacitance (F) |
| sid_thermal | white part of the drain noise current density (A^2/Hz) |
| sid_flicker, flicker_exponent | flicker part, sid_flicker / f^flicker_exponent (A^2/Hz at 1 Hz) |

Neither model family counts the overlap in its reported cgg, so the overlap is added back from the model's own overlap terms (cgso, cgdo and cgbo of BSIM4, cgsol and cgdol of PSP). A 1 kHz AC run of the gate current confirms the sum, within 1.3 % at the table's width (see below). BSIM4 reports cgs and cgd as dQg/dV, and PSP reports them as -dQg/dV. The table holds both in the second sense.

The drain noise is fitted at every grid point from 1 Hz to 1 MHz, one point a decade. The fit minimises the relative error, with an exponent grid from 0.6 to 1.4 in steps of 0.02. At 10 MHz the noise of a nearly-off device rises above the fit. The drawn and gate resistances couple their noise through the device capacitances there. For that reason 10 MHz stays out of the fit, and the build fails if the fit misses by more than 5 % at any point carrying 1 nA or more a micron. The worst such point in the committed tables misses by 0.007 % on SKY130 (BSIM4 flicker noise is an exact power law) and by 2.7 % on SG13G2.

## Mismatch

A second deck for each device and corner holds 100 pairs at each of four sizes (W = L = 1, 2, 3 and 5 um) with the kit's mismatch models and seed 1. The models are parsed once per deck. For each pair, the deck reads the threshold difference and the difference in current at V_GS = VDD and V_DS = VDD/2. The beta difference is taken as dI/I + (gm/I) dV_th. The Pelgrom coefficient A, in sigma = A / sqrt(W L) of the pair difference, is fitted through the origin in relative error. mismatch.csv holds the sigmas, and pelgrom.csv holds the fit and its worst residual.

| Kit | Device | A of V_th (mV um) | A of beta (% um) | Worst residual of V_th |
|---|---|---|---|---|
| SKY130 | nfet_01v8 | 5.27 | 0.21 | 14 % |
| SKY130 | pfet_01v8 | 8.13 | 0.17 | 10 % |
| SG13G2 | sg13_lv_nmos | 5.49 | 0.97 | 7 % |
| SG13G2 | sg13_lv_pmos | 3.09 | 0.77 | 7 % |

These are the typical figures. The other two corners agree within 0.2 % for V_th. SG13G2's models set a one-device V_th sigma of 3.9 mV um for the nmos, so by hand the pair A is sqrt(2) x 3.9 = 5.5 mV um, which is the value of the fit. SKY130 scales its V_th mismatch by small width and length factors on top of 1/sqrt(W L), and this is why its residual is larger. SKY130's beta mismatch is small next to its V_th mismatch. The beta figure is therefore mostly what is left after the V_th part is taken out, and it is not a clean coefficient.

## Width correction

The tables hold one width, so a third deck for each device and corner holds the correction to other widths. It draws every width of the kit's list at every table length, with gate and drain shared, source and bulk at 0 V and V_DS = VDD/2. It then sweeps V_GS from 0 to VDD in 10 mV steps, a fifth of the table's step, and saves the drain current and gds of each device.

| | SKY130 | SG13G2 |
|---|---|---|
| W (um) | 0.42, 0.5, 0.75, 1, 2, 3, 5 | 0.15, 0.3, 0.5, 1, 2, 3, 5 |

Each width is held against the 1 um device of the same length, both per micron of width. The gate shift dvgs is read in moderate inversion, where the 1 um device's gm/I_D falls to half its peak. It is how much more gate voltage the other width needs for the same current per micron. The current ratio is read in strong inversion, at a quarter of the peak. It is the other width's current per micron at that gate voltage plus the shift, over the 1 um device's. The two readings move each other, so both are repeated until they settle. The output conductance needs its own ratio, because a narrow SKY130 device sits in another model bin with its own output conductance (gds/I_D of the 0.42 um nfet at L = 2 um is 2.4 times the 1 um device's). The gds/I_D ratio is read in weak, moderate and strong inversion (0.85, 0.5 and 0.25 of the peak), at the same place on the curve as the shift. widths.csv holds one row for each device, corner, width and length.

| Column | Meaning |
|---|---|
| device, corner, w_um, l_um | the device and its drawn width and length (um) |
| dvgs_mv | gate shift (mV) |
| current_ratio | current ratio |
| gds_ratio_weak, gds_ratio_moderate, gds_ratio_strong | gds/I_D ratio in weak, moderate and strong inversion |

A device W wide then carries current_ratio x W x I_D/W of the table at V_GS - dvgs, and its gds/I_D is the table's times the gds ratio of its inversion level. The committed SKY130 file shows why this matters for the pfet. At L = 20 um and typical it shifts by -78 mV at W = 0.42 um and by +76 mV at W = 5 um, and its gds/I_D is 3.7 to 4.0 times the 1 um device's at 0.42 um.

The engine reads the file through devices.WidthCorrection, which takes the rows of one device and corner and interpolates every column bilinearly in log W and log L. W is the width of one finger. Outside the grid the nearest edge value stands. devices.Device reads every table quantity at V_GS - dvgs and scales the current, the conductances and the thermal noise by the current ratio, and the flicker noise by its square, since flicker goes as gm squared. gds also takes the gds ratio, interpolated between the three readings by the device's gm/I_D as a share of its peak slope of ln I_D. The capacitances are not scaled.

## Check against ngspice

`make opcheck` draws each device at L = 0.65 um and L = 2.5 um, both between two table lengths, at V_DS = 0.75 V (SKY130) or 0.5 V (SG13G2), which also lies between two table values. Three bias points are used for each device. They are where gm/I_D is 0.85, 0.5 and 0.25 times its peak at that length (weak, moderate and strong inversion). The drain current is forced to the table's current at that point. Newton steps on ln I_D, one ngspice run a step, find the gate voltage, so the deck holds no ideal feedback element. The last run adds an AC run for the gate capacitance and a noise run for the drain noise. The table is then read at the current that ngspice reports, and the two are compared.

| Quantity | Limit | Worst on SKY130 | Worst on SG13G2 |
|---|---|---|---|
| V_GS | 10 mV | +0.7 mV | +0.1 mV |
| gm/I_D | 3 % | -0.2 % | -0.2 % |
| gds/I_D | 10 % | +8.5 % | +2.5 % |
| cgg, model's terms | 5 % | +0.1 % | +0.2 % |
| cgg, 1 kHz AC run | 5 % | +1.2 % | -0.5 % |
| drain noise at 10 Hz and 100 kHz | 10 % | +7.5 % | +0.2 % |

These are the devices at the table's width, from `python -m ginpix.opcheck --kit sky130` and `--kit sg13g2` (the two halves of `make opcheck`) on 2026-12-23.

The same deck also holds a 100 kohm resistor through the same noise sense chain. It reads 4kT/R = 1.658e-25 A^2/Hz, as the hand value does, which rules out a lost square or a wrong scale in the noise columns.

The third device of each type is the L = 2.5 um device drawn 4 um wide. opcheck reads it through the width correction at W = 4 um and L = 2.5 um, as devices.WidthCorrection gives it. The bias points come from the 1 um table, moved by the shift, and the forced current is the corrected device's. The table is then read at the simulated current over the ratio, and its V_GS is moved by the shift. gds/I_D takes the gds ratio of the point's inversion level, the thermal noise the current ratio and the flicker noise its square, as devices.Device does. The report opens with one WIDTH line for each device that gives the shift and ratio used.

Without the correction the SKY130 pfet read V_GS 57 to 63 mV low at 4 um and the nfet read V_GS up to 23 mV high, gm/I_D up to 6.3 % low and gds/I_D up to 22 % off. With it, the SKY130 run above (nfet -2.8 mV and x1.147, pfet +64.6 mV and x1.061) holds V_GS within 2.4 mV, gm/I_D within 1.8 %, gds/I_D within 7.9 % and the drain noise within 10.0 % on both devices. The nfet's gate capacitance still reads 5.3 % low in weak inversion, against 5 %, because the correction does not touch the capacitances. This miss stands on signoff/pending with its figures.

On SG13G2 the same run (nmos -12.8 mV and x1.023, pmos +1.9 mV and x0.908) holds V_GS within 0.5 mV, gm/I_D within 0.2 %, gds/I_D within 2.6 %, cgg within 3.2 % and the drain noise within 2.5 %, where the 1 um table alone read V_GS up to 15 mV off and gm/I_D 4.6 % high. No SG13G2 width row is left on signoff/pending.

Each Pelgrom fit is also held against a direct Monte Carlo of 30 pairs at W = 4.5 um, L = 2 um, which is a size off the fit, with seed 1001. The limit is 30 %, because the sampling error of a 30-pair sigma is 13 % alone. SG13G2 holds it, at +13 % for V_th and +21 % for beta. SKY130 misses it, at +47 % (nfet V_th), +57 % (nfet beta) and +37 % (pfet V_th). 100 pairs at the same size give 1.52 mV for the nfet, so the fit reads 15 % high there and the 30-pair draw falls 22 % low. These misses stand on signoff/pending as well.

## Rebuild and cost

`make check-tables` rebuilds both kits under build/tables/ and fails when a value differs from the committed one. A value passes within 2e-4 of itself (two units in the fifth printed digit) or within a floor for its column. The floors are 1 fA and 1 fS for currents and conductances, 1 uV for V_th, 1e-21 F for capacitances and 1e-34 A^2/Hz for noise densities.

`make benchmark-tables` (scripts/benchmark_tables.py) records the build time and the peak resident memory of the whole process tree, sampled every 50 ms. It also records the model loads, counted as ngspice runs, because each run parses the kit's models once. On 2026-12-23, on this machine with 8 cores, it gave:

| Kit | Jobs | Build time (s) | Peak memory (MB) | Model loads |
|---|---|---|---|---|
| SKY130 | 8 | 94.6 | 1327 | 26 |
| SG13G2 | 8 | 40.4 | 600 | 26 |
| SKY130 | 2 | 130.1 | 1008 | 18 |
| SG13G2 | 2 | 63.4 | 266 | 18 |

The widths runs add one run for each device and corner, and the two crossing corners add a sweep and a widths run for each device, so each kit now takes 26 runs. The 8-job figures are from the 26-run build. The 2-job figures are from the earlier build of 18 runs, before the crossing corners, and were not measured again.

The peak must stay under 2 GB. A SKY130 transistor with mismatch models costs ngspice about 1 MB, so one mismatch deck of 800 transistors takes 0.8 GB. On 8 cores the first build reached 3.5 GB. Runs now start only while their memory estimates fit a budget of 1.4 GB, so the SKY130 mismatch decks run one at a time.
