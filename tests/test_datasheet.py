import re
import shutil

import pytest

from boats.views import datasheet
from conftest import ROOT, run_module, script_module

CASES = ROOT / "tests" / "cases" / "datasheet"
LIMITS = CASES / "limits.toml"
ROWS = CASES / "rows.toml"
PENDING = CASES / "pending"
DOC = ROOT / "doc" / "vtc.rst"
TARGETS = ROOT / "design" / "vtc.targets.toml"
HEADER = "row,where,value,unit,netlist"
SECTIONS = ("Function", "Typical figures", "Guaranteed limits", "Operating conditions", "HBT safe operation", "Plots",
            "Open rows and parts")
PLOTS = ("ramp", "noise", "delay", "rows_corners", "rows_samples")


@pytest.fixture(scope="module")
def spec():
    return datasheet.read_specification(LIMITS, ROWS)


@pytest.fixture
def run(tmp_path):
    """The committed run with the typical corner's waveforms and spectra written beside it."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    script_module(CASES / "make_waves.py").write(folder / "spec")
    return folder


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join([HEADER, *lines]) + "\n")
    return path


def outcome(spec, tmp_path, lines, name):
    values = datasheet.read_values(values_file(tmp_path, lines), spec)
    return datasheet.judge_row(spec.row(name), spec, values)


def replaced(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def write(run, out):
    return datasheet.write(run, "66f9751", "signoff run signoff/vtc.toml in .ci/run", out, LIMITS, ROWS, DOC,
                           PENDING, TARGETS)


# inputs that fail

def test_missing_values_fails(run, tmp_path):
    (run / "spec" / "values.csv").unlink()
    done = run_module("boats.views.datasheet", "--run", str(run), "--commit", "66f9751", "--limits", str(LIMITS),
                      "--rows", str(ROWS), "--pending", str(PENDING), "--out", str(tmp_path / "doc" / "datasheet.rst"))
    assert done.returncode == 1
    assert "values.csv: no such file" in done.stderr
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


@pytest.mark.parametrize("line, says", [
    ("ramp_window_corners,tt,200.5,ns", "4 fields, not 5"),
    ("ramp_window_corners,tt,200.5,ns,layout,extra", "6 fields, not 5"),
    ("ramp_window_corners,tt,about 200,ns,layout", "is not a finite number"),
    ("ramp_window_corners,tt,nan,ns,layout", "is not a finite number"),
    ("ramp_window_corners,tt,,ns,layout", "is not a finite number"),
    ("ramp_window_cornerz,tt,200.5,ns,layout", "is in neither"),
    ("ramp_window_corners,tt,200.5,us,layout", "is not the row's 'ns'"),
    ("ramp_window_corners,tt_hot,200.5,ns,layout", "names no corner"),
    ("ramp_window_corners,tt sample x,200.5,ns,layout", "has no sample number"),
    ("ramp_window_corners,tt sample 1,200.5,ns,layout", "which is no point of the row"),
])
def test_garbled_values_fail(spec, tmp_path, line, says):
    lines = ["ramp_window_corners,ss_hot,223.86,ns,layout", line, "ramp_window_corners,ff_cold,177.9,ns,layout"]
    with pytest.raises(datasheet.DatasheetError, match=re.escape(says)):
        datasheet.judge_rows(spec, datasheet.read_values(values_file(tmp_path, lines), spec))


def test_garbled_header_fails(spec, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nramp_window_corners,tt,200.5,ns\n")
    with pytest.raises(datasheet.DatasheetError, match=r"values.csv:1: header"):
        datasheet.read_values(path, spec)


def test_garbled_values_in_a_run_fail(run, tmp_path):
    replaced(run / "spec" / "values.csv", "ramp_window_corners,ss_hot,223.864825", "ramp_window_corners,ss_hot,2x3")
    with pytest.raises(datasheet.DatasheetError, match=r"values.csv:\d+: value '2x3'"):
        write(run, tmp_path / "datasheet.rst")


# worst value, margin and status

@pytest.mark.parametrize("past_first", [True, False])
def test_one_corner_past_a_max_fails(spec, tmp_path, past_first):
    lines = ["ramp_window_corners,tt,200.5,ns,layout", "ramp_window_corners,ff_cold,177.9,ns,layout"]
    past = "ramp_window_corners,ss_hot,250.025,ns,layout"
    found = outcome(spec, tmp_path, [past, *lines] if past_first else [*lines, past], "ramp_window_corners")
    assert found.status == "failing"
    assert found.where == "ss_hot"
    assert found.result.value == 250.025
    assert found.result.margin == pytest.approx(-0.025)
    assert datasheet.limit_rows([found])[0][-1] == "failing"


@pytest.mark.parametrize("past_first", [True, False])
def test_one_corner_past_a_min_fails(spec, tmp_path, past_first):
    lines = ["pair_vce_in_window,tt,0.58,V,layout", "pair_vce_in_window,ss_hot,0.59,V,layout"]
    past = "pair_vce_in_window,ff_cold,0.39996,V,layout"
    found = outcome(spec, tmp_path, [past, *lines] if past_first else [*lines, past], "pair_vce_in_window")
    assert found.status == "failing"
    assert found.where == "ff_cold"
    assert found.result.margin == pytest.approx(-4e-5)


@pytest.mark.parametrize("value, status", [("250", "met"), ("250.025", "failing")])
def test_max_row_at_and_just_past_its_limit(spec, tmp_path, value, status):
    lines = ["ramp_window_corners,tt,200.5,ns,layout", f"ramp_window_corners,ss_hot,{value},ns,layout",
             "ramp_window_corners,ff_cold,177.9,ns,layout"]
    found = outcome(spec, tmp_path, lines, "ramp_window_corners")
    assert found.status == status
    assert found.result.margin == pytest.approx(250 - float(value), abs=1e-12)


@pytest.mark.parametrize("value, status", [("0.4", "met"), ("0.39996", "failing")])
def test_min_row_at_and_just_past_its_limit(spec, tmp_path, value, status):
    lines = ["pair_vce_in_window,tt,0.58,V,layout", "pair_vce_in_window,ss_hot,0.59,V,layout",
             f"pair_vce_in_window,ff_cold,{value},V,layout"]
    found = outcome(spec, tmp_path, lines, "pair_vce_in_window")
    assert found.status == status
    assert found.result.margin == pytest.approx(float(value) - 0.4, abs=1e-12)


def test_margins_of_the_committed_run(spec):
    outcomes = datasheet.judge_rows(spec, datasheet.read_values(CASES / "run" / "spec" / "values.csv", spec))
    found = {item.row.name: item for item in outcomes}

    # a max row: 250 ns less the 223.864825 ns at ss_hot
    window = found["ramp_window_corners"]
    assert (window.where, window.result.margin) == ("ss_hot", pytest.approx(26.135175, abs=1e-9))

    # a min row: the 0.55750168232 V at ff_cold less 0.4 V
    pair = found["pair_vce_in_window"]
    assert (pair.where, pair.result.margin) == ("ff_cold", pytest.approx(0.15750168232, abs=1e-12))

    # a sampled row with at conditions, and a stretch row
    assert found["supply_current"].where == "tt vdd=3.3 sample 2"
    assert found["hbt_vce_margin"].status == "met as stretch"


def test_failing_stretch_row(spec, tmp_path):
    lines = [f"hbt_vce_margin,{corner},{value},V,layout" for corner, value in
             (("tt", 0.99), ("ss_hot", 1.36), ("ff_cold", 0.98))]
    assert outcome(spec, tmp_path, lines, "hbt_vce_margin").status == "failing as stretch"


def test_row_without_values_is_failing(spec, tmp_path):
    found = outcome(spec, tmp_path, ["ramp_window_corners,tt,200.5,ns,layout"], "ramp_window_corners")
    assert found.status == "failing"
    assert found.where == "no ramp.window_ns at ss_hot; ff_cold"


@pytest.mark.parametrize("largest_first", [True, False])
def test_hbt_ratings_take_the_largest_value(spec, tmp_path, largest_first):
    vce = [f"hbt_vce_corners,{corner},{value},V,layout" for corner, value in
           (("ss_hot", 1.12), ("tt", 0.99), ("ff_cold", 0.98))]
    vbe = [f"hbt_reverse_vbe_corners,{corner},{value},V,layout" for corner, value in
           (("ff_cold", 0.96), ("tt", 0.89), ("ss_hot", 0.83))]
    lines = vce + vbe if largest_first else vce[::-1] + vbe[::-1]
    values = datasheet.read_values(values_file(tmp_path, lines), spec)
    found = datasheet.ratings(datasheet.read_document(DOC), spec, datasheet.judge_rows(spec, values))
    assert [row[3:6] for row in found] == [["1.12 V", "ss_hot (``hbt_vce_corners``)", "0.28 V"],
                                           ["0.96 V", "ff_cold (``hbt_reverse_vbe_corners``)", "0.04 V"]]


# the run's own table against values.csv

def test_table_disagreeing_on_a_status_fails(run, tmp_path):
    replaced(run / "spec" / "values.csv", "ramp_window_corners,ss_hot,223.864825", "ramp_window_corners,ss_hot,250.1")
    replaced(run / "spec" / "table.md", "| 223.86 | ns | ss_hot | 177.9 | 223.86 | met |",
             "| 250.1 | ns | ss_hot | 177.9 | 250.1 | met |")
    with pytest.raises(datasheet.DatasheetError, match="ramp_window_corners is 'met' there and failing"):
        write(run, tmp_path / "datasheet.rst")


def test_table_disagreeing_on_a_worst_value_fails(run, tmp_path):
    replaced(run / "spec" / "table.md", "| 223.86 | ns | ss_hot |", "| 223.87 | ns | ss_hot |")
    with pytest.raises(datasheet.DatasheetError, match="worst value of ramp_window_corners is 223.87 there"):
        write(run, tmp_path / "datasheet.rst")


def test_table_without_a_row_fails(run, tmp_path):
    path = run / "spec" / "table.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "ramp window at" not in line))
    with pytest.raises(datasheet.DatasheetError, match="no line for row ramp_window_corners"):
        write(run, tmp_path / "datasheet.rst")


def test_failing_row_in_table_and_values_is_shown_failing(run, tmp_path):
    replaced(run / "spec" / "values.csv", "ramp_window_corners,ss_hot,223.864825", "ramp_window_corners,ss_hot,250.1")
    replaced(run / "spec" / "table.md", "| 223.86 | ns | ss_hot | 177.9 | 223.86 | met |",
             "| 250.1 | ns | ss_hot | 177.9 | 250.1 | not met |")
    text = write(run, tmp_path / "datasheet.rst")[0].read_text()
    assert re.search(r"``ramp_window_corners``.*250\.1\s+ss_hot\s+-0\.1\s+failing", text)
    assert "These rows fail in the run: ``ramp_window_corners``." in text


# the plots' own checks

@pytest.mark.parametrize("share, fails", [(1.04, False), (1.06, True)])
def test_ramp_error_against_the_testbench(run, tmp_path, share, fails):
    """The ramp's line fitted here must give the testbench's nonlinearity at tt within 5 %."""
    given = 0.0301113040
    replaced(run / "spec" / "values.csv", f"ramp_nonlinearity_corners,tt,{given:.10f}",
             f"ramp_nonlinearity_corners,tt,{given * share:.10f}")
    if fails:
        with pytest.raises(datasheet.DatasheetError, match="straight-line error gives 0.0301113"):
            write(run, tmp_path / "datasheet.rst")
    else:
        write(run, tmp_path / "datasheet.rst")


@pytest.mark.parametrize("share, fails", [(1.0009, False), (1.0011, True)])
def test_delay_spread_against_the_testbench(run, tmp_path, share, fails):
    """The delay testbench's figures taken here again must give the run's to its printed digits, within 0.1 %."""
    given = 0.161875
    replaced(run / "spec" / "values.csv", f"delay_spread_corners,tt,{given}",
             f"delay_spread_corners,tt,{given * share:.9f}")
    if fails:
        with pytest.raises(datasheet.DatasheetError, match="spread_ns gives 0.161875"):
            write(run, tmp_path / "datasheet.rst")
    else:
        write(run, tmp_path / "datasheet.rst")


def test_noise_total_against_its_files(run, tmp_path):
    replaced(run / "spec" / "noise" / "tt" / "command.log", "total_high_mv = 0.564258", "total_high_mv = 0.57")
    with pytest.raises(datasheet.DatasheetError, match="total_high_mv is 0.57"):
        write(run, tmp_path / "datasheet.rst")


@pytest.mark.parametrize("path", ["ramp/tt/ramp.txt", "delay/tt/delay.txt", "noise/tt/comparator_3",
                                  "noise/tt/command.log"])
def test_missing_testbench_file_fails(run, tmp_path, path):
    (run / "spec" / path).unlink()
    with pytest.raises(datasheet.DatasheetError, match=re.escape(path.split("/")[-1])):
        write(run, tmp_path / "datasheet.rst")


def test_garbled_report_fails(run, tmp_path):
    (run / "report.json").write_text('{"checks": {}}')
    with pytest.raises(datasheet.DatasheetError, match="report.json: no verdict"):
        write(run, tmp_path / "datasheet.rst")


def test_rating_given_twice_differently_fails(run, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("BVEBO is 1.0 V", "BVEBO is 1.1 V"))
    rows = tmp_path / "rows.toml"
    rows.write_text(ROWS.read_text())
    replaced(run / "spec" / "table.md", "BVEBO is 1.0 V", "BVEBO is 1.1 V")
    with pytest.raises(datasheet.DatasheetError, match="BVEBO is given as 1 V in .*, 1.1 V in row"):
        datasheet.write(run, "66f9751", "label", tmp_path / "datasheet.rst", limits, rows, DOC, PENDING, TARGETS)


# end to end

def test_datasheet_of_the_committed_run(run, tmp_path):
    out = tmp_path / "doc" / "datasheet.rst"
    out.parent.mkdir()
    done = run_module("boats.views.datasheet", "--run", str(run), "--commit", "66f9751", "--run-label",
                      "signoff run signoff/vtc.toml in .ci/run", "--limits", str(LIMITS), "--rows", str(ROWS),
                      "--pending", str(PENDING), "--out", str(out))
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    lines = text.splitlines()

    # the run, the commit and the script first
    assert "signoff run signoff/vtc.toml in .ci/run at commit 66f9751" in lines[0]
    assert "boats/views/datasheet.py" in lines[0]
    assert "lost when the script runs again" in lines[1]

    # every section in order, every figure written and referred to
    places = [lines.index(title) for title in SECTIONS]
    assert places == sorted(places)
    assert all(lines[place + 1] == "-" * len(title) for place, title in zip(places, SECTIONS))
    for name in PLOTS:
        plot = out.parent / "datasheet" / f"{name}.png"
        assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert plot.stat().st_size < 100_000
        assert f".. figure:: datasheet/{name}.png" in text

    # a row of each table
    assert re.search(r"``pair_vce_in_window``.*at least 0\.4\s+V\s+0\.5575\s+ff_cold\s+0\.1575\s+met", text)
    assert re.search(r"VDD\s+supply\s+3\.3 V, 3\.0 V to 3\.6 V", text)
    assert re.search(r"Temperature\s+-40 C to 85 C", text)
    assert re.search(r"VCE, kit's BVCEO\s+1\.4 V.*1\.021 V\s+ss_hot", text)
    assert re.search(r"reverse VBE, kit's BVEBO\s+1\.0 V.*0\.9583 V\s+ff_cold", text)
    assert re.search(r"``miss:clamp_pnp_ff_hot``\s+0\.107 %", text)
    assert re.search(r"faults\s+open\s+``ramp_no_cascode``", text)
    assert "No row of the specification fails in the run." in text
