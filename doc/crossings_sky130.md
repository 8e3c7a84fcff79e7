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

The corners are defined in `signoff/studies/rccm_sky130_crossings.toml`, which takes the benches and the rows from the sign-off's own files. `make crossings` runs every bench once at each corner with no mismatch, then the dc bench with the sign-off's 30 seeds for gain_mc:

```
signoff sim signoff/studies/rccm_sky130_crossings.toml ac compliance dc noise rout thd --corner ss_cold,ss_cold_low_vdd,ff_hot_low_vdd,ss_rc_low,ff_rc_high --samples 0 --out build/crossings/nominal
signoff sim signoff/studies/rccm_sky130_crossings.toml dc --corner ss_cold,ss_cold_low_vdd,ff_hot_low_vdd,ss_rc_low,ff_rc_high --samples 30 --out build/crossings/mismatch
```

## Results

The figures below come from one `make crossings` run on the layout with the mirror's source bus (the layout that first signed off on the R/C extraction). Every binding row is met at every crossing corner, so no crossing row goes on the pending list.

| Row | ss_cold | ss_cold_low_vdd | ff_hot_low_vdd | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|---|
| gain | 10.029 | 9.988 | 10.009 | 10.023 | 10.026 | 9.7 to 10.3 |
| gain_mc, mean + 3 sigma (%) | 4.92 | 4.50 | 3.70 | 3.77 | 4.98 | at most 6 |
| gain_mc, mean - 3 sigma (%) | -4.89 | -5.28 | -3.93 | -3.72 | -5.01 | |
| bw (MHz) | 8.11 | 8.09 | 6.44 | 6.30 | 8.30 | at least 5 |
| thd at 50 nA (dB) | -45.2 | -45.1 | -40.5 | -40.2 | -44.7 | at most -40 |
| thd at 500 nA, 5 uA and 10 uA, worst (dB) | -56.3 | -56.6 | -54.4 | -54.3 | -56.6 | at most -40 |
| rout (MOhm) | 687 | 276 | 997 | 2324 | 3909 | at least 1 |
| I_OUT/I_IN on the rout bench at 1 uA | 10.294 | 10.243 | 10.220 | 10.227 | 10.264 | 9.7 to 10.3 (the bench's own window) |
| compliance error (%) | 0.284 | 0.079 | 0.050 | 0.186 | 0.131 | at most 1 |
| compliance low edge (V) | 0.604 | 0.537 | 0.505 | 0.558 | 0.576 | at most 0.75 |
| iq (uA) | 1.006 | 0.908 | 1.009 | 1.006 | 1.013 | at most 3 (stretch) |
| noise (nA RMS) | 47.0 | 46.7 | 44.6 | 43.9 | 47.8 | at most 10 (stretch, missed) |

## What the runs show

The tightest place is the rout bench's own operating-point window at ss_cold. P5's standing current is largest there (the dark output reads 211 nA on the dc bench), so I_OUT/I_IN at 1 uA comes to 10.294, only 0.006 inside the 10.3 edge beyond which the bench reports no rout at all, while the rout figure itself reads 687 MOhm against the 1 MOhm row. The sizing engine must keep P5's current and this window in its margins at the cold slow corner too, and not only at fast_cold, where the sign-off's margin is 0.036.

Cold slow silicon at 1.62 V costs rout the most (276 MOhm), because N4 and P2 lose headroom, but it leaves the compliance edges with more room, since the window reaches down to 0.537 V. THD at 50 nA is worst at ss_rc_low, which is the sign-off's slow_hot with the passives moved, and the hot fast corner at 1.62 V comes second with -40.5 dB.

The two passive crossings reproduce slow_hot and fast_cold to the last printed digit. The res and cap settings select the kit's resistor and capacitor models, and the pixel uses neither. The wiring R and C come from one Magic extraction and are the same at every corner. So these two runs confirm the transistor corners but say nothing about the spread of the wiring itself. A hand estimate covers that instead. The whole effect of wire resistance on the gain is -0.035 to -0.039 % (the R/C sign-off against the schematic), and it scales with the resistance, so even twice the extracted resistance would leave the gain within 0.08 % of the schematic's. The wiring adds 92 fF over all nets, and the ac bench puts the input pole at 6.30 MHz at slow_hot with about 1.05 pF at IIN. Even if every femtofarad of that wiring sat on IIN, 30 % more of it would cost under 3 % of bandwidth, against the row's margin of 26 %.
