# The SKY130 case of ginpix predict

The sign-off run of the tracking-bias topology had not been made when this case was written, so the case holds
no measured figure.

`sky130_sizes.json` was made by `make_case.py`, which hands the devices of `sizes/sky130.json` as `ginpix size`
had written it on 2026-12-23 to `ginpix.predict.predict` and `ginpix.engine.write`. The file is therefore
shaped as the engine writes it and holds the engine's predictions at the three corners.

`sky130_values.csv` and `sky130_report.json` are synthetic. `make_case.py` moves each prediction by a chosen
error and writes the result in the layout of a `signoff sim` run on the R/C extraction. Most rows sit a few
percent off. The rout row is 40 and 52 % off at typical and slow_hot and the compliance row 60 % off at
fast_cold, so that `sky130_pending` has misses to list. THD at 50 nA and slow_hot reads 2 dB above its
prediction and peaking there reads 0.3 dB, both inside their bounds.

To make the case again, from the top of the work tree:

    PYTHONPATH=. .venv/bin/python tests/cases/predictcheck/make_case.py --sizes sizes/sky130.json

The pending list is written by hand, and its rows must follow the misses that the values give.
