import re

import numpy as np
import pytest

from measure import compression, conduction, detector, post, rf

GAIN = 10.0
LIMIT = 1.0


def amplifier(source_amplitude):
    """Output peak of a tanh limiter fed from 50 ohm: voltage gain GAIN on the available wave."""
    incident = source_amplitude / 2.0
    return LIMIT * np.tanh(GAIN * incident / LIMIT)


def level_time(pin_dbm):
    """A level's time base of 6.5 ns, carrier phase, source peak and the limiter's output peak."""
    source_amplitude = 2.0 * np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    time = np.arange(0, 6.5e-9, 1e-12) + 6e-9
    return time, 2 * np.pi * rf.CARRIER_HZ * time, source_amplitude, amplifier(source_amplitude)


def write_columns(folder, index, time, columns):
    with open(folder / f"level_{index}.txt", "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_level(folder, index, pin_dbm, shift_deg=0.0, drift=0.0, vdet_shift=0.0, columns_left_out=()):
    """One level's record; `drift` is the sense drop's relative rise per ns, and vdet reads the
    output amplitude through the transfer formula, `vdet_shift` volts high."""
    time, phase, source_amplitude, output_amplitude = level_time(pin_dbm)
    columns = {
        "source": source_amplitude * np.cos(phase),
        "output": output_amplitude * np.cos(phase + np.radians(shift_deg)),
        "isup": np.full_like(time, 0.03),
        "vsup": np.full_like(time, 3.3),
        "vsense": 0.19 * (1 + output_amplitude / 10) * (1 + drift * (time - 6e-9) * 1e9),
        "vdet": np.full_like(time, detector.vdet_of_amplitude(output_amplitude) + vdet_shift),
        "vce_q1": 1.0 + output_amplitude / 3 * np.cos(phase),
        "vce_q2": 1.0 + 1.1 * output_amplitude / 3 * np.cos(phase),
        "vce_q3": 0.9 + output_amplitude / 3 * np.cos(phase),
        "vce_d1": 0.8 + 0.1 * np.cos(phase),
    }
    for name in columns_left_out:
        del columns[name]
    write_columns(folder, index, time, columns)
    return output_amplitude


def reference_p1db():
    pin = np.linspace(-40, 10, 200001)
    source = 2.0 * np.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10))
    gain = 20 * np.log10(amplifier(source) / (source / 2))
    index = np.nonzero(gain <= gain[0] - 1)[0][0]
    return pin[index], rf.dbm(amplifier(source[index]))


LEVELS = list(np.arange(-30.0, -12.0, 2.0)) + list(np.arange(-12.0, -4.0, 0.5)) + [-4.0, -2.0, 0.0]


