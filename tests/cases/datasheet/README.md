# The SKY130 case of ginpix datasheet

`run/` is cut from the sign-off run of SKY130 on the R/C extraction. `run/figures/values.csv` is the run's own
`spec/values.csv`, and `run/report.json` keeps the version, name, verdict and figures of its report. The data files
under `run/figures/` keep the header and every tenth line of the benches' files, with the last line added where
the cut misses it, at the three corners. The ac bench keeps three of the peaking row's points at typical (50 nA,
1 uA and 15 uA). The tests copy `run/figures/` to `spec/` of a run folder, because the work tree ignores every
folder named `spec` or `build`.

`root/` holds the locked limits of SKY130, the cell part of its benches file and `sizes/sky130.json` without the
engine's predictions and margins.

`cace_sky130.json` is written by hand in the shape of a CACE report and holds no measured figure. Its figures sit
near the sign-off's, bw at slow_hot on the extraction is not held, and compliance_low is given by `signoff sim`.
Every other row of the limits is absent from it.
