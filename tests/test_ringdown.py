import numpy as np
import pytest

from measure import post, ringdown, rf

EARLY = (2.5e-9, 4.5e-9)
LATE = (13e-9, 15e-9)


def ring(rate_per_ns, frequency=rf.CARRIER_HZ, step=0.5e-12, stop=15e-9, drift=0.0):
    """A 0.1 V ring from 1 ns whose envelope changes by exp(rate) a ns, plus a slow bias drift."""
    time = np.arange(0, stop + 0.5 * step, step)
    after = np.clip(time - 1e-9, 0, None)
    value = np.where(time >= 1e-9, 0.1 * np.exp(rate_per_ns * after * 1e9) * np.sin(2 * np.pi * frequency * after), 0.0)
    value += drift * np.exp(-time / 3e-9)
    return time, value


def write_quiet(folder, time, value):
    with open(folder / "quiet.txt", "w") as handle:
        handle.write(" time output base\n")
        for row in zip(time, value, np.full_like(time, 0.87)):
            handle.write(" ".join(f"{number:.12e}" for number in row) + "\n")


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_growing_ring_reads_its_ratio():
    time, value = ring(np.log(3.0) / 10.5, drift=0.01)
    ratio, first, last = ringdown.growth(time, value, EARLY, LATE)
    assert ratio == pytest.approx(3.0, rel=0.02)
    assert first == pytest.approx(0.1 * np.exp(np.log(3.0) / 10.5 * 2.5), rel=0.02)


def test_decaying_ring_reads_its_ratio():
    time, value = ring(np.log(0.25) / 10.5, frequency=60e9, drift=0.01)
    ratio, _, _ = ringdown.growth(time, value, EARLY, LATE)
    assert ratio == pytest.approx(0.25, rel=0.02)


def test_slow_drift_alone_reads_no_ring():
    time, value = ring(0.0, drift=0.01)
    value -= 0.1 * np.sin(2 * np.pi * rf.CARRIER_HZ * np.clip(time - 1e-9, 0, None)) * (time >= 1e-9)
    value += 1e-3 * np.sin(2 * np.pi * rf.CARRIER_HZ * time) * (time >= 1e-9) * (time < 5e-9)
    _, _, last = ringdown.growth(time, value, EARLY, LATE)
    assert last < 1e-6


def test_quiet_post_on_both_rings(tmp_path, capsys):
    write_quiet(tmp_path, *ring(np.log(2.0) / 10.5))
    post.quiet(str(tmp_path))
    assert figures(capsys)["growth"] == pytest.approx(2.0, rel=0.02)
    write_quiet(tmp_path, *ring(np.log(0.5) / 10.5))
    post.quiet(str(tmp_path))
    read = figures(capsys)
    assert read["growth"] == pytest.approx(0.5, rel=0.02)
    assert read["kick_mv"] == pytest.approx(100.0, rel=0.01)


def test_quiet_without_a_record_fails(tmp_path):
    with pytest.raises(SystemExit, match="no ring-down record"):
        post.quiet(str(tmp_path))


def test_quiet_with_a_short_record_fails(tmp_path):
    write_quiet(tmp_path, *ring(-1.0, stop=10e-9))
    with pytest.raises(SystemExit, match="before the late window"):
        post.quiet(str(tmp_path))


def test_quiet_with_coarse_steps_fails(tmp_path):
    write_quiet(tmp_path, *ring(-1.0, step=2e-12))
    with pytest.raises(SystemExit, match="steps up to"):
        post.quiet(str(tmp_path))


def test_quiet_without_a_kick_fails(tmp_path):
    time, value = ring(-1.0)
    write_quiet(tmp_path, time, value * 1e-3)
    with pytest.raises(SystemExit, match="did not reach"):
        post.quiet(str(tmp_path))


@pytest.mark.parametrize("case", ["quiet_garbled.txt", "quiet_no_output.txt"])
def test_quiet_with_a_garbled_record_fails(tmp_path, case):
    source = __file__.replace("test_ringdown.py", f"cases/{case}")
    (tmp_path / "quiet.txt").write_text(open(source).read())
    with pytest.raises(ValueError):
        post.quiet(str(tmp_path))
