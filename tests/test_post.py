import numpy as np
import pytest

from measure import compression, post, rf

GAIN = 10.0
LIMIT = 1.0


def amplifier(source_amplitude):
    """Output peak of a tanh limiter fed from 50 ohm: voltage gain GAIN on the available wave."""
    incident = source_amplitude / 2.0
    return LIMIT * np.tanh(GAIN * incident / LIMIT)


def write_level(folder, index, pin_dbm, shift_deg=0.0):
    source_amplitude = 2.0 * np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    time = np.arange(0, 2e-9, 1e-12) + 8e-9
    phase = 2 * np.pi * rf.CARRIER_HZ * time
    output_amplitude = amplifier(source_amplitude)
    columns = {
        "source": source_amplitude * np.cos(phase),
        "output": output_amplitude * np.cos(phase + np.radians(shift_deg)),
        "isup": np.full_like(time, 0.03),
        "vsup": np.full_like(time, 3.3),
        "vsense": np.full_like(time, 0.19 * (1 + output_amplitude / 10)),
        "vce_q1": 1.0 + output_amplitude / 3 * np.cos(phase),
        "vce_q2": 1.0 + 1.1 * output_amplitude / 3 * np.cos(phase),
        "vce_q3": 0.9 + output_amplitude / 3 * np.cos(phase),
        "vce_d1": 0.8 + 0.1 * np.cos(phase),
    }
    with open(folder / f"level_{index}.txt", "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return output_amplitude


def reference_p1db():
    pin = np.linspace(-40, 10, 200001)
    source = 2.0 * np.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10))
    gain = 20 * np.log10(amplifier(source) / (source / 2))
    index = np.nonzero(gain <= gain[0] - 1)[0][0]
    return pin[index], rf.dbm(amplifier(source[index]))


def run_large(folder, capsys, shifts=None):
    levels = list(np.arange(-30.0, -12.0, 2.0)) + list(np.arange(-12.0, -4.0, 0.5)) + [-4.0, -2.0, 0.0]
    for index, level in enumerate(levels):
        write_level(folder, index, level, 0.0 if shifts is None else shifts(level))
    post.large(str(folder), rise=True)
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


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
