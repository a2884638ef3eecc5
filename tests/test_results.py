import os

import pytest

from aal import results


CONFIG = """
[[spec]]
name = "fc_30"
figure = "response.fc_30_hz"
min = 19.5
max = 40.5

[[spec]]
name = "fc_30_cm_shift"
figure = "response.fc_30_hz"
at = {cm_offset = [-0.05, 0.05]}
min = 19.5
max = 40.5

[[spec]]
name = "offset_30"
figure = "offset.out_offset_30_mv"
samples = 30
statistic = "sigma"
max = 30
"""
FULL = ("row,where,value,unit,netlist\n"
        "fc_30,tt,29.7,Hz,schematic\n"
        "fc_30,ss_cold,22.4,Hz,schematic\n"
        "fc_30,ff_hot,37.1,Hz,schematic\n"
        "fc_30_cm_shift,tt cm_offset=0.05,29.8,Hz,schematic\n"
        "fc_30_cm_shift,ss_cold cm_offset=-0.05,21.7,Hz,schematic\n"
        "fc_30_cm_shift,ss_cold cm_offset=0.05,22.3,Hz,schematic\n"
        "fc_30_cm_shift,ff_hot cm_offset=0.05,37.2,Hz,schematic\n"
        "offset_30,\"tt, sigma of 30 samples\",8.4,mV,schematic\n")


def write_values(tmp_path, text, name="aalwaveletfilter"):
    run = tmp_path / name
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(text)
    return str(run)


def table(tmp_path, text):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    return results.table([write_values(tmp_path, text)], {"aalwaveletfilter": str(config)})


def test_worst_takes_the_least_margin_in_both_orders():
    window = {"name": "fc_30", "min": 19.5, "max": 40.5}
    assert results.worst([22.0, 39.0], window) == 39.0
    assert results.worst([39.0, 22.0], window) == 39.0
    floor = {"name": "cmfb_stability", "min": 45}
    assert results.worst([53.3, 56.1], floor) == 53.3
    assert results.worst([56.1, 53.3], floor) == 53.3


def test_table_puts_each_figure_under_its_corner(tmp_path):
    lines = {line[0]: line for line in table(tmp_path, FULL)}
    assert lines["fc_30"][2:5] == ["29.7", "22.4", "37.1"]
    assert lines["fc_30_cm_shift"][3] == "21.7"
    assert lines["offset_30, sigma of 30 samples"][2:5] == ["8.4", "", ""]


def test_a_row_missing_at_a_corner_fails(tmp_path):
    text = "".join(line + "\n" for line in FULL.splitlines() if not line.startswith("fc_30,ff_hot"))
    with pytest.raises(ValueError, match="fc_30 has no figure at ff_hot"):
        table(tmp_path, text)


def test_a_row_missing_everywhere_fails(tmp_path):
    text = "".join(line + "\n" for line in FULL.splitlines() if not line.startswith("offset_30"))
    with pytest.raises(ValueError, match="offset_30 has no figure at tt"):
        table(tmp_path, text)


@pytest.mark.parametrize("value", ["nan", "inf", "", "n/a"])
def test_a_figure_that_is_not_a_finite_number_fails(tmp_path, value):
    with pytest.raises(ValueError):
        table(tmp_path, FULL.replace("fc_30,ss_cold,22.4", f"fc_30,ss_cold,{value}"))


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
