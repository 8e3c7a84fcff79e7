"""ginpix.step on step.txt files written here, with figures known by construction."""

import pytest

from ginpix import step

LOW, HIGH = 0.5e-6, 100e-6


def waveform(rise_peak=0.0, fall_dip=0.0, rise_tail=None, fall_tail=None, samples=2000, end=100e-6):
    """Time, I_IN and I_OUT of a step from 50 nA to 10 uA at 10 us and back at 40 us.

    I_OUT jumps to its new level with a one-sample spike of rise_peak (or fall_dip) times the step,
    and stays off its final value by rise_tail (fall_tail) = (until, offset) up to that time."""
    time = [end * index / (samples - 1) for index in range(samples)]
    iin, iout = [], []
    for t in time:
        high = 10e-6 < t < 40e-6
        iin.append(10e-6 if high else 50e-9)
        value = HIGH if high else LOW
        if rise_tail and 10e-6 < t < rise_tail[0]:
            value += rise_tail[1]
        if fall_tail and 40e-6 < t < fall_tail[0]:
            value += fall_tail[1]
        iout.append(value)
    first_high = next(index for index, t in enumerate(time) if t > 10e-6)
    first_low = next(index for index, t in enumerate(time) if t > 40e-6)
    iout[first_high] += rise_peak * (HIGH - LOW)
    iout[first_low] -= fall_dip * (HIGH - LOW)
    return time, iin, iout


def write(path, columns, header="time iin_a iout_a"):
    lines = [header] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, columns):
    return step.figures(*step.read(write(tmp_path / "step.txt", columns)))


def test_clean_step_has_no_overshoot(tmp_path):
    figures = run(tmp_path, waveform())
    assert figures["overshoot_pct"] == 0
    assert figures["settle_rise_us"] == 0
    assert figures["settle_fall_us"] == 0


@pytest.mark.parametrize("rise, fall", [(0.05, 0.08), (0.08, 0.05)])
def test_overshoot_is_the_larger_edge_in_either_order(tmp_path, rise, fall):
    figures = run(tmp_path, waveform(rise_peak=rise, fall_dip=fall))
    assert figures["overshoot_rise_pct"] == pytest.approx(100 * rise, rel=1e-9)
    assert figures["overshoot_fall_pct"] == pytest.approx(100 * fall, rel=1e-9)
    assert figures["overshoot_pct"] == pytest.approx(100 * max(rise, fall), rel=1e-9)


@pytest.mark.parametrize("percent", [9.99, 10.01])
def test_overshoot_just_each_side_of_the_row(tmp_path, percent):
    figures = run(tmp_path, waveform(rise_peak=percent / 100))
    assert figures["overshoot_pct"] == pytest.approx(percent, rel=1e-9)


@pytest.mark.parametrize("share, outside", [(0.0099, False), (0.0101, True)])
def test_settling_band_is_one_percent_of_the_final_value(tmp_path, share, outside):
    # the high level sits off its final value by share of it until 20 us; only past 1 % does that count
    figures = run(tmp_path, waveform(rise_tail=(20e-6, share * HIGH)))
    if outside:
        assert figures["settle_rise_us"] == pytest.approx(10, abs=0.06)
    else:
        assert figures["settle_rise_us"] == 0
    assert figures["settle_fall_us"] == 0


@pytest.mark.parametrize("rise_until, fall_until", [(15e-6, 60e-6), (25e-6, 50e-6)])
def test_settling_of_each_edge_in_either_order(tmp_path, rise_until, fall_until):
    figures = run(tmp_path, waveform(rise_tail=(rise_until, 0.02 * HIGH), fall_tail=(fall_until, 0.02 * LOW)))
    assert figures["settle_rise_us"] == pytest.approx(1e6 * (rise_until - 10e-6), abs=0.06)
    assert figures["settle_fall_us"] == pytest.approx(1e6 * (fall_until - 40e-6), abs=0.06)


@pytest.mark.parametrize("until, fails", [(36.8e-6, False), (37.2e-6, True)])
def test_level_still_moving_in_its_last_tenth_fails(tmp_path, until, fails):
    # the high level lasts 30 us, so its last tenth starts at 37 us
    columns = waveform(rise_tail=(until, 0.02 * HIGH))
    if fails:
        with pytest.raises(step.StepError, match="too short to settle"):
            run(tmp_path, columns)
    else:
        assert run(tmp_path, columns)["settle_rise_us"] == pytest.approx(1e6 * (until - 10e-6), abs=0.06)


def test_missing_file_fails(tmp_path):
    with pytest.raises(step.StepError, match="missing"):
        step.read(tmp_path / "step.txt")
    assert step.main([str(tmp_path / "step.txt")]) == 1


def test_empty_file_fails(tmp_path):
    (tmp_path / "step.txt").write_text("")
    with pytest.raises(step.StepError, match="empty"):
        step.read(tmp_path / "step.txt")


@pytest.mark.parametrize("header", ["time iout_a iin_a", "time iin_a", "iin_a iout_a"])
def test_wrong_header_fails(tmp_path, header):
    path = write(tmp_path / "step.txt", waveform(), header=header)
    with pytest.raises(step.StepError, match="header"):
        step.read(path)


@pytest.mark.parametrize("garble", ["1e-6 nan 1e-6", "1e-6 2e-6", "1e-6 abc 1e-6"])
def test_garbled_line_fails(tmp_path, garble):
    path = write(tmp_path / "step.txt", waveform())
    lines = path.read_text().splitlines()
    lines[500] = garble
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(step.StepError):
        step.read(path)
    assert step.main([str(path)]) == 1


def test_short_file_fails(tmp_path):
    time, iin, iout = waveform(samples=10)
    with pytest.raises(step.StepError, match="fewer"):
        step.read(write(tmp_path / "step.txt", (time, iin, iout)))


def test_time_going_back_fails(tmp_path):
    time, iin, iout = waveform()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(step.StepError, match="increase"):
        step.read(write(tmp_path / "step.txt", (time, iin, iout)))


def test_input_without_a_fall_fails(tmp_path):
    time, iin, iout = waveform()
    iin = [10e-6 if t > 10e-6 else 50e-9 for t in time]
    with pytest.raises(step.StepError, match="never falls"):
        run(tmp_path, (time, iin, iout))


def test_flat_input_fails(tmp_path):
    time, _, iout = waveform()
    with pytest.raises(step.StepError, match="never rises"):
        run(tmp_path, (time, [50e-9] * len(time), iout))


def test_output_against_the_input_fails(tmp_path):
    time, iin, iout = waveform()
    with pytest.raises(step.StepError, match="does not follow"):
        run(tmp_path, (time, iin, [-value for value in iout]))


def test_main_prints_every_figure(tmp_path, capsys):
    path = write(tmp_path / "step.txt", waveform(rise_peak=0.03))
    assert step.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"overshoot_rise_pct", "overshoot_fall_pct", "overshoot_pct", "settle_rise_us",
                            "settle_fall_us"}
    assert float(printed["overshoot_pct"]) == pytest.approx(3, rel=1e-5)


def test_main_without_a_file_or_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert step.main([]) == 1


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "step.txt", waveform())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step.main([]) == 0
    assert "overshoot_pct = 0" in capsys.readouterr().out
