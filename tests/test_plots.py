import pytest

from kradroop import plots
from kradroop.waves import WaveError


def test_printed_reads_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("conversion 3 input_mv 149.2\noffset_mv = -2.55\nnote = text\ndelay_ns = 1.25e+00\n")
    assert plots.printed(log) == {"offset_mv": -2.55, "delay_ns": 1.25}


def test_printed_missing_log_fails(tmp_path):
    with pytest.raises(WaveError):
        plots.printed(tmp_path / "run.log")


def test_where_value():
    assert plots.where_value("ss_cold vcm=0.825", "vcm") == 0.825
    assert plots.where_corner("ss_cold vcm=0.825") == "ss_cold"
    with pytest.raises(WaveError):
        plots.where_value("ss_cold tap=1.0", "vcm")


def test_values_table(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "delay,tt vcm=0.75,1.01,ns,extracted\n"
        "delay,ss_cold vcm=0.9,1.51,ns,extracted\n")
    assert plots.read_values(tmp_path) == [("delay", "tt vcm=0.75", 1.01), ("delay", "ss_cold vcm=0.9", 1.51)]


def test_garbled_values_table_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value\ndelay,tt vcm=0.75,fast\n")
    with pytest.raises(WaveError):
        plots.read_values(tmp_path)


def test_missing_values_table_fails(tmp_path):
    with pytest.raises(WaveError):
        plots.read_values(tmp_path)
