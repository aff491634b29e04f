"""Tests of the datasheet's figures."""

import json

import pytest

import datasheet
from measure import MeasurementError

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "gain"
figure = "chain.gain_db"
min = 10
unit = "dB"
about = "gain at 1 MHz"

[[spec]]
name = "spur"
figure = "mismatch.spur_dbc"
max = -50
corners = ["tt"]
samples = 3
unit = "dBc"
about = "interleave spur, worst sample"

[[spec]]
name = "depth_stretch"
figure = "chain.null_depth_db"
min = 60
stretch = true
unit = "dB"
about = "first null depth, stretch"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 2
corners = ["tt"]
unit = "mW"
about = "supply power"

[[spec]]
name = "setup"
figure = "flow.setup_slack_ns"
min = 0
corners = ["tt"]
unit = "ns"
about = "worst setup slack"
"""

VALUES = [
    ("gain", "tt", 16.4, "dB"), ("gain", "ss_cold", 16.9, "dB"), ("gain", "ff_hot", 12.0, "dB"),
    ("spur", "tt sample 1", -64.1, "dBc"), ("spur", "tt sample 2", -55.0, "dBc"), ("spur", "tt sample 3", -70.2, "dBc"),
    ("depth_stretch", "tt", 68.8, "dB"), ("depth_stretch", "ss_cold", 58.6, "dB"), ("depth_stretch", "ff_hot", 69.7, "dB"),
    ("power", "tt", 2.5, "mW"),
]

TABLE_STATUS = {"gain at 1 MHz": "met", "interleave spur, worst sample": "met",
                "first null depth, stretch": "missed (stretch)", "supply power": "missed",
                "worst setup slack": "not measured"}

README = """# aitsinc

## Block diagram

```
 inp --- gm --- banks --- outp
```
"""


PROJECT = """
include = "limits.toml"

[[spec]]
name = "gain_range"
figure = "chain.gain_db"
min = 14.0
max = 19.3
unit = "dB"
about = "gain at 1 MHz, the stated range"
"""


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},schematic" for row, where, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def summaries(tmp_path, rows):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    corners, table = datasheet.read_limits(limits)
    values = datasheet.read_values(write_values(tmp_path / "values.csv", rows))
    return {limit.name: datasheet.summarise(limit, values.get(limit.name, []), corners) for limit in table}


def write_run(folder, rows, statuses=TABLE_STATUS, name="aitsinc"):
    (folder / "spec").mkdir(parents=True)
    write_values(folder / "spec" / "values.csv", rows)
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    table += [f"| {about} | | | | | | | {status} |" for about, status in statuses.items()]
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")
    (folder / "report.json").write_text(json.dumps({"name": name, "verdict": "OPEN", "inputs": {}}))
    for corner in ("tt", "ss_cold", "ff_hot"):
        chain = folder / "spec" / "chain" / corner
        chain.mkdir(parents=True)
        (chain / "cells.spice").write_text("* The cells of bench chain\n* core, extracted by the project\n* core\n")
        (chain / "command.log").write_text("chain: done\ngain_db = 16.4\nnull_depth_any_phase_db = 68.3\n")


NULLS = {"decimation_null_any_phase_db": (59.2, 95.4, 59.8), "decimation_null_db": (59.4, 97.0, 61.5),
         "null_depth_any_phase_db": (70.2, 74.5, 67.4), "null_depth_db": (70.6, 76.0, 68.9)}


def write_nulls(path, drop=(), extra=()):
    """make decimation-null's summary at tt and ss_cold, ss_cold 10 dB below tt, less the rows in `drop`."""
    lines = ["netlist,corner,figure,value"]
    for corner, offset in (("tt", 0.0), ("ss_cold", -10.0)):
        for figure, values in NULLS.items():
            for netlist, value in zip(("extracted", "schematic"), values):
                if (netlist, corner, figure) not in drop:
                    lines.append(f"{netlist},{corner},{figure},{value + offset:.1f}")
    path.write_text("\n".join([*lines, *extra]) + "\n")
    return path


