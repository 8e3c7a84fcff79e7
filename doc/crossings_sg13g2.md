# Crossing runs of the SG13G2 RCCM

The SG13G2 pixel has no layout yet, so its crossing runs hold the schematic (netlist/sg13g2/rccm.spice). The sign-off corners are typical (tt, 27 C), slow_hot (ss, 85 C) and fast_cold (ff, -40 C), all at 1.2 V. These runs cross process, temperature and supply the other way, and put the passives at the opposite end from the transistors. They are outside CI.

## Corners

| Name | Process | Temperature (C) | VDD (V) | res, cap |
|---|---|---|---|---|
| ss_cold | ss | -40 | 1.2 | wcs |
| ss_cold_low_vdd | ss | -40 | 1.08 | wcs |
| ff_hot_low_vdd | ff | 85 | 1.08 | bcs |
| ss_rc_low | ss | 85 | 1.2 | bcs |
| ff_rc_high | ff | -40 | 1.2 | wcs |

The corners are defined in `signoff/studies/rccm_sg13g2_crossings.toml`, which takes the benches, the locked rows and our own rows from the sign-off's own files. `make crossings-sg13g2` runs every bench once at each corner, with thd at all twelve points of its row and peaking at all nine of its row, then the dc bench with the sign-off's 30 seeds:

```
signoff sim signoff/studies/rccm_sg13g2_crossings.toml ac compliance dc noise range rout startup step thd --schematic --corner ss_cold,ss_cold_low_vdd,ff_hot_low_vdd,ss_rc_low,ff_rc_high --samples 0 --out build/crossings-sg13g2/nominal
signoff sim signoff/studies/rccm_sg13g2_crossings.toml dc --schematic --corner ss_cold,ss_cold_low_vdd,ff_hot_low_vdd,ss_rc_low,ff_rc_high --samples 30 --out build/crossings-sg13g2/mismatch
```

## Results

The figures come from one run of the two commands above on 2026-12-23 (the commands of `make crossings-sg13g2`, with `-j 2` added), on the engine's SG13G2 sizes with the tracking bias (unit 4 x 3 um, k = 0.1, N3 0.46 x 3 um, N8 0.4 x 3 um, P5 of 16 devices of 1 x 8 um in series; see "Sizing engine"). Every binding row and every row of our own is met at every crossing corner on the schematic, the two rows that the regulated input branch missed here included (gain_mc at the cold corners and at ff_hot_low_vdd, and bw at ff_hot_low_vdd), so both crossing rows leave the pending list. Only the noise stretch row misses, as it does on the sign-off.

| Row | ss_cold | ss_cold_low_vdd | ff_hot_low_vdd | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|---|
| gain | 9.980 | 9.970 | 10.006 | 9.985 | 10.010 | 9.7 to 10.3 |
| gain_mc, mean + 3 sigma (%) | 4.57 | 4.47 | 3.45 | 3.14 | 5.04 | -6 to 6 |
| gain_mc, mean - 3 sigma (%) | -5.14 | -5.23 | -3.50 | -3.61 | -5.01 | |
| bw (MHz) | 8.43 | 8.42 | 5.78 | 5.81 | 8.41 | at least 5 |
| thd, worst of the twelve points (dB) | -44.49 | -44.48 | -45.91 | -42.07 | -44.79 | at most -40 |
| rout (MOhm) | 330.6 | 294.8 | 182.5 | 209.3 | 307.8 | at least 1 |
| compliance error (%) | 0.0069 | 0.0063 | 0.0065 | 0.0080 | 0.0068 | at most 1 |
| compliance low edge (V) | 0.380 | 0.381 | 0.276 | 0.344 | 0.313 | at most 0.75 |
| iq (uA) | 0.287 | 0.287 | 0.309 | 0.288 | 0.309 | at most 3 (stretch) |
| noise (nA RMS) | 29.6 | 29.6 | 25.6 | 25.7 | 29.4 | at most 10 (stretch, missed) |
| gain_1u | 10.109 | 10.100 | 10.182 | 10.134 | 10.153 | 9.7 to 10.3 |
| gain_10u | 9.960 | 9.944 | 9.973 | 9.962 | 9.981 | 9.7 to 10.3 |
| peaking, worst of the nine points (dB) | 0 | 0 | 0 | 0 | 0 | at most 1 |
| overshoot (%) | 0.006 | 0.006 | 0.0002 | 0.0007 | 0.011 | at most 10 |
| settling of the rising edge to 1 % (us) | 0.07 | 0.07 | 0.105 | 0.10 | 0.07 | none |
| settling of the falling edge to 1 % (us) | 1.82 | 1.82 | 2.30 | 2.72 | 1.84 | none |
| startup | 9.980 | 9.970 | 10.006 | 9.985 | 10.010 | 9.7 to 10.3 |
| dark output at I_IN = 0 (nA) | 50.0 | 50.0 | 215.2 | 70.0 | 52.7 | none |
| input resistance at 50 nA, 5 uA and 15 uA (kOhm) | 462, 13.7, 7.1 | 462, 13.7, 7.1 | 557, 19.5, 10.2 | 688, 20.1, 10.5 | 461, 13.2, 6.9 | none |

The dark output is the dc bench's dark_na, I_OUT with I_IN = 0, and the input resistance is the ac bench's rin_kohm at three of its nine points (note "Input resistance"). Neither has a row.

## What the runs show

The tracking bias removed both misses that the regulated input branch had at these corners. gain_mc now reads -5.23 % at worst, at ss_cold_low_vdd, 0.77 points inside the row and the same spread as fast_cold on the sign-off (-5.01 / +5.04 %), since the unit's gm/I_D is highest in cold silicon. At ff_hot_low_vdd the branch's V(Y) window had left the mirror in triode; the diode input has no such window, and bw there is 5.78 MHz, as at slow_hot, against 4.29 MHz before.

Hot fast silicon at 1.08 V is where N2's leakage shows. The dark output there is 215 nA against 50 to 70 nA at the other corners, while ten times P5's current is 45 to 50 nA at every corner by the engine's loop, so about 165 nA of it is N2's leakage with its gate near V_GS1 of N1 at P5's current (note "Sizing engine", Dark output, where the engine reads 220 nA at ff, 85 C and 1.2 V). The same corner gives the lowest rout, 182.5 MOhm, and the highest gain_1u, 10.182, 0.118 inside its limit, since the leakage adds to I_OUT as P5's share does. The coldest corners have the lowest gain at 10 uA (9.944) and the highest low edge of the compliance (0.381 V), both far inside their rows.

The passive crossings ss_rc_low and ff_rc_high reproduce slow_hot and fast_cold figure for figure, because the pixel holds no resistor or capacitor of the kit and, with no layout, no wiring to spread.

The step and start-up benches at the edges of the range ran at the sign-off corners only (`make edges`, note "Sizing engine", Loops at the edges of the range), not at these crossing corners.
