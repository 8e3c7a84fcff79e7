# ginpix-sizer

ginpix sizes the regulated cascode current mirror (RCCM) pixel amplifier of "Current Mode Read-out Circuit for Infrared Photodiode Applications in 0.35 um CMOS" (Section 3, Figure 4) for InGaAs short-wave infrared arrays that are flip-chip bonded onto a CMOS readout. The photodiode current I_IN flows into IIN, and the pixel sinks I_OUT = 10 I_IN from the column line at IOUT. The same topology is sized for SKY130 and IHP SG13G2, and every view of the block is made from one sizes file, sizes/<kit>.json.

N1 and N2, ten units of the same device, share their gates on IIN, and N2 mirrors N1's current into node X. N4 cascodes N2 up to IOUT, and N3 regulates N4's gate (G4) so that X sits at N3's V_GS. The input side is regulated the same way. N5 sits between IIN and N1's drain (node Y), and N6, drawn as N3, drives N5's gate (G5) so that Y sits at N6's V_GS, which is V(X). N1 and N2 then run at the same V_DS at every input current where the input branch regulates, and the gain no longer leans on the mirror's output conductance. P1 to P4 form a self-biased cascode mirror that copies I_REF into N3 as I_B, and P6 and P7, drawn as P2 and P4, give N6 the same current. P5, a long pfet from VDD with its gate on IBIAS, feeds a standing current into IIN (about 24 nA predicted for the SKY130 sizes). It keeps THD at 50 nA under -40 dB at the price of a dark output offset of ten times that current.

Below about 0.1 uA the input branch stops regulating. G5 rises to VDD, N5 is fully on and the input behaves as the paper's diode-connected N1. The engine places that threshold between the swings of the thd bench at 50 nA and at 500 nA, because a 10 kHz input that crosses it distorts while G5 slews.

The sizing engine, `ginpix size --kit K`, sizes the block for each kit from gm/ID tables of the kit's own devices and predicts every row of the specification at every corner. The first block through layout is the SKY130 pixel, drawn from the engine's sizes. Under doc/, the note "Sizing engine" describes the engine and holds its predictions beside the sign-off figures, "First-cut sizes of the SKY130 RCCM" gives the hand sizing that came before it, "Crossing runs of the SKY130 RCCM" and "Crossing runs of the SG13G2 RCCM" hold the pixel at the crossing corners, "The gain over the input range" sets our regulated input beside the paper's diode input on both kits, and "Design review findings" lists the review findings with the test or run that covers each.

| Port | Direction | Description |
|---|---|---|
| IIN | input | photodiode anode, I_IN flows into the pin |
| IOUT | output | amplified current I_OUT = 10 I_IN, sunk from the column line |
| IBIAS | input | bias reference, the column sinks I_REF from this pin |
| VDD | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |
| VSS | ground | substrate and sources |

| Device | Role | D G S B |
|---|---|---|
| N1 | input mirror device, one unit | Y IIN VSS VSS |
| N2 | output mirror device, ten units | X IIN VSS VSS |
| N3 | output regulating amplifier | G4 X VSS VSS |
| N4 | output cascode | IOUT G4 X VSS |
| N5 | input cascode | IIN G5 Y VSS |
| N6 | input regulating amplifier, drawn as N3 | G5 Y VSS VSS |
| P1, P3 | bias mirror and cascode, reference side | A IBIAS VDD VDD, IBIAS IBIAS A VDD |
| P2, P4 | bias mirror and cascode, output side | B IBIAS VDD VDD, G4 IBIAS B VDD |
| P6, P7 | bias mirror and cascode, input side, drawn as P2 and P4 | C IBIAS VDD VDD, G5 IBIAS C VDD |
| P5 | standing input current, one or more long pfets in series | IIN IBIAS VDD VDD |

## Set-up and use

```
make            # sizes both kits, renders and netlists both, lays out SKY130, prints the size tables
make test       # tests, the whole sign-off of the SKY130 pixel and the schematic sign-off of the SG13G2
                # pixel, each with the engine's predictions held against it, the extracted-gain match,
                # the noise prediction, the hand checks, the input-range study of both kits, the rebuilt
                # device tables of both kits and their check against ngspice, and both kits sized afresh
                # and compared with the committed sizes
```

