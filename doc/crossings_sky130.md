# Crossing runs of the SKY130 RCCM

The sign-off holds the pixel at three corners, typical (tt, 27 C), slow_hot (ss, 85 C) and fast_cold (ff, -40 C), all at 1.8 V. Those pair slow devices with heat and fast devices with cold. Before the corners count as closed, we also run the pixel once where process, temperature and supply cross the other way, and where the passives sit at the opposite end from the transistors. These runs are outside CI. Every bench runs on the netlist extracted with wire resistance and capacitance, as in the sign-off.

## Corners

| Name | Process | Temperature (C) | VDD (V) | res, cap |
|---|---|---|---|---|
| ss_cold | ss | -40 | 1.8 | high |
| ss_cold_low_vdd | ss | -40 | 1.62 | high |
| ff_hot_low_vdd | ff | 85 | 1.62 | low |
| ss_rc_low | ss | 85 | 1.8 | low |
| ff_rc_high | ff | -40 | 1.8 | high |

The corners are defined in `signoff/studies/rccm_sky130_crossings.toml`, which takes the benches, the locked rows and our own rows from the sign-off's own files. `make crossings` runs every bench once at each corner with no mismatch, with thd at all twelve points of its row and peaking at all nine of its row, then the dc and thd benches with the sign-off's 30 seeds. The thd bench runs its seeds at its own default input of 50 nA, because mismatch samples set no input current:

```
signoff sim signoff/studies/rccm_sky130_crossings.toml ac compliance dc noise range rout startup step thd --corner ss_cold,ss_cold_low_vdd,ff_hot_low_vdd,ss_rc_low,ff_rc_high --samples 0 --out build/crossings/nominal
signoff sim signoff/studies/rccm_sky130_crossings.toml dc thd --corner ss_cold,ss_cold_low_vdd,ff_hot_low_vdd,ss_rc_low,ff_rc_high --samples 30 --out build/crossings/mismatch
```

## Results

The figures below come from one run of the two commands above on 2026-12-23 (the commands of `make crossings`, with `-j 3` added), on the Magic layout of the engine's sizes with the tracking bias (unit 3 x 3.5 um, k = 0.2, N3 1.56 x 3.5 um, N8 0.6 x 3.5 um, P5 1 x 20 um; see "Sizing engine"). Every binding row and every row of our own is met at every crossing corner, and so no crossing row goes on the pending list. Only the noise stretch row misses, as it does on the sign-off.

| Row | ss_cold | ss_cold_low_vdd | ff_hot_low_vdd | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|---|
| gain | 9.995 | 9.976 | 9.996 | 9.996 | 9.999 | 9.7 to 10.3 |
| gain_mc, mean + 3 sigma (%) | 4.05 | 3.85 | 3.11 | 3.06 | 4.18 | -6 to 6 |
| gain_mc, mean - 3 sigma (%) | -4.11 | -4.28 | -3.17 | -3.10 | -4.15 | |
| bw (MHz) | 6.92 | 6.86 | 5.44 | 5.33 | 7.08 | at least 5 |
| thd, worst of the twelve points (dB) | -43.62 | -43.61 | -40.76 | -40.95 | -43.66 | at most -40 |
| thd at 50 nA, worst of 30 seeds (dB) | -43.18 | -43.17 | -40.42 | -40.62 | -43.20 | at most -40 |
| rout (MOhm) | 20575 | 4923 | 21067 | 26578 | 19185 | at least 1 |
| compliance error (%) | 0.048 | 0.041 | 0.009 | 0.003 | 0.006 | at most 1 |
| compliance low edge (V) | 0.534 | 0.503 | 0.465 | 0.482 | 0.515 | at most 0.75 |
| iq (uA) | 0.427 | 0.426 | 0.413 | 0.407 | 0.438 | at most 3 (stretch) |
| noise (nA RMS) | 41.6 | 41.3 | 39.2 | 38.6 | 42.3 | at most 10 (stretch, missed) |
| gain_1u | 10.150 | 10.148 | 10.158 | 10.163 | 10.154 | 9.7 to 10.3 |
| gain_10u | 9.962 | 9.932 | 9.949 | 9.960 | 9.970 | 9.7 to 10.3 |
| peaking, worst of the nine points (dB) | 0 | 0 | 0 | 0 | 0 | at most 1 |
| overshoot (%) | 0.009 | 0.037 | 0.014 | 0.003 | 0.028 | at most 10 |
| settling of the rising edge to 1 % (us) | 0.095 | 0.095 | 0.125 | 0.13 | 0.095 | none |
| settling of the falling edge to 1 % (us) | 2.72 | 2.72 | 3.69 | 3.67 | 2.71 | none |
| startup | 9.995 | 9.976 | 9.996 | 9.996 | 9.999 | 9.7 to 10.3 |
| dark output at I_IN = 0 (nA) | 173.3 | 173.0 | 179.6 | 187.5 | 173.9 | none |
| input resistance at 50 nA, 5 uA and 15 uA (kOhm) | 526, 19.8, 11.8 | 526, 19.8, 11.8 | 747, 25.4, 16.1 | 741, 26.0, 16.5 | 524, 19.3, 11.5 | none |