def write_model_nulls(path, drop=()):
    lines = ["corner,figure,value"]
    for corner, offset in (("tt", 0.0), ("ss_cold", -10.0), ("ff_hot", 1.0)):
        for figure, values in NULLS.items():
            if (corner, figure) not in drop:
                lines.append(f"{corner},{figure},{values[2] + offset:.3f}")
        lines.append(f"{corner},decimation_null_any_phase_no_coupling_db,93.500")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_records(folder):
    folder.mkdir()
    write_model_nulls(folder / "decimation_null.csv")
    (folder / "frequency_response.csv").write_text(
        "frequency_hz,gain_db,sinc_db\n100000.0,16.56,16.70\n1000000.0,16.51,16.56\n4000000.0,13.70,14.29\n")
    (folder / "nulls.csv").write_text("frequency_hz,depth_db\n10000000.0,53.2\n40000000.0,64.8\n")
    (folder / "null_depth_rout.csv").write_text(
        "rout_ohm,depth_db,depth_no_refresh_db,formula_db\n1000000.0,54.4,54.6,54.1\n10000000.0,61.7,65.1,74.1\n")


@pytest.fixture(name="inputs")
def inputs_fixture(tmp_path):
    write_run(tmp_path / "aitsinc", VALUES)
    write_run(tmp_path / "core", [("gain", "tt", 16.0, "dB")], statuses={"gain at 1 MHz": "met"}, name="core")
    write_records(tmp_path / "records")
    write_nulls(tmp_path / "summary.csv")
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "project.toml").write_text(PROJECT)
    (tmp_path / "core_project.toml").write_text('include = "limits.toml"\n')
    (tmp_path / "README.md").write_text(README)
    (tmp_path / "layout.png").write_bytes(b"\x89PNG")
    return tmp_path


def arguments(folder, *more):
    return ["--signoff", folder / "aitsinc", "--limits", folder / "limits.toml", "--core-signoff", folder / "core",
            "--core-limits", folder / "limits.toml", "--records", folder / "records", "--readme", folder / "README.md",
            "--layout-png", folder / "layout.png", "--out", folder / "doc" / "datasheet.md", "--no-plots",
            "--project", folder / "project.toml", "--core-project", folder / "core_project.toml",
            "--run", "test run A", "--records-run", "test records B", "--decimation-null", folder / "summary.csv",
            "--decimation-null-run", "test nulls C", *more]


def test_least_typical_greatest_over_corners(tmp_path):
    gain = summaries(tmp_path, VALUES)["gain"]
    assert (gain.least.where, gain.least.value) == ("ff_hot", 12.0)
    assert gain.typical.value == 16.4
    assert (gain.greatest.where, gain.greatest.value) == ("ss_cold", 16.9)
    assert gain.worst.where == "ff_hot"
    assert gain.status == "met" and not gain.unmeasured


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_worst_mismatch_sample_in_any_order(tmp_path, order):
    samples = [row for row in VALUES if row[0] == "spur"]
    spur = summaries(tmp_path, [samples[index] for index in order])["spur"]
    assert (spur.worst.sample, spur.worst.value) == (2, -55.0)
    assert spur.status == "met"
    assert datasheet.row_cells(spur)[1] == "worst -55 (sample 2) of 3"


def test_statuses(tmp_path):
    found = summaries(tmp_path, VALUES[:2] + VALUES[3:])
    assert found["power"].status == "missed"
    assert found["depth_stretch"].status == "stretch missed"
    assert found["depth_stretch"].worst.where == "ss_cold"
    assert found["setup"].status == "not measured"
    assert found["gain"].unmeasured == ["ff_hot"]


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", VALUES)
    lines = path.read_text().splitlines()
    lines[3] = "gain,ff_hot,1.2x3,dB,schematic"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 4: value '1.2x3' is not a number"):
        datasheet.read_values(path)


