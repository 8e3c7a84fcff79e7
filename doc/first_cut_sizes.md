# First-cut sizes of the SKY130 RCCM

The first cut of the regulated cascode current mirror on SKY130 was sized by hand, and `sizes/sky130.json` holds it until the sizing engine replaces that file in a later issue. The sizes follow the budgets of the project's architecture document ("ginpix-sizer architecture", Budgets) and findings F1, F3 and F5 of its design review ("Design review of the first plan"). Every device is nfet_01v8 or pfet_01v8.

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

Two inputs are estimates taken from the architecture's Budgets section: A_VT = 5 mV um and C_ox = 8.3 fF/um2. The hand poles and the hand THD figures below are estimates too. Everything else was measured in one of these runs:

| Run | Figures |
|---|---|
| Operating points of one diode-connected unit (W 3, L 3) in ngspice at 5 uA and 50 nA | V_GS, gm/I_D, Cgg |
| A 100-pair Monte Carlo of the bare N1/N2 mirror at ff, -40 C | 3 sigma gain error of three unit shapes |
| Operating points and a V_OUT sweep of the netlisted schematic in ngspice, I_IN = 5 uA, I_REF = 0.5 uA, V_OUT = 1.275 V | V_X, V_G4, N3's current, V(IBIAS), compliance edge |
| `signoff sim signoff/rccm_sky130.toml dc --schematic --corner C` | gain, gain_mc, iq |

The first three were exploration runs outside the repo, and no committed script reproduces them. The operating points use the kit's combined models (libs.tech/combined), which signoff also loads. The models in libs.tech/ngspice give a gm/I_D about 4 % lower for this unit at ss, 85 C, so a table built from them would sit that far from signoff's figures.

## Mirror unit (N1, N2)

The gain_mc row takes 3 sigma from 30 seeds, and that estimate spreads by about 20 %. We therefore aim at a true 3 sigma near 5 % at fast_cold, which is the worst corner because gm/I_D is highest there (F5). For the unit at 5 uA, gm/I_D is 9.55 at tt, 8.45 at ss and 11.34 at ff, so fast_cold sits 19 % above typical.

The hand relation is

    sigma(gain error) = (gm/I_D) A_VT sqrt(1/A1 + 1/(10 A1)) = (gm/I_D) A_VT sqrt(1.1/A1)

With A_VT = 5 mV um and gm/I_D = 11.34, a 3 sigma of 5 % needs A1 = 1.1 (3 x 11.34 x 0.005 / 0.05)^2 = 12.7 um2. The review's Monte Carlo point (5.5 % at 4.4 um2 at ff, -40 C) scales by the area law to 4.4 x (5.5/5)^2 = 5.3 um2, close to the 5.4 um2 of F5. The two disagree by more than a factor of two, because A_VT is only an estimate and because the unit's shape matters, as the bare-mirror run shows.

| Unit W x L (um) | Area (um2) | 3 sigma, ff, -40 C |
|---|---|---|
| 2 x 2 | 4 | 7.2 % |
| 3 x 3 | 9 | 4.66 % |
| 2 x 4 | 8 | 3.6 % |

Going from 2 x 2 to 3 x 3 follows the area law (7.2 % x 2/3 = 4.8 %). The 2 x 4 unit has less area than 3 x 3 but a smaller error, where the area law predicts 4.9 %. In this kit the mismatch depends mainly on L. Part of that is the lower gm/I_D of the longer unit, which runs deeper in inversion at W/L = 0.5. For a square unit, 5 % needs about 9 x (4.66/5)^2 = 7.8 um2, so the 5.4 um2 of the review does not hold for a square unit here.

We took the 3 x 3 unit (9 um2). It meets the 5 % target at fast_cold, keeps W/L = 1 so that N3 can match its current density at a moderate length, and keeps V_GS1 near 0.75 V, which helps the headroom at G4. Its 4.66 % fits A_VT of about 3.9 mV um in the hand relation, while 5 mV um would give 5.95 %. The 2 x 4 unit is left to the sizing engine, because it raises V_GS1 and would need N3 twice as long.

## Input pole and THD

