# The gain over the input range

The paper's input, N1 diode-connected ("Current Mode Read-out Circuit for Infrared Photodiode Applications in 0.35 um CMOS", Section 3, Figure 4), puts N1's drain on V_GS1(I_IN) while N2's drain sits on X, which the output regulation holds near V_GS3. The two drains then differ by a voltage that grows with the input current, and the mirror ratio moves with it through the devices' output conductance. Our input regulation (N5, N6, P6 and P7, see "ginpix-sizer architecture", section The block) holds N1's drain Y on X instead. This note sets the two inputs side by side on both kits, with the same sizes, so that the change can be judged by its figures.

## How the figures were made

`make input-study` (python -m ginpix.study) runs ngspice operating points of the sized block from `sizes/<kit>.json`, drawn one instance a finger as in the DC-loop tests of the engine, at the three locked corners and V_OUT midway between 0.75 V and VDD. For the paper's input it leaves N5, N6, P6 and P7 out and ties Y to IIN. It writes the page "Figures of the input-range study", which `make check-input-study` in CI makes again and compares line by line. The figures quoted here are from that page as made on 2026-12-23 from the committed sizes.

Two figures are held, and the run fails where either misses its bound of 0.3 %:

- the gain of our circuit at typical and 10 uA against the engine's DC loop: 10.023 against 10.024 on SKY130 (-0.002 %), 10.010 against 10.004 on SG13G2 (+0.055 %);
- the gain of our circuit at 1 uA against 10 (1 + I_P5 / I_IN), with P5's current read from the same operating point: within 0.001 % on SKY130 and 0.055 % on SG13G2 at every corner. At 1 uA Y sits on X, so the gain leaves 10 only by the standing current that P5 adds to the input: P5's 23 to 26 nA put the gain 2.3 to 2.6 % above 10. A P5 current wrong by a factor of 2 would miss the bound by a factor of 7 or more.

## I_OUT / I_IN

| Kit | Corner | Input | 50 nA | 0.5 uA | 1 uA | 2 uA | 5 uA | 10 uA | 15 uA |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| SKY130 | typical | regulated | 14.754 | 10.468 | 10.234 | 10.117 | 10.047 | 10.023 | 10.016 |
| SKY130 | typical | paper's | 14.754 | 10.412 | 10.159 | 10.029 | 9.943 | 9.904 | 9.882 |
| SKY130 | slow_hot | regulated | 14.833 | 10.475 | 10.238 | 10.119 | 10.047 | 10.024 | 10.016 |
| SKY130 | slow_hot | paper's | 14.835 | 10.420 | 10.162 | 10.027 | 9.936 | 9.889 | 9.856 |
| SKY130 | fast_cold | regulated | 14.631 | 10.456 | 10.228 | 10.114 | 10.046 | 10.023 | 10.015 |
| SKY130 | fast_cold | paper's | 14.631 | 10.398 | 10.152 | 10.025 | 9.945 | 9.912 | 9.896 |
| SG13G2 | typical | regulated | 15.717 | 10.514 | 10.254 | 10.124 | 10.044 | 10.010 | 9.987 |
| SG13G2 | typical | paper's | 15.593 | 10.140 | 9.701 | 9.425 | 9.205 | 9.042 | 8.858 |
| SG13G2 | slow_hot | regulated | 15.990 | 10.521 | 10.256 | 10.121 | 10.027 | 9.967 | 9.924 |
| SG13G2 | slow_hot | paper's | 15.946 | 10.036 | 9.560 | 9.243 | 8.878 | 8.410 | 7.961 |
| SG13G2 | fast_cold | regulated | 15.635 | 10.499 | 10.248 | 10.122 | 10.046 | 10.020 | 10.011 |
| SG13G2 | fast_cold | paper's | 15.364 | 10.213 | 9.804 | 9.545 | 9.340 | 9.252 | 9.211 |

The gain is read with P5's standing current left in, as the camera reads it. That current is what lifts every figure at the low end: at 50 nA it is about half of the input, and the gain of 14.6 to 16.0 is P5's share and not a fault of the mirror.

## V(Y) and V(X)