def run_large(folder, capsys, shifts=None):
    for index, level in enumerate(LEVELS):
        write_level(folder, index, level, 0.0 if shifts is None else shifts(level))
    post.large(str(folder), rise=True)
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_large_on_a_known_limiter(tmp_path, capsys):
    figures = run_large(tmp_path, capsys)
    p1db_in, p1db_out = reference_p1db()
    assert figures["gain_ss_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["p1db_in_dbm"] == pytest.approx(p1db_in, abs=0.1)
    assert figures["p1db_dbm"] == pytest.approx(p1db_out, abs=0.1)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (figures["p1db_dbm"] / 10))
    assert figures["vce_q2_p1db_v"] == pytest.approx(1.0 + 1.1 * amplitude / 3, abs=0.01)
    peaks = [1.0 + amplitude / 3, 1.0 + 1.1 * amplitude / 3, 0.9 + amplitude / 3]
    assert figures["spread_pct"] == pytest.approx(compression.spread_pct(peaks), abs=0.3)
    pae = (1e-3 * 10 ** (figures["p1db_dbm"] / 10) - 1e-3 * 10 ** (figures["p1db_in_dbm"] / 10)) / (0.03 * 3.3)
    assert figures["pae_p1db_pct"] == pytest.approx(100 * pae, rel=0.01)
    assert figures["ampm_p1db_deg"] == pytest.approx(0.0, abs=0.1)
    assert figures["vce_q1_dc_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures["stack_rise_pct"] > 0


def test_every_level_peak_is_the_last_level_of_q2(tmp_path, capsys):
    figures = run_large(tmp_path, capsys)
    assert figures["vce_all_v"] == pytest.approx(1.0 + 1.1 * amplifier(2.0 * np.sqrt(0.1)) / 3, abs=2e-3)


@pytest.mark.parametrize("device", ["vce_q1", "vce_d1"])
def test_every_level_peak_names_the_device_that_sets_it(tmp_path, capsys, device):
    for index, level in enumerate(LEVELS):
        write_level(tmp_path, index, level)
    lifted = tmp_path / "level_3.txt"
    rows = [line.split() for line in lifted.read_text().splitlines()]
    column = rows[0].index(device)
    rows[-100][column] = "2.5"
    lifted.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    post.large(str(tmp_path), rise=False)
    out = capsys.readouterr().out
    assert f"highest peak of any level: {device} at {LEVELS[3]:.2f} dBm" in out
    assert "vce_all_v = 2.5" in out


def test_large_phase_turns_with_level(tmp_path, capsys):
    figures = run_large(tmp_path, capsys, shifts=lambda level: 0.5 * (level + 30.0))
    assert figures["ampm_p1db_deg"] == pytest.approx(0.5 * (figures["p1db_in_dbm"] + 30.0), abs=0.05)


def test_large_without_levels_fails(tmp_path):
    with pytest.raises(SystemExit):
        post.large(str(tmp_path), rise=False)


def test_large_with_a_garbled_level_fails(tmp_path, capsys):
    for index, level in enumerate(np.arange(-30.0, 0.0, 2.0)):
        write_level(tmp_path, index, level)
    text = (tmp_path / "level_3.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "level_3.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        post.large(str(tmp_path), rise=False)


def test_large_settled_levels_report_their_drift(tmp_path, capsys):
    for index, level in enumerate(LEVELS):
        write_level(tmp_path, index, level, drift=0.0004 if level == -6.0 else 0.0)
    post.large(str(tmp_path), rise=False)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}
    assert figures["settle_max_pct"] == pytest.approx(0.2, rel=0.02)


def unsettled_figures(folder, capsys, drift, level_dbm):
    for index, level in enumerate(LEVELS):
        write_level(folder, index, level, drift=drift if level == level_dbm else 0.0)
    post.large(str(folder), rise=False)
    out = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    return out, figures


def test_large_names_an_unsettled_level(tmp_path, capsys):
    out, figures = unsettled_figures(tmp_path, capsys, 0.0012, -6.0)
    assert "not settled to 0.5 %: levels at -6.00 dBm" in out
    assert figures["settle_max_pct"] == pytest.approx(0.6, rel=0.02)


def test_large_names_a_falling_unsettled_level(tmp_path, capsys):
    out, figures = unsettled_figures(tmp_path, capsys, -0.0012, -30.0)
    assert "not settled to 0.5 %: levels at -30.00 dBm" in out
    assert figures["settle_max_pct"] == pytest.approx(0.6 / 0.994, rel=0.02)


def device_columns(time, edge, celsius=27.0, excursions=None, drop=()):
    """Each HBT off before `edge`, then settled at Vbe 0.85 V and Vce 1.0 V. An excursion
    {device: (vce, fraction)} holds the device at that Vce and that fraction of its settled current
    from 30 to 32 ns."""
    thermal = 8.617333e-5 * (celsius + 273.15)
    columns = {}
    for device in conduction.DEVICES:
        vce = np.where(time < edge, 3.3, 1.0)
        vbe = np.where(time < edge, 0.0, 0.85)
        if excursions and device in excursions:
            value, fraction = excursions[device]
            inside = (time >= 30e-9) & (time <= 32e-9)
            vce = np.where(inside, value, vce)
            vbe = np.where(inside, 0.85 + thermal * np.log(fraction), vbe)
        columns[f"vce_{device}"] = vce
        columns[f"vbe_{device}"] = vbe
    for name in drop:
        del columns[name]
    return columns


def write_wake(folder, tau_stack, tau_driver, idle=0.0, drop_taus=None, drop=(), **devices):
    """A wake record whose collector currents rise with the two time constants, and whose supply
    drops rise with `drop_taus` (sense, feed), by default the same two; the columns in `drop` are
    left out."""
    time = np.arange(0, 320e-9, 50e-12)
    edge = 20.5e-9
    en = np.clip((time - 20e-9) / 1e-9, 0, 1) * 3.3
    rise = lambda tau: np.where(time < edge, idle, 1.0 - np.exp(-np.clip(time - edge, 0, None) / tau))
    tau_sense, tau_feed = drop_taus or (tau_stack, tau_driver)
    columns = {
        "en": en,
        "vsup": np.full_like(time, 3.3),
        "isup": 0.033 * rise(tau_stack),
        "sense_drop": 0.19 * rise(tau_sense),
        "feed_drop": 1.2 * rise(tau_feed),
        "stack_collector": 0.027 * rise(tau_stack),
        "driver_collector": 0.0045 * rise(tau_driver),
    }
    columns.update(device_columns(time, edge, **devices))
    for name in drop:
        del columns[name]
    with open(folder / "wake.txt", "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_wake(folder, capsys, monkeypatch, celsius="27"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", celsius)
    post.wake(str(folder))
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_wake_takes_the_slower_stage_in_both_orders(tmp_path, capsys, monkeypatch):
    write_wake(tmp_path, 10e-9, 4e-9)
    figures = run_wake(tmp_path, capsys, monkeypatch)
    assert figures["t_wake_ns"] == pytest.approx(10 * np.log(20), abs=0.1)
    write_wake(tmp_path, 4e-9, 10e-9)
    figures = run_wake(tmp_path, capsys, monkeypatch)
    assert figures["t_wake_ns"] == pytest.approx(10 * np.log(20), abs=0.1)
    assert figures["idd_ma"] == pytest.approx(33.0, rel=1e-3)


@pytest.mark.parametrize("drop_taus", [(2e-9, 3e-9), (20e-9, 25e-9)])
def test_wake_is_timed_by_the_collector_currents_and_not_by_the_drops(tmp_path, capsys, monkeypatch, drop_taus):
    write_wake(tmp_path, 10e-9, 4e-9, drop_taus=drop_taus)
    figures = run_wake(tmp_path, capsys, monkeypatch)
    assert figures["t_stack_collector_ns"] == pytest.approx(10 * np.log(20), abs=0.1)
    assert figures["t_driver_collector_ns"] == pytest.approx(4 * np.log(20), abs=0.1)
    assert figures["t_sense_drop_ns"] == pytest.approx(drop_taus[0] * 1e9 * np.log(20), abs=0.1)
    assert figures["t_feed_drop_ns"] == pytest.approx(drop_taus[1] * 1e9 * np.log(20), abs=0.1)
    assert figures["t_wake_ns"] == pytest.approx(10 * np.log(20), abs=0.1)


def test_wake_without_a_collector_current_fails(tmp_path, capsys, monkeypatch):
    write_wake(tmp_path, 10e-9, 4e-9, drop=("driver_collector",))
    with pytest.raises((SystemExit, ValueError), match="driver_collector"):
        run_wake(tmp_path, capsys, monkeypatch)


def test_wake_fails_when_on_before_the_edge(tmp_path, capsys, monkeypatch):
    write_wake(tmp_path, 10e-9, 4e-9, idle=0.5)
    with pytest.raises(SystemExit, match="not off"):
        run_wake(tmp_path, capsys, monkeypatch)


def test_wake_without_a_record_fails(tmp_path, capsys, monkeypatch):
    with pytest.raises((SystemExit, OSError)):
        run_wake(tmp_path, capsys, monkeypatch)


@pytest.mark.parametrize("celsius", ["-40", "105"])
def test_wake_counts_a_device_at_a_fifth_of_its_current_and_not_at_a_twentieth(tmp_path, capsys, monkeypatch, celsius):
    write_wake(tmp_path, 10e-9, 4e-9, celsius=float(celsius), excursions={"q3": (1.9, 0.05), "d2": (2.2, 0.2)})
    figures = run_wake(tmp_path, capsys, monkeypatch, celsius)
    assert figures["vce_on_q3_v"] == pytest.approx(1.0)
    assert figures["vce_on_d2_v"] == pytest.approx(2.2)
    assert figures["vce_on_max_v"] == pytest.approx(2.2)


def test_wake_takes_the_highest_device_in_both_orders(tmp_path, capsys, monkeypatch):
    write_wake(tmp_path, 10e-9, 4e-9, excursions={"q1": (1.7, 0.5), "f2": (1.8, 0.5)})
    figures = run_wake(tmp_path, capsys, monkeypatch)
    assert figures["vce_on_max_v"] == pytest.approx(1.8)
    assert figures["vce_on_q1_v"] == pytest.approx(1.7)
    write_wake(tmp_path, 10e-9, 4e-9, excursions={"q1": (1.8, 0.5), "f2": (1.7, 0.5)})
    figures = run_wake(tmp_path, capsys, monkeypatch)
    assert figures["vce_on_max_v"] == pytest.approx(1.8)
    assert figures["vce_on_f2_v"] == pytest.approx(1.7)


def test_wake_ignores_vce_before_the_edge(tmp_path, capsys, monkeypatch):
    write_wake(tmp_path, 10e-9, 4e-9)
    figures = run_wake(tmp_path, capsys, monkeypatch)
    assert figures["vce_on_max_v"] == pytest.approx(1.0)


def test_wake_without_a_device_column_fails(tmp_path, capsys, monkeypatch):
    write_wake(tmp_path, 10e-9, 4e-9, drop=("vbe_foot_replica",))
    with pytest.raises((SystemExit, ValueError), match="vbe_foot_replica"):
        run_wake(tmp_path, capsys, monkeypatch)


def test_wake_without_a_temperature_fails(tmp_path, capsys, monkeypatch):
    write_wake(tmp_path, 10e-9, 4e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_TEMP"):
        post.wake(str(tmp_path))


def test_large_starting_in_compression_fails(tmp_path):
    for index, level in enumerate(np.arange(-16.0, 0.0, 2.0)):
        write_level(tmp_path, index, level)
    with pytest.raises(SystemExit, match="does not start where the gain is flat"):
        post.large(str(tmp_path), rise=False)


def test_large_start_limit_is_tight():
    flat = [{"pin": -36.0, "pout": -10.0}, {"pin": -34.0, "pout": -8.04}]
    post.flat_start(flat)
    for moved in (0.06, -0.06):
        with pytest.raises(SystemExit, match=re.escape(f"{moved:+.3f} dB")):
            post.flat_start([{"pin": -36.0, "pout": -10.0}, {"pin": -34.0, "pout": -8.0 + moved}])


def test_large_with_one_level_fails():
    with pytest.raises(SystemExit, match="not enough"):
        post.flat_start([{"pin": -36.0, "pout": -10.0}])


def write_stack_level(folder, index, pin_dbm, shares, lags_deg, flat_q1=False, nan_at=None):
    """A level whose stacked devices swing `shares` of the output amplitude at `lags_deg` behind Q1,
    with a driver, cascode and follower of known least Vce."""
    time, phase, source_amplitude, output_amplitude = level_time(pin_dbm)
    columns = {
        "source": source_amplitude * np.cos(phase),
        "output": output_amplitude * np.cos(phase),
        "isup": np.full_like(time, 0.03),
        "vsup": np.full_like(time, 3.3),
        "vsense": np.full_like(time, 0.135),
        "vdet": np.full_like(time, detector.vdet_of_amplitude(output_amplitude)),
    }
    for number, (dc, share, lag) in enumerate(zip((1.0, 1.05, 0.95), shares, lags_deg), start=1):
        swing = share * output_amplitude * np.cos(phase - np.radians(lag))
        columns[f"vce_q{number}"] = dc + (0.0 * swing if (flat_q1 and number == 1) else swing)
    columns["vce_f2"] = 1.2 + 0.5 * output_amplitude * np.cos(phase)
    columns["vce_d1"] = 0.8 + 0.2 * output_amplitude * np.cos(phase)
    columns["vce_d2"] = 1.1 + 0.4 * output_amplitude * np.cos(phase) + 0.1 * output_amplitude * np.cos(2 * phase)
    if nan_at is not None:
        columns[nan_at][100] = np.nan
    write_columns(folder, index, time, columns)
    return output_amplitude


def run_stack(folder, capsys, shares, lags_deg, **garble):
    amplitudes = {}
    for index, level in enumerate(LEVELS):
        amplitudes[level] = write_stack_level(folder, index, level, shares, lags_deg, **(garble if level == -6.0 else {}))
    post.large(str(folder), rise=False)
    lines = capsys.readouterr().out.splitlines()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}
    return figures, np.sqrt(2 * 50 * 1e-3 * 10 ** (figures["p1db_dbm"] / 10))


@pytest.mark.parametrize("shares, lags", [((0.30, 0.33, 0.37), (0.0, 20.0, 45.0)), ((0.37, 0.33, 0.30), (0.0, -45.0, -20.0))])
def test_stack_division_in_both_orders(tmp_path, capsys, shares, lags):
    figures, amplitude = run_stack(tmp_path, capsys, shares, lags)
    mean = np.mean(shares)
    for number, (share, lag) in enumerate(zip(shares, lags), start=1):
        assert figures[f"vce_q{number}_fund_v"] == pytest.approx(share * amplitude, rel=2e-3)
        assert figures[f"vce_q{number}_fund_dev_pct"] == pytest.approx((share / mean - 1) * 100, abs=0.05)
        assert figures[f"vce_q{number}_phase_deg"] == pytest.approx(-lag, abs=0.05)
        dc = (1.0, 1.05, 0.95)[number - 1]
        assert figures[f"vce_q{number}_dc_p1db_v"] == pytest.approx(dc, abs=1e-3)
        assert figures[f"vce_q{number}_min_p1db_v"] == pytest.approx(dc - share * amplitude, abs=3e-3)
    assert figures["stack_fund_dev_max_pct"] == pytest.approx((0.37 / mean - 1) * 100, abs=0.05)
    assert figures["stack_phase_max_deg"] == pytest.approx(45.0, abs=0.05)
    assert figures["vce_f2_min_p1db_v"] == pytest.approx(1.2 - 0.5 * amplitude, abs=3e-3)
    assert figures["vce_d1_min_p1db_v"] == pytest.approx(0.8 - 0.2 * amplitude, abs=3e-3)
    assert figures["vce_d2_min_p1db_v"] == pytest.approx(1.1 - 0.3 * amplitude, abs=3e-3)
    assert figures["vce_d2_dc_p1db_v"] == pytest.approx(1.1, abs=1e-3)


def test_stack_phase_spread_across_the_wrap(tmp_path, capsys):
    figures, _ = run_stack(tmp_path, capsys, (0.33, 0.33, 0.34), (0.0, 175.0, -175.0))
    assert figures["vce_q2_phase_deg"] == pytest.approx(-175.0, abs=0.05)
    assert figures["vce_q3_phase_deg"] == pytest.approx(175.0, abs=0.05)
    assert figures["stack_phase_max_deg"] == pytest.approx(175.0, abs=0.05)


def test_stack_division_without_a_q1_swing_fails(tmp_path, capsys):
    with pytest.raises(ValueError):
        run_stack(tmp_path, capsys, (0.33, 0.33, 0.34), (0.0, 0.0, 0.0), flat_q1=True)


def test_stack_division_with_a_nan_fails(tmp_path, capsys):
    with pytest.raises(ValueError):
        run_stack(tmp_path, capsys, (0.33, 0.33, 0.34), (0.0, 0.0, 0.0), nan_at="vce_q2")


def write_drive(folder, excursions=None, drop=(), engage_s=3e-9):
    time = np.arange(0, 170e-9, 50e-12)
    edge = 20.5e-9
    columns = {"en": np.clip((time - 20e-9) / 1e-9, 0, 1) * 3.6, "vsup": np.full_like(time, 3.6)}
    # the limit's gate ramps to its settled 0.9 V over 6 ns, at 0.9 of it `engage_s` after the edge
    columns["limit"] = 0.9 * np.clip((time - edge - engage_s) / 6e-9 + 0.9, 0, 1)
    columns.update(device_columns(time, edge, celsius=-40.0, excursions=excursions, drop=drop))
    with open(folder / "drive.txt", "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_drive(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    post.drive(str(folder))
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_drive_counts_a_fifth_and_not_a_twentieth(tmp_path, capsys, monkeypatch):
    write_drive(tmp_path, excursions={"q2": (1.9, 0.05), "q3": (1.75, 0.2)})
    figures = run_drive(tmp_path, capsys, monkeypatch)
    assert figures["vce_on_q2_v"] == pytest.approx(1.0)
    assert figures["vce_on_max_v"] == pytest.approx(1.75)


def test_drive_engage_time_from_the_edge(tmp_path, capsys, monkeypatch):
    write_drive(tmp_path, engage_s=3e-9)
    figures = run_drive(tmp_path, capsys, monkeypatch)
    assert figures["limit_engage_ns"] == pytest.approx(3.0, abs=0.06)


def test_drive_with_a_limit_that_never_engages_fails(tmp_path, capsys, monkeypatch):
    write_drive(tmp_path, engage_s=200e-9)
    with pytest.raises(SystemExit, match="never engaged"):
        run_drive(tmp_path, capsys, monkeypatch)


def test_drive_without_a_device_column_fails(tmp_path, capsys, monkeypatch):
    write_drive(tmp_path, drop=("vce_d2",))
    with pytest.raises((SystemExit, ValueError), match="vce_d2"):
        run_drive(tmp_path, capsys, monkeypatch)


def test_vdet_under_its_floor_gives_no_figure_and_keeps_the_others(tmp_path, capsys):
    for index, level in enumerate(LEVELS):
        write_level(tmp_path, index, level, vdet_shift=-0.5)
    post.large(str(tmp_path), rise=False)
    out = capsys.readouterr().out
    assert "vdet_error_db not given" in out
    assert "vdet_error_db = " not in out
    assert "vce_all_v = " in out and "p1db_dbm = " in out


def write_limit(folder, ring_hz=400e6, tau_s=3e-9, held_v=0.85, kick_v=0.05, drop=()):
    """The limit gate held at `held_v` with a carrier ripple, kicked at 37.05 ns into a ring of
    `ring_hz` that decays with `tau_s`; Q3 peaks at 1.5 V over the carrier, the others stay at 1 V."""
    time = np.arange(0, 50e-9, 0.5e-12)
    after = np.clip(time - 37.05e-9, 0, None)
    ring = np.where(time >= 37.05e-9, kick_v * np.exp(-after / tau_s) * np.cos(2 * np.pi * ring_hz * after), 0.0)
    columns = {"limit": held_v + ring + 0.01 * np.sin(2 * np.pi * 2 * 24.125e9 * time),
               "amplitude": np.full_like(time, 0.6325)}
    columns.update(device_columns(time, -1.0, drop=drop))
    if "vce_q3" in columns:
        columns["vce_q3"] = 1.0 + 0.5 * np.cos(2 * np.pi * 24.125e9 * time)
    with open(folder / "limit.txt", "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_limit(folder, capsys):
    post.limit_loop(str(folder))
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_limit_loop_growth_of_a_known_ring(tmp_path, capsys):
    write_limit(tmp_path, tau_s=3e-9)
    figures = run_limit(tmp_path, capsys)
    # largest deviation 8 to 12 ns after the kick, at the ring's first extreme there (3.5 periods,
    # 8.75 ns), against the kick itself
    assert figures["growth"] == pytest.approx(np.exp(-8.75 / 3.0), rel=0.05)
    assert figures["kick_mv"] == pytest.approx(50.0, rel=0.05)
    assert figures["limit_v"] == pytest.approx(0.85, abs=1e-3)
    assert figures["vce_held_max_v"] == pytest.approx(1.5, abs=2e-3)
    assert figures["vce_held_q1_v"] == pytest.approx(1.0)


def test_limit_loop_that_rings_on_reads_near_one(tmp_path, capsys):
    write_limit(tmp_path, tau_s=1.0)
    assert run_limit(tmp_path, capsys)["growth"] == pytest.approx(1.0, abs=0.05)


def test_limit_loop_not_engaged_fails(tmp_path, capsys):
    write_limit(tmp_path, held_v=0.05, kick_v=0.002)
    with pytest.raises(SystemExit, match="not engaged"):
        run_limit(tmp_path, capsys)


def test_limit_loop_without_a_device_column_fails(tmp_path, capsys):
    write_limit(tmp_path, drop=("vce_d2",))
    with pytest.raises(ValueError, match="vce_d2"):
        run_limit(tmp_path, capsys)
