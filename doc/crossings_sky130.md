# Crossing runs of the SKY130 RCCM

The runs below are of the design with the regulated input branch (N5, N6, P6 and P7), which has since been removed (finding F16 in "Design review findings"). They have not yet been run again with the tracking bias, so their figures belong to the earlier sizes and not to the present sizes/sky130.json.

The sign-off holds the pixel at three corners, typical (tt, 27 C), slow_hot (ss, 85 C) and fast_cold (ff, -40 C), all at 1.8 V. Those pair slow devices with heat and fast devices with cold. Before the corners count as closed, we also run the pixel once where process, temperature and supply cross the other way, and where the passives sit at the opposite end from the transistors. These runs are outside CI. Every bench runs on the netlist extracted with wire resistance and capacitance, as in the sign-off.

## Corners

| Name | Process | Temperature (C) | VDD (V) | res, cap |
|---|---|---|---|---|
| ss_cold | ss | -40 | 1.8 | high |
| ss_cold_low_vdd | ss | -40 | 1.62 | high |
| ff_hot_low_vdd | ff | 85 | 1.62 | low |
| ss_rc_low | ss | 85 | 1.8 | low |
| ff_rc_high | ff | -40 | 1.8 | high |

The corners are defined in `signoff/studies/rccm_sky130_crossings.toml`, which takes the benches, the locked rows and our own rows from the sign-off's own files. `make crossings` runs every bench once at each corner with no mismatch, then the dc and thd benches with the sign-off's 30 seeds. The thd bench runs its seeds at its own default input of 50 nA, because mismatch samples set no input current:

```
signoff sim signoff/studies/rccm_sky130_crossings.toml ac compliance dc noise range rout startup step thd --corner ss_cold,ss_cold_low_vdd,ff_hot_low_vdd,ss_rc_low,ff_rc_high --samples 0 --out build/crossings/nominal
signoff sim signoff/studies/rccm_sky130_crossings.toml dc thd --corner ss_cold,ss_cold_low_vdd,ff_hot_low_vdd,ss_rc_low,ff_rc_high --samples 30 --out build/crossings/mismatch
```

## Results

The figures below come from one `make crossings` run on 2026-12-23 on the layout of the engine's sizes with the regulated input branch (unit 5 x 3 um, N3 = N6 = 4.6 / 1 um, one 1 x 15 um P5, see "Sizing engine"), after the range, step and start-up benches were added. Every binding row and every row of our own is met at every crossing corner, so no crossing row goes on the pending list.

