import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet_figures  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def run_with(tmp_path, lines):
    (tmp_path / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_the_rows_sense(tmp_path, order):
    lines = ["offset,tt sample 1,2.5,mV,schematic", "offset,tt sample 2,7.25,mV,schematic",
             "sndr,tt,42.5,dB,extracted", "sndr,ss_cold,38.5,dB,extracted"]
    values = datasheet_figures.row_values(run_with(tmp_path, lines[::order]))
    assert values["offset"]["tt"] == (7.25, "schematic")
    assert values["sndr"]["ss_cold"][0] == 38.5
    assert values["sndr"]["tt"][0] == 42.5


@pytest.mark.parametrize("order", [1, -1])
def test_min_row_keeps_the_least(tmp_path, order):
    lines = ["flow_setup,tt,0.25,ns,", "flow_setup,tt,0.125,ns,"]
    values = datasheet_figures.row_values(run_with(tmp_path, lines[::order]))
    assert values["flow_setup"]["tt"][0] == 0.125


def test_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet_figures.RunError):
        datasheet_figures.row_values(run_with(tmp_path, ["offset,tt sample 1,7.2.5,mV,schematic"]))


def test_unknown_row_fails(tmp_path):
    with pytest.raises(datasheet_figures.RunError):
        datasheet_figures.row_values(run_with(tmp_path, ["nokit_row,tt,1,mV,schematic"]))


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet_figures.RunError):
        datasheet_figures.row_values(tmp_path / "absent")


def test_printed_figures(tmp_path):
    folder = tmp_path / "spec" / "sine" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("p_cmp_mw = 0.604\nnoise line\np_ref_mw=0.168\n")
    assert datasheet_figures.printed(tmp_path, "sine", "tt") == {"p_cmp_mw": 0.604, "p_ref_mw": 0.168}


def test_measure_lines_and_post_log(tmp_path):
    folder = tmp_path / "spec" / "sine" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("p_ref_mw            =  1.680432e-01 from=  8.75e-08 to=  8.875e-07\n")
    (folder / "post.log").write_text("sndr_db = 42.7072\n")
    found = datasheet_figures.printed(tmp_path, "sine", "tt")
    assert found == {"p_ref_mw": 0.1680432, "sndr_db": 42.7072}