The dark output is the dc bench's dark_na, I_OUT with I_IN = 0, and the input resistance is the ac bench's rin_kohm at three of its nine points (note "Input resistance"). Neither has a row.

## What the runs show

THD at 50 nA is the tightest row at the crossings, as on the sign-off, and it is tightest at the hot corners, ff_hot_low_vdd and ss_rc_low, where N1's weak-inversion gm at a given current is lowest. ff_hot_low_vdd reads -40.76 dB without mismatch and -40.42 dB on its worst of 30 seeds, 0.42 dB inside the row and 0.2 dB worse than slow_hot. Its dark output, ten times P5's current and a little more, is 8 nA under that of ss_rc_low, so N1 carries a little less standing current there. The SKY130 pixel has no threshold in its input stage, so the worst point is 50 nA at every corner and THD falls steadily with the current.

Cold slow silicon at 1.62 V is where the output stage has the least room. rout falls to 4923 MOhm, the compliance error reaches 0.048 % at ss_cold and the low edge of the compliance 0.534 V, and the gain at 5 and 10 uA is lowest there (9.976 and 9.932); the cause was not traced further. All of these keep wide margins to their rows. gain_mc is largest at the cold corners, -4.28 % at ss_cold_low_vdd, the same spread as fast_cold on the sign-off, because the unit's gm/I_D is highest in cold silicon.

The dark output is 10 times P5's current with N2's share of the offset of V(X) over V(IIN) at I_B0 (note "Sizing engine", Dark output). It spans 173 to 188 nA, and it is largest at ss_rc_low, which is slow_hot again for this pixel. The input resistance at 50 nA is 524 to 747 kOhm and at 15 uA 11.5 to 16.5 kOhm. It is largest in hot silicon, where N1's gm at a given current is lowest, which is also why the falling edge of the step, which ends at 50 nA, settles slowest there (3.7 us).

The two passive crossings reproduce slow_hot and fast_cold figure for figure. The res and cap settings select the kit's resistor and capacitor models, and the pixel uses neither. The wiring R and C come from one Magic extraction and are the same at every corner. So these two runs confirm the transistor corners but say nothing about the spread of the wiring itself, which a hand estimate covers instead. The whole effect of wire resistance on the gain is -0.021 to -0.028 % on these sizes (`make check-extracted-gain` of 2026-12-23), and it scales with the resistance, so even twice the extracted resistance would leave the gain within 0.06 % of the schematic's. The extraction holds 104 fF of wiring over all nets (rccm.wiring_fF of the sign-off run of 2026-12-23). Even if all of it sat on IIN, 30 % more of it (31 fF) would cost about 2.7 % of bandwidth against the 1.15 pF that the engine predicts at IIN at slow_hot, while the bandwidth row has 6.7 % of margin there (5.33 MHz against 5 MHz).

The step and start-up benches at the edges of the range (50 nA to 1 uA, 1 to 15 uA, start-up at 50 nA, from dark and with I_REF before VDD) ran at the sign-off corners only (`make edges`, note "Sizing engine", Loops at the edges of the range), not at these crossing corners.