The mirror's gate area loads IIN, so the unit should be no larger than gain_mc needs (F1). The hand estimate is C_in = 0.5 pF + (2/3) C_ox 11 A1 = 0.5 + (2/3)(8.3 fF/um2)(99 um2) = 1.05 pF, which roughly doubles the detector's capacitance. The operating points give Cgg of 49 to 51 fF a unit, so 11 units and the detector make 1.04 to 1.06 pF. The input pole is gm1 / (2 pi C_in).

| Corner | V_GS (V) | gm/I_D (1/V) | Cgg (fF) | C_in (pF) | Hand pole (MHz) |
|---|---|---|---|---|---|
| tt, 27 C | 0.753 | 9.55 | 49.8 | 1.05 | 7.2 |
| ss, 85 C | 0.753 | 8.45 | 49.2 | 1.04 | 6.5 |
| ff, -40 C | 0.758 | 11.34 | 50.8 | 1.06 | 8.5 |

The bandwidth corner is slow_hot, at about 6.5 MHz against the 5 MHz row. The hand pole leaves out N1's drain junction and the wiring at IIN, so the ac bench has the final word.

THD at 50 nA is tighter. At ss, 85 C the unit's gm/I_D at 50 nA is 19.9 and its Cgg falls to 37.6 fF, so C_in is about 0.91 pF and the input pole sits near 173 kHz. The review's rule THD = 0.30 f/f_p (F1) then gives about -35 dB at slow_hot and -37 dB at typical, against the -40 dB row. The thd bench on the schematic without P5 gave -37.3 dB (typical), -36.0 dB (slow_hot) and -39.1 dB (fast_cold), so the mirror alone misses the row at every corner, and no mirror that meets gain_mc can close the gap.

## Standing input current (P5)

P5 feeds a small standing current I_S from VDD into IIN, so N1 never runs at the bare photocurrent. In weak inversion the error current at the input node is C_in n U_T d/dt ln(I_D1). With a DC input I and a sine of amplitude 25 nA, the second harmonic of that error current is about C_in n U_T omega m^2 / 2 with m = 25 nA / I, while the fundamental stays at 25 nA. THD therefore falls as 1/I^2, and every 10 % of extra DC current buys about 0.8 dB. Going from -36.0 dB to below -40 dB at slow_hot needs I of about 63 nA, so I_S near 13 nA.

I_S also shows up at the output, multiplied by 10. The rout bench refuses to measure when I_OUT is outside 9.7 to 10.3 times I_IN at 1 uA, and the schematic already reads 10.08 to 10.10 there, so I_S must stay under about 20 nA at fast_cold. The gain at 5 uA moves by only 10 I_S / 5 uA, about 0.3 %.

P5's gate sits on IBIAS, where P1 runs at a V_SG of about 1.2 V with only a few tens of mV across it. A single W 0.42, L 20 device (the longest the model accepts) carries 53 nA at slow_hot, far too much. Four such devices in series give 13 nA at slow_hot and 18 nA at fast_cold. Five in series gave 10.4 nA at slow_hot and left THD at -39.6 dB, so four it is. The price is a dark output offset of 0.14 to 0.19 uA on the schematic, which the column sees as a fixed pedestal, and 34 um2 of gate area. The stack's mismatch adds little to gain_mc because I_S is under 0.4 % of the 5 uA input.

## Regulation loop (N3, N4)

N3 holds V_DS2 = V_X = V_GS3(I_B). The lambda term of eq. 1 cancels when V_DS2 equals V_DS1 = V_GS1, so N3 runs at N1's current per square (I_D divided by W/L). N1 carries 5 uA at W/L = 1, which is 5 uA per square. N3 carries 0.5 uA at W/L = 0.5/5 = 0.1, which is also 5 uA per square. The long channel gives N3 a high output resistance and so a high loop gain, and the narrow width keeps it at 2.5 um2. In the loop N3 gets 0.43 to 0.47 uA (see the bias mirror below), and V_X lands within 11 mV of V_GS1 at all three corners.

