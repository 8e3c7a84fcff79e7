# ginpix-sizer

ginpix sizes the regulated cascode current mirror (RCCM) pixel amplifier of "Current Mode Read-out Circuit for Infrared Photodiode Applications in 0.35 um CMOS" (Section 3, Figure 4) for InGaAs short-wave infrared arrays that are flip-chip bonded onto a CMOS readout. The photodiode current I_IN flows into IIN, and the pixel sinks I_OUT = 10 I_IN from the column line at IOUT. The same topology is sized for SKY130 and IHP SG13G2, and every view of the block is made from one sizes file, sizes/<kit>.json.

N1 is diode-connected on IIN, as in the paper, and the ten N2 units share its gate, so N2 mirrors N1's current into node X. N4 cascodes N2 up to IOUT, and N3, with its gate on X and its drain on N4's gate (G4), holds V(X) at its own V_GS. In the paper N3 runs on a fixed bias, so V(X) stays put while V(IIN) = V_GS1 rises with the input current, and the mirror ratio moves with the difference through N2's output conductance.

We make N3's bias track the input instead. N8, drawn at N1's length and k times its width, shares N1's gate and sinks k (I_IN + I_P5) from the diode-connected P10. P11, drawn as P10, copies that current into G4 beside the small standing current I_B0 from P2 and P4. N3's current then grows with the input, and V_GS3 follows V_GS1 without a threshold. k is 0.2 on SKY130 and 0.1 on SG13G2. On SKY130 P11 leaves saturation above about 5 uA, so the copy falls short at the top of the range (0.79 to 0.82 of N8's current at 10 uA, a listed miss of tests/test_tracking.py), and the gain still moves only 2.0 to 2.2 % from 1 to 15 uA (note "Sizing engine").

P1 to P4 form a self-biased cascode mirror that takes I_REF from IBIAS. P5, a long pfet (or a chain of them) from VDD to IIN with its gate on IBIAS, feeds a standing current into IIN. It keeps THD at 50 nA under -40 dB and keeps N1 biased in the dark, at the price of a dark output of about ten times its own current, so the engine uses the least P5 that meets the thd row.

An earlier version regulated N1's drain with a second branch (N5, N6, P6 and P7). It was removed because it stopped regulating inside the thd row's range and cost mismatch on SG13G2 (findings F16 and F17 in "Design review findings").

The sizing engine, `ginpix size --kit K`, sizes the block for each kit from gm/ID tables of the kit's own devices and predicts every row of the specification at every corner. The first block through layout is the SKY130 pixel, drawn from the engine's sizes. Under doc/, the note "Sizing engine" describes the engine and holds its predictions beside the sign-off figures, and "The gain over the input range" sets the tracking bias beside the paper's fixed bias on both kits, with its figures on the page "Figures of the input-range study". "Device tables of SKY130 and SG13G2" describes the tables, and "Design review findings" lists the review findings with the test or run that covers each. "Crossing runs of the SKY130 RCCM" and "Crossing runs of the SG13G2 RCCM" hold the present sizes at the crossing corners, and "Input resistance" gives the resistance that the detector sees beside the engine's 1/gm1 and the paper's figure. The note "Sizing engine" also holds 300 seeds, the dark output at every corner and the loops at the edges of the input range. "First-cut sizes of the SKY130 RCCM" describes an earlier design, the hand sizing of the paper's fixed-bias input that came before the engine.

| Port | Direction | Description |
|---|---|---|
| IIN | input | photodiode anode, I_IN flows into the pin |
| IOUT | output | amplified current I_OUT = 10 I_IN, sunk from the column line |
| IBIAS | input | bias reference, the column sinks I_REF from this pin |
| VDD | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |
| VSS | ground | substrate and sources |

| Device | Role | D G S B |
|---|---|---|
| N1 | input mirror device, one unit, diode-connected | IIN IIN VSS VSS |
| N2 | output mirror device, ten units | X IIN VSS VSS |
| N3 | output regulating amplifier, at N1's length | G4 X VSS VSS |
| N4 | output cascode | IOUT G4 X VSS |
| N8 | tracking copy of N1, N1's length at k times its width | E IIN VSS VSS |
| P10 | tracking mirror, diode side | E E VDD VDD |
| P11 | tracking mirror, feeds N8's current into G4, drawn as P10 | G4 E VDD VDD |
| P1, P3 | bias mirror and cascode, reference side | A IBIAS VDD VDD, IBIAS IBIAS A VDD |
| P2, P4 | bias mirror and cascode, standing I_B0 into G4 | B IBIAS VDD VDD, G4 IBIAS B VDD |
| P5 | standing input current, one or more long pfets in series | IIN IBIAS VDD VDD |

## Set-up and use

```
make            # sizes both kits, renders and netlists both, lays out SKY130, prints the size tables
make test       # tests, the whole sign-off of the SKY130 pixel and the schematic sign-off of the SG13G2
                # pixel, each with the engine's predictions held against it, the extracted-gain match,
                # the noise prediction, the hand checks, the input-range study of both kits, the rebuilt
                # device tables of both kits and their check against ngspice, both kits sized afresh
                # and compared with the committed sizes, CACE on both kits held against the sign-off,
                # the Verilog-A model held against the transistors, and both datasheets made again
                # and compared with the committed ones
```

`make` builds a virtual environment in .venv with the `ginpix` package (numpy, scipy, sympy, jinja2, pyyaml, matplotlib and cace 2.13.0, and pytest for the tests). Other targets are `make render` (xschem schematic and symbol of both kits from the sizes), `make netlist` (netlist/<kit>/rccm.spice, netlisted from that schematic by xschem), `make benches` (every bench of xschem/benches/ netlisted for both kits under build/benches/<kit>/, with the SG13G2 kit's .spiceinit beside its decks), `make layout` (build/gds/rccm.gds and build/lef/rccm.lef from the Magic script), `make lef` (copies the built LEF over the committed one), `make check-layout`, `make check-extracted-gain`, `make handcheck` (bw, rout, thd at 50 nA, noise, the input resistance at 5 uA, the settling of the step's falling edge and the rise after the start-up from dark against hand relations, on the schematic), `make tables` (the device tables of both kits, written over the committed ones), `make check-tables` (the tables rebuilt under build/ and compared with the committed ones), `make opcheck` (the tables against ngspice operating points and the Pelgrom fits against 30-pair Monte Carlo), `make size` (sizes/<kit>.json of both kits from the engine, written over the committed ones), `make check-sizes` (both kits sized again under build/ and compared), `make check-noise-prediction` (the engine's noise prediction against the noise bench on the schematic), `make input-study` (the page "Figures of the input-range study" of both kits, written over the committed one), `make check-input-study` (that page made again under build/, its two held figures checked and the page compared with the committed one), `make input-resistance` (the page "Input resistance" from the last sign-off runs of both kits, written over the committed one) `make check-input-resistance` (that page made again under build/, every point held within 10 % of the engine and the page compared with the committed one), `make cace` (CACE on both kits, held against the sign-off, below), `make model` (va/<kit>/rccm.lib from the sizes, written over the committed files, and va/rccm.va compiled by OpenVAF into build/model/rccm.osdi), `make check-model` (the model against the transistors, below), `make datasheet` (doc/datasheet_sky130.md and doc/datasheet_sg13g2.md with their plots, written over the committed ones) and `make check-datasheet` (both pages made again under build/ and compared with the committed ones but for their dates). Eight targets run studies outside CI: `make char` (the first-cut note's operating points and bare-mirror Monte Carlo), `make crossings` (every bench at the SKY130 crossing corners on the R/C extraction), `make crossings-sg13g2` (every bench at the SG13G2 crossing corners on the schematic), `make extraction-study` (the dc bench on the schematic and on the capacitance-only extraction), `make mc-long` (the dc bench with 300 seeds at the sign-off corners, on the SKY130 extraction and the SG13G2 schematic), `make edges` (the step bench from 50 nA to 1 uA and from 1 to 15 uA, and the start-up bench at 50 nA, from I_IN = 0 and with I_REF before VDD, on both kits), `make benchmark-tables` and `make benchmark-size`. `.ci/run` is what CI runs.

## Device tables

The sizing engine reads each kit's transistors from gm/ID tables under tables/<kit>/, which `ginpix tables --kit K` builds from its own ngspice sweeps. There is one CSV file for each device and corner, over L, V_GS, V_DS and V_SB at W = 1 um, with I_D, gm, gds, gmb, V_th, the gate and drain capacitances and a thermal and flicker fit of the drain noise. widths.csv maps the 1 um table onto other widths, and mismatch.csv and pelgrom.csv hold the Pelgrom coefficients fitted from 100-pair Monte Carlo decks at the three corners of the specification. ss at -40 C and ff at 85 C have tables too. They were added for the window check of the earlier input branch. The engine's search reads only the three corners of the specification, and scripts/dark_output.py reads the other two for the dark output at the crossing corners (note "Sizing engine"). ginpix/tables.py interpolates in the tables and finds V_GS at a given gm/I_D or current. The note "Device tables of SKY130 and SG13G2" describes the sweeps and the check against ngspice, and lists where the tables miss. They miss on the gate capacitance of a wide SKY130 nfet and on the SKY130 Pelgrom fit, and both misses are on signoff/pending. `make benchmark-tables` on 2026-12-23, on this machine with 8 cores and 8 jobs, built the SKY130 tables in 94.6 s at a peak of 1327 MB and the SG13G2 tables in 40.4 s at 600 MB, with 26 model loads for each kit. The tables have not changed since that build.

## Sizing engine

`ginpix size --kit K` solves the block's DC loop from the tables, with the tracking mirror, at every corner and input current. From the solution it builds a small-signal model that holds both loops (X to G4, and IIN through E to G4) and every device's capacitances, and it predicts every row at every corner: the gain at 5 uA and over the input range, gain_mc from the Pelgrom fits, bw, peaking at the nine points of the peaking row, the overshoot of a linear step, THD at the twelve points of the thd row from the input node's own dynamics, rout, the compliance edges, iq, noise and the layout's bounding box. The search visits the bias stack, P10 and P11, N4 and the mirror unit with k in turn, twice over. For each candidate N3 is drawn at N1's length and then widened until the mean gain of the three corners at 5 uA is 10, and P5 is the option with the least current that keeps THD at 50 nA and slow_hot under -41 dB. The engine keeps the smallest design that meets every binding row with margin and writes sizes/K.json with each device's W, L, fingers and unit count, I_REF, I_B0 and k, every predicted figure with the quantities it came from, the gain over the input range with the tracking bias and with the paper's fixed bias (k = 0), the margin of every row at every corner and the limiting row. The note "Sizing engine" describes the predictions, the search and the results on both kits.

On SKY130 the engine chose a 3 x 3.5 um unit with k = 0.2 and N3 1.56 um wide (`ginpix size`, 2026-12-23). The sign-off run of 2026-12-23 on the R/C extraction of those sizes met every binding row and every row of our own, with the gain at 9.996 to 9.999, gain_mc edges of -4.15 and +4.18 % at fast_cold, bw 5.33 MHz at slow_hot and THD at worst -40.95 dB (50 nA, slow_hot). The engine's tightest row is bw at slow_hot, predicted at 5.45 MHz against our 5.5 MHz target. On SG13G2 it chose a 4 x 3 um unit with k = 0.1 and N3 0.46 um wide. The SG13G2 schematic sign-off of 2026-12-23 met every row there, with gain_mc edges of -5.01 and +5.04 % at fast_cold and bw 5.81 MHz at slow_hot. The engine predicts gain_mc at 5.36 % there, inside the 6 % limit but short of our 4.5 % target, and names it the limiting row. The sizing runs of 2026-12-23 took 208.6 s for SKY130 and 316.6 s for SG13G2 on this machine with 8 cores, one process a kit (the logs of `ginpix size`). `make benchmark-size` has not been run on the present engine, so no peak memory is given.

## Tools

The project needs these tools on PATH, with the SKY130 and IHP SG13G2 PDKs under PDK_ROOT (default /opt/pdk):

| Tool | Used for |
|---|---|
| xschem | netlisting the schematic and the testbenches |
| ngspice | every simulation |
| Magic | drawing the layout, GDS and LEF |
| KLayout (Python module, through PYTHON_EXE) | the layout check |
| netgen | LVS, called by `signoff` |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches over corners and mismatch, the faults |
| OpenVAF | compiling the Verilog-A model |
| CACE 2.13.0 (Python package `cace`, installed by `make venv`) | the characterisation datasheets cace/<kit>/rccm.yaml, run on the same benches |
| Python 3.11, make, patch | the package, the build and the fault patches |

`signoff run` ends with a verdict on its last line, and only a last line of SIGNOFF PASS is signed off.

## Benches and rows

The benches are drawn once in xschem/benches/ and netlisted for the kit by `make benches`, and each prints its figures as "name = number". dc (the gain at 5 uA, the quiescent current and the dark output), ac (the bandwidth at 5 uA, the peaking at the DC input current iin, and rin_kohm, the resistance that the detector sees at IIN at 1 kHz), thd, rout, compliance and noise serve the specification's rows. The gain_mc row is held on the dc bench at 5 uA only, and the mismatch spread of the gain grows as the input current falls, so that on SKY130, in runs outside CI, it passes 6 % at 1 uA at typical and fast_cold, where no row holds it. The thd row is held at twelve points, 50, 70, 100, 130, 160, 200, 300 and 500 nA and 1, 2, 5 and 10 uA, because the specification asks for every DC input in that range.

Five rows of our own stand in the locked limits files (signoff/rccm_sky130.limits.toml and signoff/rccm_sg13g2.limits.toml) beside the specification's rows, with the reason for each limit in its `about`. A camera needs the same gain at every photocurrent, and a pixel that rings or fails to start is no pixel. The rows are:

| Row | Bench | Limit |
|---|---|---|
| gain_1u, gain_10u | range: I_OUT/I_IN at 1 and 10 uA, dark current left in | 9.7 to 10.3 |
| peaking | ac: rise of I_OUT/I_IN above its 1 kHz value at 50, 100, 200 and 500 nA and 1, 2, 5, 10 and 15 uA | at most 1 dB |
| overshoot | step: I_IN from 50 nA to 10 uA and back with 10 ns edges, the larger overshoot of the two edges | at most 10 % |
| startup | startup: VDD and I_REF ramp from 0 in 10 us with I_IN = 5 uA, the gain 50 us later | 9.7 to 10.3 |

The step bench writes its waveform, and ginpix/step.py, run by signoff after each run, prints the overshoot of each edge and the larger of the two, and the settling time of each edge to within 1 % of its final value. Its levels are the parameters step_low and step_high, 50 nA and 10 uA unless a run sets them. The start-up bench also prints startup_err_pct, I_OUT 50 us after the ramp against the operating point of the same sources, and takes iin_start (5 uA unless set), iin_late = 1 (I_IN = 0 until 20 us) and iref_early = 1 (I_REF before VDD); ginpix/startup.py prints t90_us, the time from I_IN's step until I_OUT reaches 90 % of its final value.

`signoff run signoff/rccm_sky130.toml` judges what has just been built, on the netlist extracted with wire resistance and capacitance. SIGNOFF OPEN means that everything that failed stands on signoff/pending with its reason, and `make pending` prints that list. The run of 2026-12-23 on the engine's sizes ended SIGNOFF PASS rccm_sky130 with faults 9 of 9. Its figures beside the engine's are in the note "Sizing engine". The stretch rows noise (38.6 to 42.3 nA RMS against 10 nA) and area (1214.5 against 300 um2) were missed there, and both stand on signoff/pending.

The benches are the same for SG13G2, netlisted against xschem/sg13g2/rccm.sym, and signoff/rccm_sg13g2.toml holds them to the SG13G2 rows. Until the SG13G2 layout exists, that configuration has `layout = ""`, so every row is judged on the schematic (the items ROW/schematic) and stays on signoff/pending until it is met after extraction. The runs of 2026-12-23 met every ROW/schematic item and ended SIGNOFF OPEN, because the rows still wait for the layout.

`ginpix predict --kit K --values build/signoff/rccm_K/spec/values.csv` holds every prediction of sizes/K.json against the run's figure at the same corner: the gain, gain_1u and gain_10u within 2 %, peaking within 0.5 dB at each of its nine points, and every other row within 25 % (THD as a ratio). overshoot is predicted only from the linear model and startup not at all, so neither is held, and the check says so on its second line. It prints a line for each row and corner, says which netlist the figures came from (the R/C extraction for SKY130, the schematic for SG13G2), and fails on a miss that is not listed as predict:K:ROW on signoff/pending, on a listed row under which nothing misses, and on a figure that the run does not hold.

## CACE and the datasheets

The client characterises blocks with CACE, so each kit has a CACE datasheet, cace/sky130/rccm.yaml and cace/sg13g2/rccm.yaml. `ginpix cace --kit K` writes it from sizes/K.json (I_REF) and the locked limits file, so every limit is the specification's own, and CI fails when the committed file differs from a fresh one. The same command makes CACE's testbench templates under build/cace/K/templates/ from the benches in xschem/benches/. Each template is the bench's schematic with one more code block, which loads the corner's models, VDD and temperature from build/cace/K/corners/, sets the mismatch seed and I_REF from CACE's conditions and includes CACE's netlist of the block. CACE reads one line of figures from each run, so every figure that the bench prints is also written to CACE's data file. The step bench's figures come from cace/scripts/step.py, which reads the run's step.txt with ginpix/step.py, and gain_mc's two edges, mean - 3 sigma and mean + 3 sigma over the 30 seeds of a corner, from cace/scripts/mismatch.py. Stretch rows are marked in the datasheet so that CACE prints them and never fails them. The SG13G2 datasheet names ihp-sg13g2 as its PDK, which CACE exports as PDK, and CACE places the kit's .spiceinit beside every SG13G2 deck.

| CACE parameter | Rows | Bench | Points at each corner |
|---|---|---|---|
| gain, iq | gain, iq | dc | 5 uA, and 0 for iq |
| gain_mc | gain_mc | dc | 5 uA, seeds 1 to 30, both edges |
| bw, peaking | bw, peaking | ac | 5 uA, and the peaking row's nine points |
| thd | thd | thd | 50 nA, 500 nA, 5 uA and 10 uA |
| rout, compliance, noise | rout, compliance, compliance_low, noise | rout, compliance, noise | as the bench |
| range | gain_1u, gain_10u | range | 1 and 10 uA |
| overshoot, startup | overshoot, startup | step, startup | as the bench |

`make cace` runs CACE on the schematic of both kits and on CACE's own R/C extraction of the SKY130 layout (Magic with extresist, from build/gds/rccm.gds). It then holds every figure against the sign-off's figure of the same bench, corner and netlist with ginpix/cacecheck.py, the gain rows (gain, gain_1u, gain_10u, startup) within 0.5 % and every other figure within 5 %. The SG13G2 schematic and the SKY130 extraction are held against the sign-off runs that `make test` has just made, and the SKY130 schematic against `signoff sim` of the same benches on the schematic. Each line of the check names the tool that made the row's figure. A row for which CACE gives no figure is printed as a miss with `signoff sim` named as the only source, and it fails the check unless it stands on signoff/pending as tests:cace:KIT:NETLIST:ROW. The report goes to build/cace/K/report.json.

In the run of `make cace` on 2026-12-23 CACE ran every row on both kits. On the two schematics every figure agreed with the sign-off's within 0.16 %, which is the rounding of CACE's summary, and gain_mc's edges came out the same because both use the seeds 1 to 30. On the SKY130 extraction 12 of 14 rows were held, and the largest difference among their points was 1.35 % (thd at 10 uA and fast_cold). compliance (0.0043 against 0.0057 % at fast_cold) and overshoot (0.0008 against 0.0031 % at slow_hot) were not held. Both figures are thousandths of their limits and move with how the two extractions split the wiring, and both stand on signoff/pending. CACE's extraction holds about 4,400 resistors, so its runs take about 9 minutes of the 20 that `make cace` takes on this machine.

`ginpix datasheet --kit K` writes doc/datasheet_K.md and its plots under doc/datasheet_K/ from measured figures only. The page describes the block, its ports, sizes and corners, and gives every row with its limit, its worst figure and where it falls, its margin, the netlist and, beside it, CACE's worst figure and how many of its points were held. A row with no figure is printed as not measured. The plots (the gain over the input range, the AC response, the compliance curve and the output noise spectrum) are drawn from the data files that the range, ac, compliance and noise benches write into each run folder (range.txt, ac.txt, compliance.txt and noise.txt). `make test` makes both pages again under build/datasheet/ and fails if they differ from the committed ones in anything but their date stamps.

## Verilog-A model

A system designer simulates a column of pixels with a behavioural model, va/rccm.va, rather than with transistors. It has the block's five ports. IIN is N1 as a linear conductance (gm1 + gds1 at 5 uA) with the capacitance at IIN beside the detector's, which sets the input pole, and P5's standing current flows into it from VDD. Its input pole is that of 5 uA at every input current. Below 5 uA the transistors' pole falls with the current, so the model responds faster than the pixel there. IOUT carries N1's current times the mirror ratio, which is interpolated in ln(I) between eight points, plus the output conductance about the mid V_OUT. Below the compliance edge vlow the output falls away as 1 - exp(-ln(100) V_OUT / vlow), so it is exactly 1 % short at vlow. IBIAS is a resistor to VDD that takes I_REF at the engine's V(IBIAS).

`ginpix model --kit K --write` writes va/K/rccm.lib, one section a corner, from the engine's figures in sizes/K.json. C_in is that of the bw prediction, with the bench's 0.5 pF detector taken out, and the conductance is 2 pi C_in times the engine's input pole. The ratio points are the engine's gain over the input range at 50 nA to 15 uA, divided out by the standing current, and its dark output at I_IN = 0. rout and the compliance edge are the engine's rout and compliance_low. The model is therefore made from the engine's figures alone and never from a run of the benches. `make check-model` (ginpix/model.py) runs the dc, ac, compliance and range decks on the model at the three corners, each in its own folder with the compiled model loaded in its .spiceinit, and holds the figures against the sign-off run just made (the R/C extraction on SKY130, the schematic on SG13G2). The gains at 5, 1 and 10 uA must agree within 0.5 %, f-3dB at 5 uA and the dark output within 10 %, and the compliance edge within 50 mV. tests/test_model.py also holds the model's own gain, dark output, f-3dB and compliance edge at typical against its parameters worked by hand.

In the run of `make check-model` on 2026-12-24 all 18 figures of each kit were held. The gains agreed within 0.05 %. f-3dB at 5 uA was 1.0 to 1.3 % high on SKY130 and 4.8 to 5.1 % low on SG13G2, where the engine's input pole sits below the schematic's f-3dB. The dark output read 4.5 to 6.7 % high on SG13G2, as the engine's does. Both datasheets list the model's figures beside the transistors'.

## Layout

The SKY130 layout is a Magic Tcl script, mag/sky130/rccm.tcl, that reads sizes/sky130.json. N1 and the ten N2 units form one row with N1 in the middle and a dummy at each end, inside a p-tap guard ring. N1's gate contact sits under its own drain column, which carries IIN. N4, N3 and N8 sit in that order in a second p-tap ring, with N3 and N8 side by side and each gate pad on the device's left. P10, P11, P1, P3, P2, P4 and P5 sit in that order in an n-well with an n-tap ring. P10 and P11 come first with a gate bar of their own on E, which keeps it apart from the IBIAS bar of P1 to P4 that runs on into P5, and P5's devices are folded into lines under one gate. A channel of metal2 tracks between the two rows carries the nets, and every port is labelled on metal in the top cell. The sources of N1 and the N2 units land on a wide metal1 bus under the row, which meets the VSS track only at N1's source column. N2 carries ten times N1's current, so a rail fed from one end would move the ratio by its own drop (0.9 to 1.2 % on the first layout, as the fault source_bus_removed shows). `make check-extracted-gain` holds the gain on the R/C extraction within 0.3 % of the schematic's at every corner. layout/check_layout.py reads the GDS and confirms N1 at the centroid of the row, a dummy at each end and an unbroken guard ring around it, and it leaves N8, whose drain is on a net of its own, out of the mirror. The bounding box measured 1214.5 um2 in the sign-off run of 2026-12-23, against the stretch row's 300 um2.
