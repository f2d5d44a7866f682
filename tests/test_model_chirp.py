import os
import shutil

import numpy as np
import pytest

from model import chirp
from model.linearity import cascade

RUN = os.path.join(os.path.dirname(__file__), "cases", "runs_model", "pa")
TT = os.path.join(RUN, "spec", "model", "tt", "model")


def copy_run(tmp_path):
    shutil.copytree(RUN, tmp_path / "pa")
    return tmp_path / "pa"


def run_main(run, out):
    chirp.main([str(run), str(out), "--corners", "tt", "slow_hot", "--plots", str(out)])


# KNOWN BURST

def test_burst_of_known_records():
    # band rows 24.0, 24.125 and 24.25 GHz at -0.5, 0 and -1 dB; bias currents rise with 10 ns from
    # the edge, and the gain follows both currents, so the amplitude goes as (1 - exp(-t / 10 ns))^2
    burst, settled, since, level_db = chirp.burst_model(TT)
    level = chirp.INPUT_DBM + float(cascade(TT).gain_db(chirp.INPUT_DBM))
    result = chirp.sequence(burst, settled, since)
    residue = 40 * np.log10(1 - np.exp(-chirp.GUARD_S / 10e-9))
    assert result["chirp_start_dbm"] == pytest.approx(level - 0.5 + residue, abs=1e-4)
    assert result["chirp_middle_dbm"] == pytest.approx(level, abs=1e-4)
    assert result["chirp_end_dbm"] == pytest.approx(level - 1.0, abs=1e-4)
    assert result["ripple_db"] == pytest.approx(1.0, abs=1e-3)

    # within 0.5 dB at 10 ns ln(1 / (1 - 10^(-0.5 / 40))), 35.6 ns; the record's next point is 36.5 ns
    analytic = 10 * np.log(1 / (1 - 10 ** (-0.5 / 40)))
    assert analytic < result["settle_ns"] <= analytic + 1.0


def test_settle_time_takes_the_last_excursion():
    time = np.arange(10.0)
    difference = np.array([-10, -3, -0.6, -0.4, 0.2, 0.6, 0.1, 0, 0, 0])
    assert chirp.settle_time(time, difference, 0.0) == pytest.approx(6.0)
    assert chirp.settle_time(time, -difference, 0.0) == pytest.approx(6.0)
    assert chirp.settle_time(time, difference, 2.0) == pytest.approx(4.0)
    assert chirp.settle_time(time, np.zeros(10), 0.0) == 0.0
    with pytest.raises(SystemExit, match="not within 0.5 dB"):
        chirp.settle_time(time, np.append(difference[:-1], 0.7), 0.0)


def test_summary_and_plots(tmp_path):
    out = tmp_path / "chirp"
    run_main(RUN, out)
    lines = (out / "summary.csv").read_text().splitlines()
    assert lines[0] == ",".join(chirp.SUMMARY)
    rows = [dict(zip(lines[0].split(","), line.split(","))) for line in lines[1:]]
    assert [row["corner"] for row in rows] == ["tt", "slow_hot"]
    assert float(rows[0]["ripple_db"]) == pytest.approx(1.0, abs=1e-3)
    assert rows[0]["run"] == RUN
    for name in ("chirp_burst.png", "wake_envelope.png"):
        assert (out / name).stat().st_size > 1000


# MISSING AND GARBLED RECORDS

def test_band_short_of_the_chirp_fails(tmp_path):
    run = copy_run(tmp_path)
    path = run / "spec" / "model" / "tt" / "model" / "small.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("frequency,2.425e+10")
                              and not line.startswith("frequency,2.435e+10")) + "\n")
    with pytest.raises(SystemExit, match="not the chirp's band"):
        run_main(run, tmp_path / "chirp")
    assert "not the chirp's band" in (tmp_path / "chirp" / "failure.txt").read_text()


def test_missing_wake_record_fails(tmp_path):
    run = copy_run(tmp_path)
    os.remove(run / "spec" / "model" / "slow_hot" / "model" / "wake.csv")
    with pytest.raises(SystemExit, match="wake.csv: record missing"):
        run_main(run, tmp_path / "chirp")
    assert not (tmp_path / "chirp" / "summary.csv").exists()


def test_garbled_wake_record_fails(tmp_path):
    run = copy_run(tmp_path)
    path = run / "spec" / "model" / "tt" / "model" / "wake.csv"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace(",3.3,", ",on,")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="en_v"):
        run_main(run, tmp_path / "chirp")