| Row | ss_cold | ss_cold_low_vdd | ff_hot_low_vdd | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|---|
| gain | 10.041 | 10.041 | 10.044 | 10.046 | 10.042 | 9.7 to 10.3 |
| gain_mc, mean + 3 sigma (%) | 4.45 | 4.45 | 3.56 | 3.55 | 4.50 | -6 to 6 |
| gain_mc, mean - 3 sigma (%) | -4.34 | -4.34 | -3.23 | -3.18 | -4.39 | |
| bw (MHz) | 7.79 | 7.79 | 6.17 | 6.11 | 7.88 | at least 5 |
| thd at 50 nA (dB) | -43.7 | -43.7 | -40.8 | -41.1 | -43.8 | at most -40 |
| thd at 50 nA, worst of 30 seeds (dB) | -43.3 | -43.3 | -40.5 | -40.7 | -43.4 | at most -40 |
| thd at 500 nA, 5 uA and 10 uA, worst (dB) | -56.1 | -56.1 | -53.3 | -53.3 | -56.2 | at most -40 |
| rout (MOhm) | 5591 | 5170 | 5398 | 6227 | 5093 | at least 1 |
| I_OUT/I_IN on the rout bench at 1 uA | 10.225 | 10.225 | 10.234 | 10.244 | 10.226 | 9.7 to 10.3 (the bench's own window) |
| compliance error (%) | 0.0006 | 0.0006 | 0.0005 | 0.0011 | 0.0007 | at most 1 |
| compliance low edge (V) | 0.439 | 0.439 | 0.331 | 0.350 | 0.412 | at most 0.75 |
| iq (uA) | 0.562 | 0.559 | 0.560 | 0.563 | 0.565 | at most 3 (stretch) |
| noise (nA RMS) | 48.8 | 48.8 | 47.1 | 46.8 | 49.3 | at most 10 (stretch, missed) |
| gain_1u | 10.225 | 10.225 | 10.234 | 10.244 | 10.226 | 9.7 to 10.3 |
| gain_10u | 10.017 | 10.017 | 10.019 | 10.020 | 10.017 | 9.7 to 10.3 |
| peaking at 50 nA, 1, 5, 10 and 15 uA (dB) | 0 | 0 | 0 | 0 | 0 | at most 1 |
| overshoot (%) | 0.19 | 0.21 | 0.66 | 0.47 | 0.20 | at most 10 |
| settling of the rising edge to 1 % (us) | 0.08 | 0.08 | 0.105 | 0.105 | 0.08 | none |
| settling of the falling edge to 1 % (us) | 3.32 | 3.17 | 4.45 | 4.48 | 3.39 | none |
| startup | 10.041 | 10.041 | 10.044 | 10.046 | 10.042 | 9.7 to 10.3 |

## THD at 50 nA under mismatch

The sign-off holds thd at its nominal figures only, so the thd bench also ran with the sign-off's 30 seeds at slow_hot on the R/C extraction, outside CI (`signoff sim signoff/rccm_sky130.toml thd --corner slow_hot --samples 30`, on 2026-12-23). The 30 seeds gave -41.44 to -40.72 dB at 50 nA, a mean of -41.06 dB and a sigma of 0.16 dB, against -41.06 dB without mismatch. The worst seed stays 0.72 dB inside the row. The crossing run's own mismatch pass gives the same spread at ss_rc_low, which is slow_hot again for this pixel (see below), and -41.22 to -40.49 dB at ff_hot_low_vdd, the worst of all, 0.51 dB inside the row.

## What the runs show

The regulated input branch moved the tight places. The gain no longer shifts with the input current through N2's output conductance, so the rout bench's window at 1 uA reads 10.22 to 10.24 at every crossing corner, where the first layout's read up to 10.270 at ss_cold. What is left above 10 is P5's standing current, which on the 1 um wide P5 changes little from corner to corner.

THD at 50 nA is now tightest at the hot corners, slow_hot and ff_hot_low_vdd, where N1's weak-inversion gm at a given current is lowest. At 50 nA the input branch does not regulate (the engine puts its threshold at 0.09 to 0.13 uA), so the input node behaves as the paper's diode input with P5's current added. Cold slow silicon at 1.62 V no longer costs rout much (5170 MOhm), because N4 is now 80 um wide and V(X) sits lower.

The rows of our own hold with room at every crossing corner. gain_1u reads 10.225 to 10.244, 0.056 under its limit at the hot corners, and all of its distance from 10 is P5's share (note "The gain over the input range"). The ac response falls from its 1 kHz value at every corner and every input current from 50 nA to 15 uA, so none of the three loops shows peaking. The step overshoots most at the hot corners, by 0.66 % at ff_hot_low_vdd, and the falling edge settles there in 4.5 us, because the input pole at 50 nA is slowest in hot silicon. The gain 50 us after the supply ramp equals the dc bench's gain at 5 uA at every corner, 1.62 V included, so both regulators come up from 0 V.

The two passive crossings reproduce slow_hot and fast_cold to the last printed digit. The res and cap settings select the kit's resistor and capacitor models, and the pixel uses neither. The wiring R and C come from one Magic extraction and are the same at every corner. So these two runs confirm the transistor corners but say nothing about the spread of the wiring itself. A hand estimate covers that instead. The whole effect of wire resistance on the gain is -0.029 to -0.038 % on these sizes (`make check-extracted-gain`), and it scales with the resistance, so even twice the extracted resistance would leave the gain within 0.08 % of the schematic's. The extraction holds 124 fF of wiring over all nets (rccm.wiring_fF of the sign-off run). Even if all of it sat on IIN, 30 % more of it (37 fF) would cost about 2.6 % of bandwidth against the 1.40 pF that the engine predicts at IIN at slow_hot, while the bandwidth row has 22 % of margin there (6.11 MHz against 5 MHz).
