import csv
import math
import subprocess
import sys
from pathlib import Path

import pytest

from boats import judge, spec
from boats.__main__ import main
from boats.judge import JudgeError, record
from boats.spec import Row

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vtc.limits.toml"
PROJECT = ROOT / "signoff" / "vtc.toml"
CASES = ROOT / "tests" / "cases" / "per_corner"
GENERATOR = CASES / "generate.py"

_, CORNERS, LIMIT_ROWS = spec.read_limits(LIMITS)
ROWS = LIMIT_ROWS + spec.read_rows(PROJECT, CORNERS)


def expected_cases():
    lines = [line for line in (CASES / "expected.csv").read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def row(low=None, high=None, samples=0, corners=(), stretch=False, at=(), name="row", figure="bench.figure"):
    return Row(name, figure, low, high, "V", samples, tuple(corners), stretch, tuple(at))


def verdict(rows, records):
    return judge.judge(rows, CORNERS, records)


def write(tmp_path, lines, name="figures.csv"):
    path = tmp_path / name
    path.write_text("\n".join(["corner,sample,at,figure,value"] + lines) + "\n")
    return path


# generated cases
@pytest.mark.parametrize("case", expected_cases(), ids=lambda case: case["case"])
def test_case(case):
    path = CASES / case["case"]
    if case["verdict"] == "error":
        with pytest.raises(JudgeError) as caught:
            judge.read_figures(path, CORNERS)
        line = case["where"].removeprefix("line ")
        assert f"{path}:{line}:" in str(caught.value)
        return

    result = verdict(ROWS, judge.read_figures(path, CORNERS)).result(case["row"])
    assert result.verdict == case["verdict"], result
    if case["verdict"] == "missing":
        assert case["where"] in result.reason
        assert result.margin is None and result.where is None
        return
    assert result.where == case["where"]
    sign = {"negative": -1, "zero": 0, "positive": 1}[case["margin"]]
    assert (result.margin > 0) - (result.margin < 0) == sign


def test_every_row_has_its_cases():
    cases = expected_cases()
    for item in ROWS:
        kinds = {case["case"].removeprefix(item.name + ".") for case in cases if case["row"] == item.name}
        for bound in ("min", "max"):
            if getattr(item, "low" if bound == "min" else "high") is not None:
                for side in ("past", "inside"):
                    assert {f"{bound}.{side}.first.csv", f"{bound}.{side}.last.csv"} <= kinds, item.name
        assert {"missing_figure.csv", "garbled.csv"} <= kinds, item.name
        assert {"missing_corner.csv", "missing_sample.csv"} & kinds, item.name
        if item.at:
            assert "missing_at.csv" in kinds, item.name


def test_cases_match_the_generator(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), "--output", str(tmp_path)], check=True, timeout=120)
    committed = {path.name for path in CASES.iterdir() if path.suffix == ".csv"}
    fresh = {path.name for path in tmp_path.iterdir()}
    assert committed == fresh
    for name in fresh:
        assert (CASES / name).read_text() == (tmp_path / name).read_text(), name