N4 carries 10 I_IN = 50 uA in four 5 um fingers. At W/L = 40 it runs near weak inversion, with a V_DSsat of 0.08 to 0.12 V, so it costs little of the output swing. Eq. 5's lower bound V_GS3 + V_DSsat4 comes to 0.82 to 0.88 V, above the 0.75 V row. The schematic sweep holds the gain within 1 % down to 0.555 to 0.57 V, because below N4's saturation edge the loop drives G4 up and pushes N4 into triode (F3). Note that N4's source sits at V_X, about 0.75 V above the substrate. Body effect lifts its threshold to 0.74 to 0.81 V, which puts G4 at 1.59 to 1.60 V and leaves only about 0.2 V for P2 and P4.

## Bias mirror (P1 to P4) and supply current

P1 and P2 are W 2, L 2 and P3 and P4 are W 0.5, L 2. All four gates sit on IBIAS. P3 is four times weaker than P1, so it needs the larger V_SG and leaves P1 and P2 a small V_SD, which makes a self-biased cascode. P2 and P4 copy I_REF into G4 one to one as I_B. With G4 at 1.59 to 1.60 V, P2 keeps only 33 to 35 mV of V_SD and runs in triode, so N3 gets 0.43 to 0.47 uA of its 0.5 uA. IBIAS sits at 0.54 to 0.65 V, which is what the column's I_REF sink sees.

The quiescent current is I_REF + I_B = 1 uA, a third of the 3 uA stretch row.

## Results

The sign-off run `signoff run signoff/rccm_sky130.toml` holds every row on the netlist extracted from the Magic layout, at the three corners and with 30 mismatch seeds a corner. On the layout of the commit that added P5 it ended SIGNOFF PASS with these figures:

| Figure | typical | slow_hot | fast_cold | Row |
|---|---|---|---|---|
| gain | 10.030 | 10.027 | 10.030 | 9.7 to 10.3 |
| gain_mc, mean + 3 sigma (%) | 4.34 | 3.85 | 5.10 | at most 6 |
| gain_mc, mean - 3 sigma (%) | -4.22 | -3.73 | -5.05 | |
| bw (MHz) | 7.17 | 6.38 | 8.45 | at least 5 |
| thd at 50 nA (dB) | -42.3 | -40.2 | -44.7 | at most -40 |
| thd at 500 nA, 5 uA, 10 uA, worst (dB) | -55.5 | -54.4 | -56.7 | at most -40 |
| rout (MOhm) | 3695 | 2450 | 4189 | at least 1 |
| compliance error (%) | 0.125 | 0.162 | 0.100 | at most 1 |
| compliance low edge (V) | 0.552 | 0.551 | 0.569 | at most 0.75 |
| iq (uA) | 1.010 | 1.006 | 1.013 | at most 3 (stretch) |
| noise (nA RMS) | 46.0 | 44.4 | 48.5 | at most 10 (stretch) |

`make mc-long` ran the dc bench with 300 seeds a corner on the same extracted netlist. Its edges at fast_cold were -3.91 % and +4.65 %, so the mean sits at +0.37 % (mostly P5's standing current) and the true 3 sigma is about 4.3 %. The 30-seed figure of 5.10 % above lies within the spread that finding F5 expects of a 30-sample estimate.

The layout's bounding box is 52.94 um by 19.54 um, 1050 um2 against the 300 um2 stretch row. The thd row at 50 nA and slow_hot holds by only 0.18 dB, and the rout bench's own operating-point window by 0.035 (I_OUT / I_IN = 10.265 at 1 uA and fast_cold), so both are the first things to watch when the sizes change. The dc bench also prints the dark output offset, I_OUT at I_IN = 0, which came to 136 nA (slow_hot) to 189 nA (fast_cold) at the three corners without mismatch in the same run.

Operating points and the V_OUT sweep of the netlisted schematic without P5, from the exploration runs:

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| V_X (V) | 0.749 | 0.756 | 0.747 |
| V_G4 (V) | 1.587 | 1.588 | 1.601 |
| V_SD of P2 (mV) | 35 | 34 | 33 |
| Current in N3 (uA) | 0.457 | 0.434 | 0.469 |
| V(IBIAS) (V) | 0.602 | 0.650 | 0.538 |
| V_DSsat of N4 (V) | 0.101 | 0.122 | 0.078 |
| Lowest V_OUT within 1 % (V) | 0.555 | 0.555 | 0.570 |
