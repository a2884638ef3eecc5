import os

import pytest

from aal import results


def write_values(tmp_path, text, name="aalwaveletfilter"):
    run = tmp_path / name
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(text)
    return str(run)


def test_worst_takes_the_least_margin_in_both_orders():
    window = {"name": "fc_30", "min": 19.5, "max": 40.5}
    assert results.worst([22.0, 39.0], window) == 39.0
    assert results.worst([39.0, 22.0], window) == 39.0
    floor = {"name": "cmfb_stability", "min": 45}
    assert results.worst([53.3, 56.1], floor) == 53.3
    assert results.worst([56.1, 53.3], floor) == 53.3


def test_table_puts_each_figure_under_its_corner(tmp_path):
    run = write_values(tmp_path, "row,where,value,unit,netlist\n"
                                 "fc_30,tt,29.7,Hz,schematic\n"
                                 "fc_30_cm_shift,ss_cold cm_offset=-0.05,21.7,Hz,schematic\n"
                                 "fc_30_cm_shift,ss_cold cm_offset=0.05,22.3,Hz,schematic\n"
                                 "offset_30,\"tt, sigma of 30 samples\",8.4,mV,schematic\n")
    lines = {line[0]: line for line in results.table([run])}
    assert lines["fc_30"][2:5] == ["29.7", "", ""]
    assert lines["fc_30_cm_shift"][3] == "21.7"
    assert lines["offset_30, sigma of 30 samples"][2] == "8.4"


def test_missing_column_fails(tmp_path):
    run = write_values(tmp_path, "row,where,value\nfc_30,tt,29.7\n")
    with pytest.raises(ValueError):
        results.table([run])


def test_unknown_corner_and_row_fail(tmp_path):
    run = write_values(tmp_path, "row,where,value,unit,netlist\nfc_30,nokit_hot,29.7,Hz,schematic\n")
    with pytest.raises(ValueError):
        results.table([run])
    run = write_values(tmp_path / "second", "row,where,value,unit,netlist\n"
                                            "no_such_row,tt,1,,schematic\n")
    with pytest.raises(ValueError):
        results.table([run])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.table([os.path.join(str(tmp_path), "aalwaveletfilter")])