def test_empty_values_fail(tmp_path):
    with pytest.raises(MeasurementError, match="holds no figures"):
        datasheet.read_values(write_values(tmp_path / "values.csv", []))


def test_datasheet_written(inputs, helpers):
    result = helpers.run("datasheet.py", *arguments(inputs))
    assert result.returncode == 0, result.stderr
    text = (inputs / "doc" / "datasheet.md").read_text()
    assert text.startswith("<!-- Generated by tools/datasheet.py")
    assert "| `gain` | gain at 1 MHz | at least 10 | 12 (ff_hot) | 16.4 | 16.9 (ss_cold) | dB | extracted core | met |" in text
    assert "| `power` | supply power | at most 2 (tt) |  | 2.5 |  | mW | schematic | missed |" in text
    assert "| `depth_stretch` |" in text and "stretch missed" in text
    assert "| `setup` | worst setup slack | at least 0 (tt) |  |  |  | ns | flow | not measured |" in text
    assert "test run A" in text and "test records B" in text and "test nulls C" in text
    assert " inp --- gm --- banks --- outp" in text


def test_missing_run_folder_fails(inputs, helpers):
    result = helpers.run("datasheet.py", *arguments(inputs, "--signoff", inputs / "absent"))
    assert result.returncode != 0
    assert "absent does not exist" in result.stderr
    assert not (inputs / "doc" / "datasheet.md").exists()


def test_garbled_record_fails(inputs, helpers):
    (inputs / "records" / "nulls.csv").write_text("frequency_hz,depth_db\n40000000.0,six\n")
    result = helpers.run("datasheet.py", *arguments(inputs))
    assert result.returncode != 0
    assert "nulls.csv line 2: depth_db 'six' is not a number" in result.stderr


def test_row_of_another_configuration_fails(inputs, helpers):
    write_values(inputs / "core" / "spec" / "values.csv", [("core_boost_margin", "tt", 66.6, "deg")])
    result = helpers.run("datasheet.py", *arguments(inputs))
    assert result.returncode != 0
    assert "core_boost_margin" in result.stderr


def test_status_against_the_signoff_table(inputs, helpers):
    write_run(inputs / "other", VALUES, statuses={**TABLE_STATUS, "supply power": "met"})
    result = helpers.run("datasheet.py", *arguments(inputs, "--signoff", inputs / "other"))
    assert result.returncode != 0
    assert "row power: missed here, but 'met'" in result.stderr


def test_plots_small(inputs, helpers):
    pytest.importorskip("matplotlib")
    more = [argument for argument in arguments(inputs) if argument != "--no-plots"]
    result = helpers.run("datasheet.py", *more, "--plots", inputs / "doc")
    assert result.returncode == 0, result.stderr
    assert "no chain figures for datasheet_sinad.png" in result.stderr
    for name in ("response", "null_depth", "rout"):
        data = (inputs / "doc" / f"datasheet_{name}.png").read_bytes()
        width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
        assert (width, height) == (800, 500)
        assert len(data) < 100_000
        assert f"(datasheet_{name}.png)" in (inputs / "doc" / "datasheet.md").read_text()


def test_decimation_nulls_beside_the_model(inputs, helpers):
    result = helpers.run("datasheet.py", *arguments(inputs))
    assert result.returncode == 0, result.stderr
    text = (inputs / "doc" / "datasheet.md").read_text()
    assert "| 10 MHz, worst phase | tt | 59.2 | 95.4 | 59.8 |" in text
    assert "| 10 MHz, worst phase | ss_cold | 49.2 | 85.4 | 49.8 |" in text
    assert "| 10 MHz, worse of two phases | tt | 59.4 | 97 | 61.5 |" in text
    assert "| 40 MHz, worst phase | ss_cold | 60.2 | 64.5 | 57.4 |" in text
    assert "| 40 MHz, worse of two phases | tt | 70.6 | 76 | 68.9 |" in text
    assert "ff_hot |" not in text.split("## Decimation nulls")[1].split("## Layout")[0]
    assert "(run: test nulls C, file" in " ".join(text.split())


