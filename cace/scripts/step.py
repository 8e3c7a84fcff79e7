"""Overshoot and settling of the step bench, from the step.txt that each run writes."""

from pathlib import Path

from ginpix import step


def postprocess(results, conditions):
    found = step.figures(*step.read(Path(conditions["simpath"]) / "step.txt"))
    return {name: [value] for name, value in found.items()}
