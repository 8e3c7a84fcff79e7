"""ginpix.startup on startup.txt files written here, with t90 known by construction."""

import math

import pytest

from ginpix import startup
from ginpix.startup import StartupError
from ginpix.step import StepError

STEP_AT = 20e-6
FINAL = 680e-9
DARK = 180e-9


def waveform(tau=1e-6, dark=DARK, final=FINAL, iin_low=0.0, iin_high=50e-9, samples=6001, end=60e-6):
    """I_IN steps from iin_low to iin_high at 20 us; I_OUT rises from dark to final as 1 - exp(-t / tau)."""
    time = [end * index / (samples - 1) for index in range(samples)]
    iin = [iin_high if t > STEP_AT else iin_low for t in time]
    iout = [dark if t <= STEP_AT else final - (final - dark) * math.exp(-(t - STEP_AT) / tau) for t in time]
    return time, iin, iout


def write(path, columns, header="time iin_a iout_a"):
    lines = [header] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_t90(tau, dark=DARK, final=FINAL):
    # final - (final - dark) exp(-t / tau) = 0.9 final
    return tau * math.log((final - dark) / (0.1 * final))


@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_t90_of_a_single_lag(tmp_path, tau):
    time, iin, iout = waveform(tau=tau)
    found = startup.t90(time, iin, iout)
    # the edge is the first sample after 20 us, 10 ns late, and the crossing is interpolated
    assert found == pytest.approx(expected_t90(tau) - 10e-9, abs=5e-9)


def test_output_already_at_its_level_reads_zero(tmp_path):
    assert startup.t90(*waveform(dark=0.95 * FINAL)) == 0.0


def test_constant_input_has_no_t90(tmp_path, capsys):
    time, _, iout = waveform()
    iin = [5e-6] * len(time)
    assert startup.t90(time, iin, iout) is None
    assert startup.main([str(write(tmp_path / "startup.txt", (time, iin, iout)))]) == 0
    output = capsys.readouterr().out
    assert "no t90_us" in output and "t90_us =" not in output


def test_main_prints_t90_in_microseconds(tmp_path, capsys):
    path = write(tmp_path / "startup.txt", waveform(tau=1e-6))
    assert startup.main([str(path)]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "t90_us"
    assert float(value) == pytest.approx(1e6 * (expected_t90(1e-6) - 10e-9), abs=5e-3)


def test_output_that_ends_at_zero_fails():
    time, iin, iout = waveform()
    iout[-1] = 0.0
    with pytest.raises(StartupError, match="does not amplify"):
        startup.t90(time, iin, iout)


def test_input_that_falls_back_fails():
    time, iin, iout = waveform()
    iin = [value if not 30e-6 < t < 31e-6 else 0.0 for t, value in zip(time, iin)]
    with pytest.raises(StartupError, match="falls back"):
        startup.t90(time, iin, iout)


def test_no_input_current_fails():
    time, iin, iout = waveform(iin_high=0.0)
    with pytest.raises(StartupError, match="no input current"):
        startup.t90(time, iin, iout)


def test_missing_file_fails(tmp_path, capsys):
    assert startup.main([str(tmp_path / "startup.txt")]) == 1
    assert "FAIL startup" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["time iin_a", "time iin_a iout_a\n0 1e-9 x\n", "time iin_a iout_a\n"])
def test_garbled_file_fails(tmp_path, capsys, garble):
    path = tmp_path / "startup.txt"
    path.write_text(garble)
    assert startup.main([str(path)]) == 1
    assert "FAIL startup" in capsys.readouterr().err


def test_garbled_rows_fail_in_the_reader(tmp_path):
    time, iin, iout = waveform()
    path = write(tmp_path / "startup.txt", (time, iin, iout))
    text = path.read_text().splitlines()
    text[100] = text[100] + " 1.0"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(StepError, match="3 columns"):
        startup.t90(*startup.read(path))


def test_without_a_file_or_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_reads_the_run_folder_under_signoff(tmp_path, monkeypatch, capsys):
    write(tmp_path / "startup.txt", waveform(tau=1e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main([]) == 0
    assert capsys.readouterr().out.startswith("t90_us = ")