@pytest.mark.parametrize("drop", [("extracted", "tt", "decimation_null_any_phase_db"),
                                  ("schematic", "ss_cold", "null_depth_db")])
def test_missing_transistor_null_fails(inputs, helpers, drop):
    write_nulls(inputs / "summary.csv", drop=[drop])
    result = helpers.run("datasheet.py", *arguments(inputs))
    assert result.returncode != 0
    assert f"summary.csv lacks {' '.join(drop)}" in result.stderr
    assert not (inputs / "doc" / "datasheet.md").exists()


def test_missing_model_null_fails(inputs, helpers):
    write_model_nulls(inputs / "records" / "decimation_null.csv", drop=[("ss_cold", "decimation_null_any_phase_db")])
    result = helpers.run("datasheet.py", *arguments(inputs))
    assert result.returncode != 0
    assert "decimation_null.csv lacks ss_cold decimation_null_any_phase_db" in result.stderr


@pytest.mark.parametrize("path", ["summary.csv", "records/decimation_null.csv"])
def test_missing_null_file_fails(inputs, helpers, path):
    (inputs / path).unlink()
    result = helpers.run("datasheet.py", *arguments(inputs))
    assert result.returncode != 0
    assert f"{path.split('/')[-1]}: No such file" in result.stderr


@pytest.mark.parametrize("extra, words", [
    (["extracted,ff_hot,decimation_null_db,5x9"], "line 18: extracted,ff_hot,decimation_null_db is not a number: '5x9'"),
    (["extracted,tt,decimation_null_db,59.4"], "line 18: extracted,tt,decimation_null_db is given twice"),
    (["layout,tt,decimation_null_db,59.4"], "netlists other than extracted and schematic: layout"),
    (["extracted,tt,59.4"], "line 18 has 3 columns"),
])
def test_garbled_null_summary_fails(inputs, helpers, extra, words):
    write_nulls(inputs / "summary.csv", extra=extra)
    result = helpers.run("datasheet.py", *arguments(inputs))
    assert result.returncode != 0
    assert words in result.stderr


def test_null_summary_needs_its_header(inputs, helpers):
    path = inputs / "summary.csv"
    path.write_text(path.read_text().replace("netlist,corner,figure,value", "netlist,corner,value,figure"))
    result = helpers.run("datasheet.py", *arguments(inputs))
    assert result.returncode != 0
    assert "does not begin with the columns netlist,corner,figure,value" in result.stderr


def test_decimation_null_run_must_be_named(inputs, helpers):
    more = [argument for argument in arguments(inputs) if argument != "test nulls C"]
    more[more.index("--decimation-null-run") + 1:more.index("--decimation-null-run") + 1] = [" "]
    result = helpers.run("datasheet.py", *more)
    assert result.returncode != 0
    assert "--decimation-null-run must name the run" in result.stderr


def test_rows_that_the_configuration_adds(inputs, helpers):
    write_run(inputs / "own", [*VALUES, ("gain_range", "tt", 16.4, "dB"), ("gain_range", "ff_hot", 14.6, "dB")])
    result = helpers.run("datasheet.py", *arguments(inputs, "--signoff", inputs / "own"))
    assert result.returncode == 0, result.stderr
    text = (inputs / "doc" / "datasheet.md").read_text()
    assert "| `gain_range` | gain at 1 MHz, the stated range | at least 14 and at most 19.3 | 14.6 (ff_hot) | 16.4 |" in text


def test_row_that_the_configuration_gives_again_fails(inputs, helpers):
    (inputs / "project.toml").write_text(PROJECT + LIMITS[LIMITS.index("[[spec]]"):])
    result = helpers.run("datasheet.py", *arguments(inputs))
    assert result.returncode != 0
    assert "gives rows of" in result.stderr and "again: depth_stretch, gain, power" in result.stderr