`make` builds a virtual environment in .venv with the `ginpix` package (numpy, scipy, sympy, jinja2, and pytest for the tests). Other targets are `make render` (xschem schematic and symbol of both kits from the sizes), `make netlist` (netlist/<kit>/rccm.spice, netlisted from that schematic by xschem), `make benches` (every bench of xschem/benches/ netlisted for both kits under build/benches/<kit>/, with the SG13G2 kit's .spiceinit beside its decks), `make layout` (build/gds/rccm.gds and build/lef/rccm.lef from the Magic script), `make lef` (copies the built LEF over the committed one), `make check-layout`, `make check-extracted-gain`, `make handcheck` (bw, rout, thd at 50 nA and noise of the benches against hand relations, on the schematic), `make tables` (the device tables of both kits, written over the committed ones), `make check-tables` (the tables rebuilt under build/ and compared with the committed ones), `make opcheck` (the tables against ngspice operating points and the Pelgrom fits against 30-pair Monte Carlo), `make size` (sizes/<kit>.json of both kits from the engine, written over the committed ones), `make check-sizes` (both kits sized again under build/ and compared), `make check-noise-prediction` (the engine's noise prediction against the noise bench on the schematic), `make input-study` (the page "Figures of the input-range study" of both kits, written over the committed one) and `make check-input-study` (that page made again under build/, its two held figures checked and the page compared with the committed one). Seven targets run studies outside CI: `make char` (the first-cut note's operating points and bare-mirror Monte Carlo), `make crossings` (every bench at the SKY130 crossing corners on the R/C extraction), `make crossings-sg13g2` (every bench at the SG13G2 crossing corners on the schematic), `make extraction-study` (the dc bench on the schematic and on the capacitance-only extraction), `make mc-long`, `make benchmark-tables` and `make benchmark-size`. `.ci/run` is what CI runs.

## Device tables

The sizing engine reads each kit's transistors from gm/ID tables under tables/<kit>/, which `ginpix tables --kit K` builds from its own ngspice sweeps. There is one CSV file for each device and corner, over L, V_GS, V_DS and V_SB at W = 1 um, with I_D, gm, gds, gmb, V_th, the gate and drain capacitances and a thermal and flicker fit of the drain noise. Besides the three corners of the specification, ss at -40 C and ff at 85 C have tables too, because the engine checks the input branch's window there at 90 % of VDD. widths.csv maps the 1 um table onto other widths at all five, and mismatch.csv and pelgrom.csv hold the Pelgrom coefficients fitted from 100-pair Monte Carlo decks at the three corners of the specification. ginpix/tables.py interpolates in them and finds V_GS at a given gm/I_D or current. The note "Device tables of SKY130 and SG13G2" under doc/ describes the sweeps and the check against ngspice, and lists where the tables miss. They miss on the gate capacitance of a wide SKY130 nfet and on the SKY130 Pelgrom fit, and both misses are on signoff/pending. `make benchmark-tables` on 2026-12-23, on this machine with 8 cores and 8 jobs, built the SKY130 tables in 94.6 s at a peak of 1327 MB and the SG13G2 tables in 40.4 s at 600 MB, with 26 model loads for each kit.

## Sizing engine

`ginpix size --kit K` solves the block's DC loop from the tables, predicts every row at every corner from the paper's relations (eqs. 1 to 8, written in sympy in ginpix/relations.py) and searches device group by device group for the smallest design that meets every binding row with margin. It writes sizes/K.json with each device's W, L, fingers and unit count, I_REF and I_B, every predicted figure with the quantities it came from, the gain over the input range for our circuit and for the paper's diode input, V(Y) against its window with the pull-up's headroom and the regulation threshold at five points, the margin of every row at every corner and the limiting row. The note "Sizing engine" under doc/ describes the predictions, the search and the results on both kits. On SKY130 the engine's sizes meet every locked row and every row of our own in the sign-off after extraction. On SG13G2 the rout bench's window at 1 uA holds, but the engine predicts gain_mc at fast_cold and V(Y)'s window missed, and says so in the file. The schematic sign-off misses gain_mc at fast_cold too, and the SG13G2 crossing runs miss bw where V(Y)'s window is shut. `make benchmark-size` on 2026-12-23, on this machine with 8 cores, sized SKY130 in 378.8 s at a peak of 366 MB and SG13G2 in 352.3 s at 271 MB, one process a kit, from the committed tables.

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
| Python 3.11, make, patch | the package, the build and the fault patches |

## Benches and rows

The benches are drawn once in xschem/benches/ and netlisted for the kit by `make benches`; each prints its figures as "name = number". dc (the gain at 5 uA, the quiescent current and the dark output), ac (the bandwidth at 5 uA, and the peaking over the input range at the DC input current iin), thd, rout, compliance and noise serve the locked rows. Five rows of our own stand in signoff/rccm.rows.toml beside them, with the reason for each limit in its `about`, because a camera needs the same gain at every photocurrent and a pixel that rings or fails to start is no pixel: gain_1u and gain_10u (the range bench, I_OUT/I_IN at 1 and 10 uA with the dark current left in, 9.7 to 10.3), peaking (at most 1 dB at 50 nA, 1, 5, 10 and 15 uA), overshoot (the step bench, I_IN from 50 nA to 10 uA and back with 10 ns edges, at most 10 %) and startup (VDD and I_REF ramp from 0 in 10 us with I_IN = 5 uA, the gain 50 us later, 9.7 to 10.3). The step bench writes its waveform, and ginpix/step.py, run by signoff after each run, prints the overshoot of each edge and the larger of the two, and the settling time of each edge to within 1 % of its final value.

The benches are the same for SG13G2, netlisted against xschem/sg13g2/rccm.sym, and signoff/rccm_sg13g2.toml holds them to the SG13G2 rows. Until the SG13G2 layout exists (later work), that configuration has `layout = ""`, so every row is judged on the schematic (the items ROW/schematic) and stays on signoff/pending until it is met after extraction. The SG13G2 schematic meets every row but gain_mc at fast_cold, 6.94 % against 6 % (signoff run of 2026-12-23), which stands on the list with the reason given in the note "Sizing engine".

`ginpix predict --kit K --values build/signoff/rccm_K/spec/values.csv` holds every prediction of sizes/K.json against the run's figure at the same corner: the gain, and gain_1u and gain_10u from the engine's gain over the input range, within 2 %, every other row within 25 %. The engine predicts no peaking, overshoot or start-up, and the check says so on its second line. It prints a line for each row and corner, says which netlist the figures came from (the R/C extraction for SKY130, the schematic for SG13G2), and fails on a miss that is not listed as predict:K:ROW on signoff/pending, on a listed row under which nothing misses, and on a figure that the run does not hold.

`signoff run signoff/rccm_sky130.toml` judges what has just been built, on the netlist extracted with wire resistance and capacitance. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending with its reason, and `make pending` prints that list.

## Layout

The SKY130 layout is a Magic Tcl script, mag/sky130/rccm.tcl, that reads sizes/sky130.json. N1 and the ten N2 units form one row with N1 in the middle and a dummy at each end, inside a p-tap guard ring. N4, N3, N6 and N5 sit in that order in a second p-tap ring, with N6 beside N3 in the same orientation, and P1, P3, P2, P4, P6, P7 and P5 in an n-well with an n-tap ring, where P5's devices are folded into lines under one gate. N1's gate contact sits on the gate bar over N1 itself, because its drain column now carries Y. A channel of metal2 tracks between the two rows carries the nets, and every port is labelled on metal in the top cell. The sources of N1 and the N2 units land on a wide metal1 bus under the row, which meets the VSS track only at N1's source column. N2 carries ten times N1's current, so a rail fed from one end would move the ratio by its own drop (0.9 to 1.2 % on the first layout, as the fault source_bus_removed shows). `make check-extracted-gain` holds the gain on the R/C extraction within 0.3 % of the schematic's at every corner. layout/check_layout.py reads the GDS and confirms N1 at the centroid of the row, a dummy at each end and an unbroken guard ring around it.
