# -----------------------------------------------------------------------------
# test_duty.py   known-answer tests of the duty measurement
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from mundcc import duty

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def pulse_train(duty_pct, period=1e-9, cycles=20, edge=50e-12, start_high=False, step=1e-12):
    """Trapezoid clock sampled finely, 0 to VDD, edges of `edge` 0 to 100 %."""
    time = np.arange(0.0, cycles * period, step)
    high = duty_pct / 100 * period
    phase = np.mod(time + (high if start_high else 0.0), period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return time, VDD * (rise - fall)


def write_wrdata(path, time, value):
    np.savetxt(path, np.column_stack([time, value]), fmt="% .9e")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_forty_percent_reads_forty_not_sixty():
    time, value = pulse_train(40)
    assert duty.duty_pct(time, value, VDD / 2, 8) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("start_high", [False, True])
@pytest.mark.parametrize("expected", [25.0, 75.0])
def test_quarter_and_three_quarter_in_both_edge_orders(expected, start_high):
    time, value = pulse_train(expected, start_high=start_high)
    assert duty.duty_pct(time, value, VDD / 2, 8) == pytest.approx(expected, abs=0.01)


def test_mean_covers_only_the_last_cycles():
    early_time, early = pulse_train(30, cycles=10)
    late_time, late = pulse_train(55, cycles=10)
    time = np.concatenate([early_time, late_time + 10e-9])
    value = np.concatenate([early, late])
    assert duty.duty_pct(time, value, VDD / 2, 6) == pytest.approx(55.0, abs=0.01)
    assert duty.duty_pct(time, value, VDD / 2, 6, end=10e-9) == pytest.approx(30.0, abs=0.01)


def test_window_start_skips_earlier_cycles():
    early_time, early = pulse_train(30, cycles=10)
    late_time, late = pulse_train(55, cycles=10)
    time = np.concatenate([early_time, late_time + 10e-9])
    value = np.concatenate([early, late])
    assert duty.duty_pct(time, value, VDD / 2, 4, start=10e-9) == pytest.approx(55.0, abs=0.01)
    assert duty.duty_pct(time, value, VDD / 2, 4, start=2e-9, end=8e-9) == pytest.approx(30.0, abs=0.01)


def test_file_round_trip(tmp_path):
    time, value = pulse_train(40)
    path = tmp_path / "clk_out.txt"
    write_wrdata(path, time, value)
    assert duty.main([str(path), "--threshold", "0.6", "--cycles", "8"]) == 0


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def test_truncated_waveform_fails():
    time, value = pulse_train(40, cycles=5)
    with pytest.raises(duty.DutyError, match="whole cycles"):
        duty.duty_pct(time, value, VDD / 2, 8)


@pytest.mark.parametrize("stop_level", [0.0, VDD])
def test_clock_that_stops_fails_when_read_after_the_stop(stop_level):
    # 41.8 % cycles until 8.2 ns, then the clock rests at one rail. Read from
    # 8 ns on, no whole cycle is left, so the earlier duty must not come back.
    time, value = pulse_train(41.8, cycles=20)
    value[time >= 8.2e-9] = stop_level
    assert duty.duty_pct(time, value, VDD / 2, 4, end=8e-9) == pytest.approx(41.8, abs=0.01)
    with pytest.raises(duty.DutyError, match="0 whole cycles"):
        duty.duty_pct(time, value, VDD / 2, 4, start=8e-9)


def test_too_few_cycles_in_the_window_fails():
    time, value = pulse_train(40, cycles=20)
    with pytest.raises(duty.DutyError, match="3 whole cycles"):
        duty.duty_pct(time, value, VDD / 2, 8, start=16e-9)


def test_truncated_file_fails_from_the_command_line(tmp_path):
    time, value = pulse_train(40, cycles=5)
    path = tmp_path / "short.txt"
    write_wrdata(path, time, value)
    assert duty.main([str(path), "--threshold", "0.6", "--cycles", "16"]) == 1


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "odd_columns_wrdata.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(duty.DutyError):
        duty.read_wrdata(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(duty.DutyError, match="cannot read"):
        duty.read_wrdata(tmp_path / "absent.txt")


def test_signal_that_never_crosses_fails():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(duty.DutyError, match="never crosses"):
        duty.duty_pct(time, np.full_like(time, 0.2), VDD / 2, 1)


def test_glitch_inside_a_cycle_fails():
    time, value = pulse_train(50, cycles=6)
    value[(time > 2.1e-9) & (time < 2.12e-9)] = 0.0
    with pytest.raises(duty.DutyError, match="period strays"):
        duty.duty_pct(time, value, VDD / 2, 4)


# ------------------------------------------------------------------------------
# Command line of the benches
# ------------------------------------------------------------------------------

def test_two_columns_and_supply_level(tmp_path, monkeypatch, capsys):
    time, narrow = pulse_train(35)
    _, wide = pulse_train(62)
    supply = np.full_like(time, VDD)
    path = tmp_path / "range.txt"
    np.savetxt(path, np.column_stack([time, narrow, time, wide, time, supply]), fmt="% .9e")
    monkeypatch.setenv("RUN_FOLDER", str(tmp_path))
    status = duty.main(["$RUN_FOLDER/range.txt", "--supply-column", "3", "--cycles", "8",
                        "--figure", "narrow_pct=1", "--figure", "wide_pct=2"])
    assert status == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["narrow_pct"]) == pytest.approx(35.0, abs=0.01)
    assert float(printed["wide_pct"]) == pytest.approx(62.0, abs=0.01)


def test_supply_level_is_half_the_supply(tmp_path, capsys):
    # At a threshold of 0.9 V instead of 0.6 V the trapezoid's high time
    # shrinks by a quarter of both edges, so a wrong level shows.
    time, value = pulse_train(40, edge=200e-12)
    supply = np.full_like(time, VDD)
    path = tmp_path / "clock.txt"
    np.savetxt(path, np.column_stack([time, value, time, supply]), fmt="% .9e")
    assert duty.main([str(path), "--supply-column", "2", "--cycles", "8"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(40.0, abs=0.01)
    assert duty.main([str(path), "--threshold", "0.9", "--cycles", "8"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(30.0, abs=0.01)


def test_missing_column_fails(tmp_path):
    time, value = pulse_train(40)
    path = tmp_path / "clock.txt"
    write_wrdata(path, time, value)
    assert duty.main([str(path), "--threshold", "0.6", "--cycles", "8", "--figure", "duty_pct=2"]) == 1


# ------------------------------------------------------------------------------
# share of time high
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pct", [40.0, 60.0])
def test_high_share_reads_the_pulse_not_its_complement(pct):
    time, value = pulse_train(pct, cycles=10)
    assert duty.high_share_pct(time, value, VDD / 2) == pytest.approx(pct, abs=0.2)


def test_high_share_of_a_stopped_clock():
    time = np.linspace(0.0, 1e-9, 101)
    assert duty.high_share_pct(time, np.full(time.size, VDD), VDD / 2) == 100.0
    assert duty.high_share_pct(time, np.zeros(time.size), VDD / 2) == 0.0


def test_high_share_keeps_to_its_window():
    time, value = pulse_train(40.0, cycles=10)
    value = np.where(time < 5e-9, value, VDD)
    assert duty.high_share_pct(time, value, VDD / 2, start=6e-9) == 100.0
    assert duty.high_share_pct(time, value, VDD / 2, end=5e-9) == pytest.approx(40.0, abs=0.5)


def test_high_share_fails_on_garbled_or_empty_input():
    time, value = pulse_train(40.0, cycles=4)
    value[10] = np.nan
    with pytest.raises(duty.DutyError):
        duty.high_share_pct(time, value, VDD / 2)
    time, value = pulse_train(40.0, cycles=4)
    with pytest.raises(duty.DutyError):
        duty.high_share_pct(time, value, VDD / 2, start=10e-9)


def test_stopped_clock_reads_as_its_share_of_time_high(tmp_path, capsys):
    time = np.linspace(0, 10e-9, 201)
    path = tmp_path / "stopped.txt"
    write_wrdata(path, time, np.full(time.size, VDD))
    assert duty.main([str(path), "--threshold", "0.6", "--cycles", "8"]) == 1
    assert duty.main([str(path), "--threshold", "0.6", "--cycles", "8", "--stopped-share"]) == 0
    assert capsys.readouterr().out.split()[-1] == "100.0000"
