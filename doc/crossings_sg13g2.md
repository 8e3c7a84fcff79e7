# Crossing runs of the SG13G2 RCCM

The runs below are of the design with the regulated input branch (N5, N6, P6 and P7), which has since been removed (finding F16 in "Design review findings"). They have not yet been run again with the tracking bias, so their figures belong to the earlier sizes and not to the present sizes/sg13g2.json.

The SG13G2 pixel has no layout yet, so its crossing runs hold the schematic (netlist/sg13g2/rccm.spice). The sign-off corners are typical (tt, 27 C), slow_hot (ss, 85 C) and fast_cold (ff, -40 C), all at 1.2 V. These runs cross process, temperature and supply the other way, and put the passives at the opposite end from the transistors. They are outside CI.

## Corners

| Name | Process | Temperature (C) | VDD (V) | res, cap |
|---|---|---|---|---|
| ss_cold | ss | -40 | 1.2 | wcs |
| ss_cold_low_vdd | ss | -40 | 1.08 | wcs |
| ff_hot_low_vdd | ff | 85 | 1.08 | bcs |
| ss_rc_low | ss | 85 | 1.2 | bcs |
| ff_rc_high | ff | -40 | 1.2 | wcs |

The corners are defined in `signoff/studies/rccm_sg13g2_crossings.toml`, which takes the benches, the locked rows and our own rows from the sign-off's own files. `make crossings-sg13g2` runs every bench once at each corner, then the dc bench with the sign-off's 30 seeds:

```
signoff sim signoff/studies/rccm_sg13g2_crossings.toml ac compliance dc noise range rout startup step thd --schematic --corner ss_cold,ss_cold_low_vdd,ff_hot_low_vdd,ss_rc_low,ff_rc_high --samples 0 --out build/crossings-sg13g2/nominal
signoff sim signoff/studies/rccm_sg13g2_crossings.toml dc --schematic --corner ss_cold,ss_cold_low_vdd,ff_hot_low_vdd,ss_rc_low,ff_rc_high --samples 30 --out build/crossings-sg13g2/mismatch
```

## Results

The figures come from one `make crossings-sg13g2` run on 2026-12-23 on the engine's SG13G2 sizes (unit 6 x 2 um, N3 = N6 = 6.91 / 2 um, P5 of 12 devices of 1 x 8 um in series, see "Sizing engine"). Two binding rows miss, and both stand on signoff/pending as crossing rows.

| Row | ss_cold | ss_cold_low_vdd | ff_hot_low_vdd | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|---|
| gain | 10.050 | 10.049 | 9.887 | 10.027 | 10.046 | 9.7 to 10.3 |
| gain_mc, mean + 3 sigma (%) | 6.82 | 6.82 | 6.10 | 4.60 | 6.94 | -6 to 6 |
| gain_mc, mean - 3 sigma (%) | -5.89 | -5.89 | -7.58 | -3.99 | -6.08 | |
| bw (MHz) | 11.79 | 11.79 | 4.29 | 7.25 | 11.65 | at least 5 |
| thd, worst of 50 nA, 500 nA, 5 and 10 uA (dB) | -50.8 | -50.3 | -48.4 | -50.3 | -50.2 | at most -40 |
| rout (MOhm) | 231 | 211 | 15.3 | 87.3 | 230 | at least 1 |
| compliance error (%) | 0.008 | 0.007 | 0.193 | 0.049 | 0.009 | at most 1 |
| compliance low edge (V) | 0.233 | 0.235 | 0.255 | 0.150 | 0.163 | at most 0.75 |
| iq (uA) | 0.846 | 0.842 | 0.948 | 0.852 | 0.888 | at most 3 (stretch) |
| noise (nA RMS) | 39.4 | 39.4 | 104.8 | 43.0 | 39.0 | at most 10 (stretch, missed) |
| gain_1u | 10.261 | 10.261 | 10.205 | 10.256 | 10.248 | 9.7 to 10.3 |
| gain_10u | 10.023 | 10.022 | 9.752 | 9.967 | 10.020 | 9.7 to 10.3 |
| peaking at 50 nA, 1, 5, 10 and 15 uA (dB) | 0 | 0 | 0 | 0 | 0 | at most 1 |
| overshoot (%) | 0.001 | 0.048 | 0.033 | 0.83 | 0.014 | at most 10 |
| settling of the falling edge to 1 % (us) | 2.37 | 2.10 | 2.96 | 3.30 | 2.39 | none |
| startup | 10.050 | 10.049 | 9.887 | 10.027 | 10.046 | 9.7 to 10.3 |

## What the runs show

Hot fast silicon at 1.08 V is where the SG13G2 pixel runs out of room. The engine's window row predicted it. There the engine puts V(Y) at 0.070 V, 275 mV under the 0.345 V at which N1 and N2 stay saturated at 15 uA (note "Sizing engine", section SG13G2), so the mirror runs in triode. Its input conductance falls, the bandwidth drops to 4.29 MHz, rout falls to 15 MOhm, and the gain at 10 uA reaches 9.752, 0.05 inside its limit. The output noise more than doubles for the same reason. The lower edge of gain_mc reads -7.58 % there, because the mean gain itself has fallen 1.1 % under 10.

The cold corners miss gain_mc as fast_cold does on the sign-off (6.94 %), at 6.82 %. The unit's gm/I_D is highest in cold silicon, and it is the same unit whose fast_cold miss stands on the pending list as rccm_sg13g2:spec:gain_mc/schematic.

The two passive crossings reproduce slow_hot and fast_cold to the last printed digit. The pixel holds no resistor or capacitor of the kit, so the res and cap settings change nothing, and with no layout there is no wiring to spread.
