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

The figures below come from one `make crossings` run on 2026-12-23 on the layout of the engine's sizes (unit 1.5 x 3 um, three P5 devices in series, see "Sizing engine"). Every binding row is met at every crossing corner, so no crossing row goes on the pending list.

| Row | ss_cold | ss_cold_low_vdd | ff_hot_low_vdd | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|---|
| gain | 9.987 | 9.958 | 9.953 | 9.964 | 9.981 | 9.7 to 10.3 |
| gain_mc, mean + 3 sigma (%) | 4.58 | 4.27 | 3.24 | 3.21 | 4.71 | at most 6 |
| gain_mc, mean - 3 sigma (%) | -5.37 | -5.63 | -4.60 | -4.34 | -5.62 | |
| bw (MHz) | 7.41 | 7.40 | 5.86 | 5.61 | 7.73 | at least 5 |
| thd at 50 nA (dB) | -48.7 | -48.7 | -43.9 | -43.4 | -48.2 | at most -40 |
| thd at 500 nA, 5 uA and 10 uA, worst (dB) | -57.0 | -52.6 | -43.5 | -47.1 | -57.9 | at most -40 |
| rout (MOhm) | 1972 | 489 | 3502 | 6255 | 9028 | at least 1 |
| I_OUT/I_IN on the rout bench at 1 uA | 10.270 | 10.242 | 10.186 | 10.182 | 10.237 | 9.7 to 10.3 (the bench's own window) |
| compliance error (%) | 0.103 | 0.046 | 0.018 | 0.052 | 0.015 | at most 1 |
| compliance low edge (V) | 0.541 | 0.499 | 0.495 | 0.532 | 0.512 | at most 0.75 |
| iq (uA) | 1.016 | 0.953 | 1.015 | 1.012 | 1.020 | at most 3 (stretch) |
| noise (nA RMS) | 42.7 | 42.5 | 38.5 | 37.5 | 43.6 | at most 10 (stretch, missed) |

## What the runs show

The rout bench's own operating-point window is again tightest at ss_cold, where P5's standing current is largest. I_OUT/I_IN at 1 uA comes to 10.270 there, 0.030 inside the 10.3 edge. The first cut read 10.294 at the same corner. The engine holds this window at the three sign-off corners only, with 0.03 of margin, and its prediction of 10.255 at fast_cold sits 0.018 above the extracted 10.237, so the cold slow corner is covered by that margin rather than by a prediction of its own.

The hot fast corner at 1.62 V is the new tight place for THD at 10 uA (-43.5 dB). N4 carries 100 uA there with the least headroom, and the 3.5 dB that remain are still the least margin of any THD figure outside 50 nA. Cold slow silicon at 1.62 V costs rout the most (489 MOhm), because N4 and P2 lose headroom, but it leaves the compliance edges with more room.

The first cut, run the same way on its own layout, met every row as well. Its figures were within a few percent of these, except that its thd at 50 nA reached -40.2 dB at ss_rc_low and its window 10.294 at ss_cold.

The two passive crossings reproduce slow_hot and fast_cold to the last printed digit. The res and cap settings select the kit's resistor and capacitor models, and the pixel uses neither. The wiring R and C come from one Magic extraction and are the same at every corner. So these two runs confirm the transistor corners but say nothing about the spread of the wiring itself. A hand estimate covers that instead. The whole effect of wire resistance on the gain is -0.021 to -0.023 % on the engine's sizes (`make check-extracted-gain`), and it scales with the resistance, so even twice the extracted resistance would leave the gain within 0.05 % of the schematic's. On the first cut's layout the wiring added 92 fF over all nets. Even if every femtofarad of that sat on IIN, 30 % more of it (28 fF) would cost about 3.5 % of bandwidth with the 0.78 pF that the engine predicts at IIN at slow_hot, against the row's margin of 12 % (5.61 MHz at slow_hot).
