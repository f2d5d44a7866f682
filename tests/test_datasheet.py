import pytest

from measure import datasheet


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_table_orders_corners_and_ranges_samples(tmp_path):
    source = tmp_path / "values.csv"
    write(source, [
        "gain_high,fast_cold,17.5,dB,schematic",
        "gain_high,tt,16.0,dB,schematic",
        "p1db_high_mismatch,tt,9.8,dBm,schematic",
        "p1db_high_mismatch,tt,9.2,dBm,schematic",
    ])
    out = tmp_path / "datasheet.md"
    datasheet.main(str(source), str(out))
    text = out.read_text()
    assert "| row | unit | tt | fast_cold | source |" in text
    assert "| gain_high | dB | 16 | 17.5 | schematic |" in text
    assert "| p1db_high_mismatch | dBm | 9.2 to 9.8 |  | schematic |" in text


def test_missing_or_empty_source_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.main(str(tmp_path / "none.csv"), str(tmp_path / "out.md"))
    write(tmp_path / "empty.csv", [])
    with pytest.raises(SystemExit):
        datasheet.main(str(tmp_path / "empty.csv"), str(tmp_path / "out.md"))


def test_garbled_value_fails(tmp_path):
    write(tmp_path / "bad.csv", ["gain_high,tt,sixteen,dB,schematic"])
    with pytest.raises(ValueError):
        datasheet.main(str(tmp_path / "bad.csv"), str(tmp_path / "out.md"))