# worst pick
@pytest.mark.parametrize("order", [1, -1])
def test_unequal_values_in_both_orders(order):
    records = [record("tt", "bench.figure", 1.2), record("ff_cold", "bench.figure", 1.45),
               record("sf", "bench.figure", 1.3), record("ss_hot", "bench.figure", 1.1),
               record("fs", "bench.figure", 1.0), record("ss_cold_3v6", "bench.figure", 1.25)][::order]
    result = verdict([row(high=1.5)], records).result("row")
    assert (result.verdict, result.where, result.value) == ("met", "ff_cold", 1.45)
    assert result.margin == pytest.approx(0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_first_corner(order):
    values = {"tt": 1.0, "ss_hot": 1.6, "ff_cold": 1.2, "sf": 1.6, "fs": 1.1, "ss_cold_3v6": 1.6}
    records = [record(corner, "bench.figure", value) for corner, value in values.items()][::order]
    result = verdict([row(high=1.5)], records).result("row")
    assert (result.verdict, result.where) == ("failed", "ss_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_first_sample(order):
    records = [record("tt", "bench.figure", 0.5 if sample in (4, 9) else 0.9, sample) for sample in range(1, 11)]
    result = verdict([row(low=0.4, samples=10)], records[::order]).result("row")
    assert (result.verdict, result.where, result.value) == ("met", "tt sample 4", 0.5)


def test_value_at_the_limit_is_met():
    records = [record(corner.name, "bench.figure", 5.0) for corner in CORNERS]
    result = verdict([row(low=5, high=5)], records).result("row")
    assert (result.verdict, result.margin, result.where) == ("met", 0.0, "tt")


@pytest.mark.parametrize("past", [4.9995, 5.0005])
def test_two_sided_row_just_past(past):
    records = [record(corner.name, "bench.figure", past if corner.name == "fs" else 5) for corner in CORNERS]
    result = verdict([row(low=5, high=5)], records).result("row")
    assert (result.verdict, result.where) == ("failed", "fs")
    assert result.margin == pytest.approx(-0.0005)


@pytest.mark.parametrize("order", [1, -1])
def test_every_value_printed_at_a_corner_is_judged(order):
    records = [record(corner.name, "vce.vce_max_v", 1.2) for corner in CORNERS]
    records += [record("sf", "vce.vce_max_v", value) for value in (1.1, 1.50015, 1.3)]
    result = verdict([row(high=1.5, figure="vce.vce_max_v")], records[::order]).result("row")
    assert (result.verdict, result.where, result.value) == ("failed", "sf", 1.50015)


# stretch rows
def test_stretch_row_fails_without_failing_the_summary():
    records = [record(corner.name, "bench.figure", 1.4) for corner in CORNERS]
    result = verdict([row(high=1.5, name="gating"), row(high=1.35, stretch=True, name="stretch")], records)
    assert result.result("stretch").verdict == "failed"
    assert result.result("gating").verdict == "met"
    assert result.met


def test_gating_row_fails_the_summary():
    records = [record(corner.name, "bench.figure", 1.4) for corner in CORNERS]
    result = verdict([row(high=1.5, name="gating"), row(high=1.35, name="tight")], records)
    assert not result.met
    assert [item.name for item in result.failing] == ["tight"]


# corners, samples and at points
def test_corner_free_figure_stands_for_every_corner():
    result = verdict([row(high=30000, figure="vtc.area_um2")], [record("-", "vtc.area_um2", 25000)]).result("row")
    assert (result.verdict, result.where, result.margin) == ("met", "-", 5000)


def test_missing_corner_names_it():
    records = [record(corner.name, "bench.figure", 1.0) for corner in CORNERS if corner.name != "ff_cold"]
    result = verdict([row(high=1.5)], records).result("row")
    assert result.verdict == "missing"
    assert result.reason == "no bench.figure at ff_cold"


def test_samples_at_the_typical_corner_only():
    nominal = [record(corner.name, "bench.figure", 9.0) for corner in CORNERS]
    samples = [record("tt", "bench.figure", 1.0, sample) for sample in range(1, 4)]
    result = verdict([row(high=1.5, samples=3)], nominal + samples).result("row")
    assert (result.verdict, result.where) == ("met", "tt sample 1")


def test_samples_at_the_rows_corners():
    samples = [record("tt", "bench.figure", 1.0, sample) for sample in range(1, 4)]
    samples += [record("ss_cold_3v6", "bench.figure", 1.0, sample) for sample in (1, 3)]
    result = verdict([row(high=1.5, samples=3, corners=["ss_cold_3v6"])], samples).result("row")
    assert result.verdict == "missing"
    assert result.reason == "no bench.figure at ss_cold_3v6 sample 2"


def test_at_values_compare_numerically():
    records = [record(corner.name, "bench.figure", 1.0, at="vdd=3.30") for corner in CORNERS]
    result = verdict([row(high=1.5, at=[("vdd", (3.3,))])], records).result("row")
    assert (result.verdict, result.where) == ("met", "tt vdd=3.3")


def test_at_points_and_own_supply_are_apart():
    own = [record(corner.name, "bench.figure", 200.0) for corner in CORNERS]
    fixed = [record(corner.name, "bench.figure", 100.0, at={"vdd": 3.3}) for corner in CORNERS]
    result = verdict([row(high=150, at=[("vdd", (3.3,))], name="fixed"), row(high=150, name="own")], own + fixed)
    assert result.result("fixed").verdict == "met"
    assert result.result("own").verdict == "failed"


def test_every_combination_of_at():
    at = [("temp", (-40.0, 125.0)), ("vdd", (3.0, 3.6))]
    records = [record(corner.name, "bench.figure", 1.0, at={"temp": temp, "vdd": vdd})
               for corner in CORNERS for temp in (-40, 125) for vdd in (3.0, 3.6)
               if (corner.name, temp, vdd) != ("fs", 125, 3.0)]
    result = verdict([row(high=1.5, at=at)], records).result("row")
    assert result.verdict == "missing"
    assert result.reason == "no bench.figure at fs temp=125 vdd=3"


def test_unused_figure_is_ignored():
    records = [record(corner.name, "bench.figure", 1.0) for corner in CORNERS]
    records.append(record("tt", "other.figure", math.pi))
    assert verdict([row(high=1.5)], records).met


def test_figure_not_recorded():
    result = verdict([row(high=1.5)], []).result("row")
    assert (result.verdict, result.reason, result.margin) == ("missing", "figure bench.figure is not recorded", None)


def test_row_name_used_twice():
    with pytest.raises(JudgeError, match="twice"):
        verdict([row(high=1.5), row(high=2.0)], [])


def test_sampled_row_without_a_typical_corner():
    corners = [corner for corner in CORNERS if corner.process != "tt"]
    with pytest.raises(JudgeError, match="process tt"):
        judge.judge([row(high=1.5, samples=3)], corners, [])


# records given in memory
@pytest.mark.parametrize("item", [
    judge.Record("nowhere", 0, (), "bench.figure", 1.0),
    judge.Record("tt", -1, (), "bench.figure", 1.0),
    judge.Record("tt", 0, (), "bench.figure", math.nan),
    judge.Record("tt", 0, (), "bench.figure", math.inf),
    judge.Record("-", 2, (), "bench.figure", 1.0),
])
def test_bad_record_in_memory(item):
    with pytest.raises(JudgeError):
        verdict([row(high=1.5)], [item])


# file reader
def test_reader(tmp_path):
    path = write(tmp_path, ["# a comment", "tt,0,,bench.figure,1.5", "ss_hot,3, vdd=3.3 temp=-40 ,bench.figure,-2e-3",
                            "", "-,0,,vtc.area_um2,25000"])
    assert judge.read_figures(path, CORNERS) == (
        judge.Record("tt", 0, (), "bench.figure", 1.5),
        judge.Record("ss_hot", 3, (("temp", -40.0), ("vdd", 3.3)), "bench.figure", -2e-3),
        judge.Record("-", 0, (), "vtc.area_um2", 25000.0))


@pytest.mark.parametrize("line", [
    "tt,0,,bench.figure", "tt,0,,bench.figure,1.0,extra", "tt,0,,bench.figure,1,0",
    "nowhere,0,,bench.figure,1.0", "TT,0,,bench.figure,1.0",
    "tt,-1,,bench.figure,1.0", "tt,1.5,,bench.figure,1.0", "tt,,,bench.figure,1.0", "tt,x,,bench.figure,1.0",
    "tt,0,vdd,bench.figure,1.0", "tt,0,vdd=high,bench.figure,1.0", "tt,0,vdd=nan,bench.figure,1.0",
    "tt,0,vdd=3.3 vdd=3.6,bench.figure,1.0",
    "-,2,,vtc.area_um2,1.0", "-,0,vdd=3.3,vtc.area_um2,1.0",
    "tt,0,,,1.0", "tt,0,,bench figure,1.0",
    "tt,0,,bench.figure,", "tt,0,,bench.figure,nan", "tt,0,,bench.figure,inf", "tt,0,,bench.figure,-inf",
    "tt,0,,bench.figure,1e999", "tt,0,,bench.figure,1.0V", "tt,0,,bench.figure,0x10", "tt,0,,bench.figure,1_0",
])
def test_reader_refuses_garbled_line(tmp_path, line):
    path = write(tmp_path, ["tt,0,,bench.figure,1.0", line])
    with pytest.raises(JudgeError) as caught:
        judge.read_figures(path, CORNERS)
    assert str(caught.value).startswith(f"{path}:3: ")
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("text", ["", "# only a comment\n", "tt,0,,bench.figure,1.0\n", "corner,sample,figure,value\n"])
def test_reader_refuses_missing_header(tmp_path, text):
    path = tmp_path / "figures.csv"
    path.write_text(text)
    with pytest.raises(JudgeError, match="header"):
        judge.read_figures(path, CORNERS)


def test_reader_missing_file(tmp_path):
    with pytest.raises(JudgeError, match="file not found"):
        judge.read_figures(tmp_path / "absent.csv", CORNERS)


# command line
def passing_lines():
    lines = set()
    for item in ROWS:
        sharing = [other for other in ROWS if other.figure == item.figure]
        lows = [other.low for other in sharing if other.low is not None]
        highs = [other.high for other in sharing if other.high is not None]
        value = (max(lows) + min(highs)) / 2 if lows and highs else min(highs) / 2 if highs else max(lows) * 2
        for point in judge.points(item, CORNERS):
            lines.add(f"{point.corner},{point.sample},{point.at_text},{item.figure},{value:g}")
    return sorted(lines)


def run(capsys, path, *extra):
    code = main(["judge", str(path), "--limits", str(LIMITS), "--rows", str(PROJECT), *extra])
    return code, capsys.readouterr()


def test_command_met(tmp_path, capsys):
    code, output = run(capsys, write(tmp_path, passing_lines()))
    assert code == 0, output.out
    assert "every gating row met" in output.out


def test_command_gating_row_failed(tmp_path, capsys):
    lines = passing_lines() + ["sf,0,,vce.vce_max_v,1.50015"]
    code, output = run(capsys, write(tmp_path, lines))
    assert code == 1
    assert "hbt_vce_corners" in output.out
    assert "failed" in output.out


def test_command_stretch_row_failed(tmp_path, capsys):
    lines = passing_lines() + ["sf,0,,vce.vce_max_v,1.4"]
    code, output = run(capsys, write(tmp_path, lines))
    assert code == 0, output.out
    assert "failed (stretch)" in output.out


def test_command_gating_row_missing(tmp_path, capsys):
    lines = [line for line in passing_lines() if not line.startswith("fs,0,,ramp.window_ns")]
    code, output = run(capsys, write(tmp_path, lines))
    assert code == 1
    assert "ramp_window_corners: no ramp.window_ns at fs" in output.out


@pytest.mark.parametrize("which", ["figures", "limits", "rows", "garbled"])
def test_command_unreadable_input(tmp_path, capsys, which):
    figures = write(tmp_path, passing_lines() + (["tt,0,,vce.vce_max_v,nan"] if which == "garbled" else []))
    arguments = ["judge", str(figures), "--limits", str(LIMITS), "--rows", str(PROJECT)]
    absent = str(tmp_path / "absent")
    index = {"figures": 1, "limits": 3, "rows": 5}.get(which)
    if index:
        arguments[index] = absent
    assert main(arguments) == 2
    error = capsys.readouterr().err
    assert error.startswith("boats: ")
    assert (absent if index else str(figures)) in error