With our input, Y stays within 0.1 mV of X on SKY130 and within 2.2 mV on SG13G2 from 0.5 to 15 uA, at every corner (the page's tables of V(Y) and V(X)). With the paper's input, N1's drain is V(IIN), which rises from 0.56 V at 0.5 uA to 0.81 V at 15 uA at typical on SKY130 while X stays at 0.51 V; on SG13G2 it rises from 0.19 V to 0.38 V against an X of 0.15 V. At 50 nA the input branch is not regulating on either kit (below), and Y sits 23 to 42 mV under X.

## Where the input branch stops regulating

The input branch regulates while N6 carries at least 95 % of N3's current, the share that the engine's threshold uses. Below the threshold G5 rises to the pull-up's ceiling and N5 turns fully on, so the input becomes the paper's; the two rows at 50 nA differ by under 0.01 % on SKY130 and under 2 % on SG13G2 for that reason.

| Kit | Corner | ngspice (nA) | engine (nA) |
|---|---|---:|---:|
| SKY130 | typical | 118.9 | 112.8 |
| SKY130 | slow_hot | 126.1 | 128.4 |
| SKY130 | fast_cold | 108.6 | 94.7 |
| SG13G2 | typical | 86.8 | 101.9 |
| SG13G2 | slow_hot | 79.9 | 92.0 |
| SG13G2 | fast_cold | 97.9 | 119.8 |

The ngspice figure is a 12-step log bisection of operating points between 5 nA and 2 uA. Every figure sits inside the engine's band of 75 to 250 nA. The engine's figure is within 13 % of ngspice on SKY130 and reads 15 to 22 % high on SG13G2.

## What follows

- On SKY130 the paper's input would meet gain_1u and gain_10u as well: its gain falls from 10.15 to 10.16 at 1 uA to 9.89 to 9.91 at 10 uA, inside 9.7 to 10.3. The regulated input moves the 10 uA gain to 10.02 and holds Y on X, so that the gain over 1 to 15 uA moves only by P5's share. The sign-off rows gain_1u and gain_10u therefore do not tell the two inputs apart on SKY130.
- On SG13G2 the paper's input misses gain_10u at every corner (8.41 to 9.25) and gain_1u at slow_hot (9.56), and meets gain_1u at typical by 0.001 (9.701). The regulated input holds both: 10.25 to 10.26 at 1 uA and 9.97 to 10.02 at 10 uA. These figures are operating points of the sized block, not a sign-off: the SG13G2 schematic and its benches are later work, and both rows stand open on the pending list for SG13G2 until then.
- At 1 uA the gain of both kits is 10.23 to 10.26 against the rows' 10.3, all of it P5's share. The engine gives P5 the most current that the rout bench's window of 9.7 to 10.3 at 1 uA allows (note "Sizing engine", section Search), which is why gain_1u sits near its upper limit; a larger P5 would spend that margin.

## The rows on the SKY130 sign-off

The benches of the own rows ran in the sign-off of 2026-12-23 on the R/C extraction of the SKY130 layout (`signoff run signoff/rccm_sky130.toml`):

| Row | typical | slow_hot | fast_cold | Limit |
|---|---:|---:|---:|---|
| gain_1u | 10.233 | 10.244 | 10.226 | 9.7 to 10.3 |
| gain_10u | 10.019 | 10.020 | 10.017 | 9.7 to 10.3 |
| peaking, worst of 50 nA, 1, 5, 10 and 15 uA (dB) | 0 | 0 | 0 | at most 1 |
| overshoot (%) | 0.28 | 0.47 | 0.20 | at most 10 |
| startup | 10.044 | 10.046 | 10.042 | 9.7 to 10.3 |

The ac response falls from its 1 kHz value at every input current and corner, so the peaking is 0 dB. A step of I_IN from 50 nA to 10 uA and back overshoots by under 0.5 % of the step; the rising edge settles to within 1 % of its final value in 0.08 to 0.11 us, and the falling edge to within 1 % of its final value of about 0.74 uA in 3.4 to 4.5 us, because the input pole at 50 nA is about 30 times slower than at 5 uA. The gain 50 us after the supply ramp equals the dc bench's gain at 5 uA to four figures, so both regulators come up from 0 V.
