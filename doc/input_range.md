# The gain over the input range

N1 is diode-connected on IIN, so its drain sits on V_GS1(I_IN), while the output loop holds N2's drain X at V_GS3. With the paper's fixed bias ("Current Mode Read-out Circuit for Infrared Photodiode Applications in 0.35 um CMOS", Section 3, Figure 4) N3 carries a constant I_B, so V(X) stays put while V(IIN) rises with the input current, and the mirror ratio moves with the difference through N2's output conductance. The tracking bias ("ginpix-sizer architecture", section The block) adds a copy of k I_IN to N3's current through N8 and the P10/P11 mirror, so that V_GS3 follows V_GS1. This note sets the two biases side by side on both kits with the same sizes.

## How the figures were made

`make input-study` (python -m ginpix.study) runs ngspice operating points of the committed sizes of both kits (the engine's sizes of 2026-12-23, k = 0.2 on SKY130 and 0.1 on SG13G2), drawn one instance a finger, at the three locked corners and V_OUT midway between 0.75 V and VDD. For the fixed bias it leaves N8, P10 and P11 out, so that N3 runs on I_B0 alone (k = 0). It writes the page "Figures of the input-range study", which `make check-input-study` makes again and compares line by line. Every figure below is from that page as made on 2026-12-23. The schematic benches and the sign-off were not run for this note.

Two figures are held to 0.3 %, and the run fails where either misses:

| Held figure | SKY130 | SG13G2 |
|---|---|---|
| gain at typical and 10 uA against the engine's DC loop | 9.9701 against 9.9664 (+0.037 %) | 9.9701 against 9.9689 (+0.012 %) |
| gain at 1 uA against 10 (1 + I_P5 / I_IN) exp(lambda (V(X) - V(IIN))), at each corner | within 0.001 % | within 0.003 % |

In the hand figure lambda is the mean of gds / I_D of N1 at V(IIN) and of N2 at V(X), both read from the same operating point, so the exponent is the trapezoid rule for N2's rise in current between the two drain voltages. At 1 uA P5's share of the input is 1.7 to 1.8 % on SKY130 and 0.4 to 0.5 % on SG13G2, and the exponent moves the gain by -0.2 % on SKY130 and by +1.0 % on SG13G2. A P5 current wrong by a fifth on SKY130, or a lambda wrong by a third on SG13G2, would miss the bound.

## I_OUT / I_IN

| Kit | Corner | Bias | 50 nA | 0.5 uA | 1 uA | 2 uA | 5 uA | 10 uA | 15 uA |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| SKY130 | typical | tracking | 13.625 | 10.347 | 10.158 | 10.062 | 10.000 | 9.970 | 9.948 |
| SKY130 | typical | fixed | 13.618 | 10.326 | 10.130 | 10.026 | 9.951 | 9.908 | 9.878 |
| SKY130 | slow_hot | tracking | 13.681 | 10.349 | 10.158 | 10.060 | 9.997 | 9.963 | 9.936 |
| SKY130 | slow_hot | fixed | 13.674 | 10.329 | 10.130 | 10.023 | 9.942 | 9.886 | 9.836 |
| SKY130 | fast_cold | tracking | 13.544 | 10.341 | 10.156 | 10.062 | 10.002 | 9.975 | 9.956 |
| SKY130 | fast_cold | fixed | 13.536 | 10.320 | 10.128 | 10.026 | 9.957 | 9.923 | 9.903 |
| SG13G2 | typical | tracking | 11.652 | 10.275 | 10.139 | 10.056 | 9.995 | 9.970 | 9.959 |
| SG13G2 | typical | fixed | 11.589 | 9.995 | 9.766 | 9.600 | 9.452 | 9.318 | 9.115 |
| SG13G2 | slow_hot | tracking | 11.866 | 10.286 | 10.134 | 10.045 | 9.985 | 9.962 | 9.945 |
| SG13G2 | slow_hot | fixed | 11.801 | 9.993 | 9.741 | 9.561 | 9.361 | 8.997 | 8.539 |
| SG13G2 | fast_cold | tracking | 11.564 | 10.277 | 10.153 | 10.073 | 10.010 | 9.981 | 9.970 |
| SG13G2 | fast_cold | fixed | 11.503 | 10.015 | 9.808 | 9.651 | 9.510 | 9.435 | 9.388 |

The gain is read with P5's standing current left in, as the camera reads it. That current lifts every figure at the low end. On SKY130 it is about a third of 50 nA, and the gain of 13.5 to 13.7 there is mostly its share. On SG13G2 it is 9 % of 50 nA, and V(X) sits 59 to 89 mV above V(IIN) there, which adds 6 to 9 % through N2's gds / I_D of about 1 per volt at that current.

## V(X) against V(IIN)

With the tracking bias on SG13G2, V(X) stays within 34 mV of V(IIN) from 0.5 to 15 uA at every corner. With the fixed bias it falls to 209 to 316 mV under V(IIN) at 15 uA. N2's gds / I_D is 0.2 to 0.7 per volt at these lengths and rises past 1 per volt at typical and slow_hot as V(X) nears N2's saturation voltage, so the gain falls 4 to 12 % between 1 and 15 uA.

On SKY130 V(X) falls 167 to 245 mV under V(IIN) at 15 uA even with the tracking bias, for two reasons. The engine draws N3 2.6 times as wide as k times N1's aspect ratio, which centres the gain at 5 uA against P5's share, and P11 leaves saturation above about 5 uA (at 15 uA and typical it passes 1.62 uA of N8's 2.54 uA with 0.15 V across it). N2's gds / I_D is small there (0.04 to 0.09 per volt from 5 uA up), so the gain still moves by only 2.0 to 2.2 % from 1 to 15 uA, against 2.2 to 2.9 % with the fixed bias.

## What follows

- The tracking bias holds gain_1u and gain_10u (9.7 to 10.3) on both kits at every corner, at 10.13 to 10.16 and 9.96 to 9.98.
- On SG13G2 the fixed bias misses gain_10u at every corner (9.00 to 9.44) and meets gain_1u by 0.04 at slow_hot. The tracking bias is what keeps the SG13G2 mirror inside both rows.
- On SKY130 the fixed bias would meet both rows (10.13 at 1 uA, 9.89 to 9.92 at 10 uA), so the two rows do not tell the biases apart there.
- The engine's DC loop reads the fixed-bias gain low against these operating points where N2's V_DS sits far under V(IIN), by up to 1.4 % on SG13G2 and 1.1 % on SKY130 (both at slow_hot and 15 uA). The engine prints that gain beside the tracking bias and does not size with it, and the DC-loop tests list these cases as misses.
