"""Both edges of mean +- 3 sigma of the gain error over the mismatch seeds of one corner."""

import statistics


def postprocess(results, conditions):
    errors = results["gain_err_pct"]
    if len(errors) < 2:
        raise ValueError(f"{len(errors)} mismatch seeds give no sigma")
    mean, sigma = statistics.fmean(errors), statistics.stdev(errors)
    return {"gain_mc_low": [mean - 3 * sigma], "gain_mc_high": [mean + 3 * sigma]}
