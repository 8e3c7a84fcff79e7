# Device tables of SKY130 and SG13G2

The sizing engine reads the transistors of each kit from tables that ginpix builds with its own ngspice runs, never from the square law. `ginpix tables --kit K` (or `make tables` for both kits) sweeps the kit's core devices at the three corners of the specification and writes the CSV files under tables/K/. The files are committed, and `make check-tables` rebuilds them in CI and compares every value with the committed one.

## Sweeps

Each deck holds one device type at one corner, drawn once for every table length at a width of 1 um, with the gate, drain and bulk of all lengths tied together. A control loop steps V_SB and V_DS, runs a DC sweep of V_GS for the operating-point quantities, and then a noise analysis at every V_GS for the drain current of each length. A 0 V source in each drain and a 1 ohm current-controlled voltage source turn the drain noise current into the output of the noise analysis. Every run is one ngspice process on one thread in its own folder under build/tables/, and the runs of a kit share the cores.

| | SKY130 | SG13G2 |
|---|---|---|
| Devices | nfet_01v8, pfet_01v8 | sg13_lv_nmos, sg13_lv_pmos |
| Models | combined continuous models, as signoff loads them | cornerMOSlv.lib, with the kit's .spiceinit beside each deck and PDK=ihp-sg13g2 |
| Corners | typical (tt, 27 C), slow_hot (ss, 85 C), fast_cold (ff, -40 C) | the same |
| W | 1 um | 1 um |
| L (um) | 0.15, 0.18, 0.22, 0.27, 0.33, 0.4, 0.5, 0.6, 0.75, 0.9, 1.1, 1.4, 2, 3, 5, 8 | 0.13, 0.16, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.1, 1.4, 2, 3, 5, 8 |
| V_GS | 0 to 1.8 V in 50 mV steps | 0 to 1.2 V in 50 mV steps |
| V_DS (V) | 0.05, 0.1, 0.2, 0.35, 0.6, 0.9, 1.3, 1.8 | 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2 |
| V_SB (V) | 0, 0.4, 0.8 | 0, 0.3, 0.6 |

The lengths are dense below 1 um because gds/I_D falls steeply there. With the first grid of ten lengths, a pfet of L = 0.65 um read gds/I_D 22 % high between the table's 0.5 and 0.8 um.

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

## Check against ngspice

`make opcheck` draws each device at L = 0.65 um and L = 2.5 um, both between two table lengths, at V_DS = 0.75 V (SKY130) or 0.5 V (SG13G2), which also lies between two table values. Three bias points are used for each device. They are where gm/I_D is 0.85, 0.5 and 0.25 times its peak at that length (weak, moderate and strong inversion). The drain current is forced to the table's current at that point. Newton steps on ln I_D, one ngspice run a step, find the gate voltage, so the deck holds no ideal feedback element. The last run adds an AC run for the gate capacitance and a noise run for the drain noise. The table is then read at the current that ngspice reports, and the two are compared.

| Quantity | Limit | Worst on SKY130 | Worst on SG13G2 |
|---|---|---|---|
| V_GS | 10 mV | +0.7 mV | +0.1 mV |
| gm/I_D | 3 % | -0.2 % | -0.2 % |
| gds/I_D | 10 % | +8.8 % | +2.5 % |
| cgg, model's terms | 5 % | +0.1 % | +0.2 % |
| cgg, 1 kHz AC run | 5 % | +1.2 % | -0.5 % |
| drain noise at 10 Hz and 100 kHz | 10 % | +7.5 % | +0.2 % |

The same deck also holds a 100 kohm resistor through the same noise sense chain. It reads 4kT/R = 1.658e-25 A^2/Hz, as the hand value does, which rules out a lost square or a wrong scale in the noise columns.

The third device of each type is the L = 2.5 um device drawn 4 um wide. This holds the width scaling of the 1 um table, and it is where the tables miss. On SKY130 the pfet reads V_GS 57 to 63 mV low at 4 um, because its threshold moves with width. The nfet reads V_GS up to 23 mV high and gm/I_D up to 6.3 % low. On SG13G2 the misses are up to 15 mV in V_GS and 4.6 % in gm/I_D. Each miss stands on signoff/pending with its figures. The sizing engine must correct for width, or the tables need a width axis, before they are read for devices far from 1 um.

Each Pelgrom fit is also held against a direct Monte Carlo of 30 pairs at W = 4.5 um, L = 2 um, which is a size off the fit, with seed 1001. The limit is 30 %, because the sampling error of a 30-pair sigma is 13 % alone. SG13G2 holds it, at +13 % for V_th and +21 % for beta. SKY130 misses it, at +47 % (nfet V_th), +57 % (nfet beta) and +37 % (pfet V_th). 100 pairs at the same size give 1.52 mV for the nfet, so the fit reads 15 % high there and the 30-pair draw falls 22 % low. These misses stand on signoff/pending as well.

## Rebuild and cost

`make check-tables` rebuilds both kits under build/tables/ and fails when a value differs from the committed one. A value passes within 2e-4 of itself (two units in the fifth printed digit) or within a floor for its column. The floors are 1 fA and 1 fS for currents and conductances, 1 uV for V_th, 1e-21 F for capacitances and 1e-34 A^2/Hz for noise densities.

`make benchmark-tables` (scripts/benchmark_tables.py) records the build time and the peak resident memory of the whole process tree, sampled every 50 ms. It also records the model loads, counted as ngspice runs, because each run parses the kit's models once. On 2026-12-22, on this machine with 8 cores, it gave (once with 8 jobs and once with `--jobs 2`):

| Kit | Jobs | Build time (s) | Peak memory (MB) | Model loads |
|---|---|---|---|---|
| SKY130 | 8 | 54.2 | 1063 | 12 |
| SG13G2 | 8 | 15.9 | 561 | 12 |
| SKY130 | 2 | 97.2 | 966 | 12 |
| SG13G2 | 2 | 39.4 | 229 | 12 |

The peak must stay under 2 GB. A SKY130 transistor with mismatch models costs ngspice about 1 MB, so one mismatch deck of 800 transistors takes 0.8 GB. On 8 cores the first build reached 3.5 GB. Runs now start only while their memory estimates fit a budget of 1.4 GB, so the SKY130 mismatch decks run one at a time.
