import re
from pathlib import Path

import pytest

from boats import ngspice
from boats.ngspice import RunnerError
from boats.spec import read_spec
from conftest import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ngspice"
WORKERS = 4


@pytest.fixture(scope="module")
def spec():
    return read_spec(ROOT / "signoff" / "vtc.limits.toml", ROOT / "design" / "vtc.targets.toml")


@pytest.fixture(scope="module")
def cell(cell_netlist):
    return ngspice.parametrise(cell_netlist.read_text())


def amplitude_run(spec, cell, folder, case="amplitude", amplitudes=(1.0, 0.3, 2.0), **options):
    candidates = [{"amplitude": amplitude} for amplitude in amplitudes]
    options = {"chunk": len(candidates), **options}
    return ngspice.run((CASES / f"{case}.sp").read_text(), cell, candidates, [spec.corner("tt")], folder,
                       workers=WORKERS, **options)


# sizes as parameters

def test_a_device_line_becomes_parameters():
    cell = ngspice.parametrise((CASES / "small_cell.spice").read_text())
    lines = cell.text.split("\n")
    mps = "XMPS SRC PBG VDD VDD sg13_hv_pmos w={ramp_mps_w} l={ramp_mps_l} ng={ramp_mps_ng} m={ramp_mps_m}"
    assert mps in lines
    assert "XQ1 C1 VIN E VSS npn13G2 Nx={comparator_q1_nx}" in lines
    assert ".param ramp_mps_w=4e-06 ramp_mps_l=4e-06 ramp_mps_ng=1 ramp_mps_m=2" in lines
    assert cell.defaults["ramp_rf1_w"] == pytest.approx(0.5e-6, rel=1e-12)
    assert cell.defaults["ramp_cr_l"] == pytest.approx(36.5e-6, rel=1e-12)
    assert cell.defaults["ramp_dcl_l"] == pytest.approx(3e-6, rel=1e-12)
    assert cell.defaults["comparator_rl1_b"] == 1

    # the defaults come before their block and stay global
    assert lines.index(".param ramp_mps_w=4e-06 ramp_mps_l=4e-06 ramp_mps_ng=1 ramp_mps_m=2") < \
        lines.index(".subckt vtc_ramp VDD VSS IBIAS RST RAMP")


def test_the_drawn_cell_has_the_names_of_the_device_deck(cell):
    sizes = r"\{((?:ramp|comparator)_\w+_(?:w|l|m|ng|b|nx))\}"
    used = set(re.findall(sizes, (ROOT / "boats" / "devices.sp").read_text()))
    assert used <= set(cell.defaults)


@pytest.mark.parametrize("case, message", [
    ("garbled_size", "XRF1 w=half is not a number"),
    ("foreign_device", "XQ1 is a pnpMPA"),
])
def test_a_netlist_that_cannot_be_parametrised_fails(case, message):
    with pytest.raises(RunnerError, match=re.escape(message)):
        ngspice.parametrise((CASES / f"{case}.spice").read_text())


def test_a_netlist_without_the_comparator_fails():
    text = (CASES / "small_cell.spice").read_text().replace(".subckt vtc_comparator", ".subckt other")
    with pytest.raises(RunnerError, match="0 .subckt vtc_comparator"):
        ngspice.parametrise(text)


def test_an_unknown_parameter_fails_with_its_name(spec, cell, tmp_path):
    candidates = [{"ramp_mps_l": 4e-6}, {"ramp_mps_l": 4e-6, "ramp_nosuch_l": 1e-6}]
    with pytest.raises(RunnerError, match="candidate 1: unknown parameter ramp_nosuch_l"):
        ngspice.run(ngspice.CANDIDATE.read_text(), cell, candidates, [spec.corner("tt")], tmp_path)
    assert not list(tmp_path.iterdir())


def test_a_bench_without_a_control_block_fails(spec, cell, tmp_path):
    text = re.sub(r"(?s)\.control.*\.endc\n", "", (CASES / "amplitude.sp").read_text())
    with pytest.raises(RunnerError, match="exactly one .control block"):
        ngspice.run(text, cell, [{}], [spec.corner("tt")], tmp_path)


def altered_bench(*lines, default="1"):
    text = (CASES / "amplitude.sp").read_text().replace(".param amplitude=1", f".param amplitude={default}")
    return text.replace("set num_threads=1\n", "set num_threads=1\n" + "".join(f"{line}\n" for line in lines))


def test_a_bench_may_alter_its_own_parameter():
    bench = ngspice.read_bench(altered_bench("alterparam amplitude=2", "reset"))
    assert bench.altered == ("amplitude",)
    assert "alterparam amplitude=2" in bench.control


@pytest.mark.parametrize("line, default, message", [
    ("alterparam nosuch=2", "1", "alterparam nosuch is no parameter"),
    ("alterparam ramp_mps_l=5u", "1", "alterparam ramp_mps_l is no parameter"),
    ("alterparam amplitude=2", "{2/2}", "the default of amplitude, which the bench alters"),
    ("alterparam amplitude", "1", "'alterparam amplitude' is not alterparam NAME=VALUE"),
    ("alterparam xdut amplitude=2", "1", "'alterparam xdut amplitude=2' is not alterparam NAME=VALUE"),
    ("cd waves", "1", "'cd waves' would upset the runner's loop"),
])
def test_a_control_line_that_would_upset_the_loop_fails(line, default, message):
    with pytest.raises(RunnerError, match=re.escape(message)):
        ngspice.read_bench(altered_bench(line, default=default))


# runs

def test_a_batch_candidate_agrees_with_its_deck_run_alone(spec, cell, tmp_path):
    changed = {"ramp_mps_l": 5e-6, "comparator_mnt_m": 3, "comparator_rl1_l": 17e-6, "comparator_rl2_l": 17e-6}
    results = ngspice.run(ngspice.CANDIDATE.read_text(), cell, [{}, changed], [spec.corner("tt")],
                          tmp_path / "batch", workers=WORKERS)
    assert all(result.passed for result in results.values()), results

    # the same values as the deck's own defaults, in a process of its own
    alone = cell.text
    for name, value in changed.items():
        alone, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value:.12g}", alone)
        assert count == 1
    body = ngspice.CANDIDATE.read_text().split("\n", 1)[1].replace(".end\n", "")
    found = run_deck(tmp_path / "alone", alone + "\n" + body, "alone")
    batch = results[("tt", 1)].figures
    assert set(batch) == {"supply_ua", "ramp_ua", "stage_noise_uv"}
    for name, value in batch.items():
        assert value == pytest.approx(found[name], rel=1e-6), name

    # the change shows
    assert batch["ramp_ua"] != pytest.approx(results[("tt", 0)].figures["ramp_ua"], rel=1e-3)


def test_a_failed_measure_fails_its_candidate_alone(spec, cell, tmp_path):
    results = amplitude_run(spec, cell, tmp_path)
    assert results[("tt", 0)].passed and results[("tt", 2)].passed
    assert re.match(r"ngspice: Error: measure\s+half_s\b", results[("tt", 1)].reason), results[("tt", 1)]
    assert not results[("tt", 1)].figures
    assert results[("tt", 2)].figures["peak_v"] == pytest.approx(2.0, rel=1e-3)
    assert results[("tt", 0)].figures["supply_v"] == pytest.approx(3.3)
    assert list((tmp_path).iterdir()) == [tmp_path / "tt_0000"]


@pytest.mark.parametrize("case, reason", [
    ("printed_twice", "supply_v printed twice"),
    ("infinite", "supply_v = -inf is not finite"),
    ("rejected_line", "is not a valid resistor instance line, ignored"),
])
def test_garbled_output_fails_every_candidate(spec, cell, tmp_path, case, reason):
    results = amplitude_run(spec, cell, tmp_path, case, amplitudes=(1.0, 2.0))
    for result in results.values():
        assert not result.passed and reason in result.reason, result


def test_a_crash_fails_its_candidate_and_the_rest_run_again(spec, cell, tmp_path):
    results = amplitude_run(spec, cell, tmp_path, amplitudes=(1.0, 1.5, 2.0),
                            program=str(CASES / "crashing_ngspice"))
    assert results[("tt", 0)].passed and results[("tt", 2)].passed
    assert results[("tt", 1)].reason == "ngspice stopped inside this candidate (exit code 139)"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["tt_0000", "tt_0002"]


def test_each_candidate_runs_in_its_own_folder(spec, cell, tmp_path):
    text = (CASES / "amplitude.sp").read_text().replace("print supply_v\n", "print supply_v\nwrdata wave v(b)\n")
    results = ngspice.run(text, cell, [{"amplitude": 1.0}, {"amplitude": 1.5}, {"amplitude": 2.0}],
                          [spec.corner("tt")], tmp_path, workers=WORKERS, chunk=3,
                          program=str(CASES / "crashing_ngspice"))
    assert results[("tt", 0)].folder == tmp_path / "tt_0000" / "candidate_0000"
    assert results[("tt", 1)].folder == tmp_path / "tt_0000" / "candidate_0001"
    assert results[("tt", 2)].folder == tmp_path / "tt_0002" / "candidate_0002"
    assert all(result.folder.is_dir() for result in results.values())

    # what the bench writes stays with its candidate
    assert (results[("tt", 0)].folder / "wave").is_file() and (results[("tt", 2)].folder / "wave").is_file()
    assert not (results[("tt", 1)].folder / "wave").exists() and not (tmp_path / "tt_0000" / "wave").exists()


def test_a_missing_simulator_fails(spec, cell, tmp_path):
    with pytest.raises(RunnerError, match="nokit-ngspice is not on PATH"):
        amplitude_run(spec, cell, tmp_path, program="nokit-ngspice")


def test_a_time_out_fails(spec, cell, tmp_path):
    results = amplitude_run(spec, cell, tmp_path, amplitudes=(1.0, 2.0), guard_s=0.01)
    for result in results.values():
        assert not result.passed and "time-out after 0.01 s" in result.reason


def test_results_come_in_the_candidates_order(spec, cell, tmp_path):
    amplitudes = (2.0, 1.0, 1.8, 1.2, 1.6)
    corners = [spec.corner("ss_hot"), spec.corner("tt")]
    results = ngspice.run((CASES / "amplitude.sp").read_text(), cell, [{"amplitude": a} for a in amplitudes], corners,
                          tmp_path, workers=WORKERS, chunk=1)
    assert list(results) == [(corner, index) for corner in ("ss_hot", "tt") for index in range(len(amplitudes))]
    for (corner, index), result in results.items():
        assert result.figures["peak_v"] == pytest.approx(amplitudes[index], rel=1e-3)
        assert result.figures["supply_v"] == pytest.approx(spec.corner(corner).vdd)


# deck

@pytest.fixture(scope="module")
def small_cell():
    return ngspice.parametrise((CASES / "small_cell.spice").read_text())


def candidate_lines(text, index):
    lines = text.split("\n")
    return lines[lines.index(f"echo @@boats begin {index}") + 1:lines.index(f"echo @@boats end {index}")]


@pytest.mark.parametrize("second, value", [({}, "1"), ({"amplitude": 1.5}, "1.5")])
def test_the_second_candidate_undoes_the_bench_alterparam(spec, small_cell, second, value):
    bench = ngspice.read_bench(altered_bench("alterparam amplitude=2", "reset"))
    text = ngspice.deck(bench, small_cell, spec.corner("tt"), [(0, {}), (1, second)])
    assert candidate_lines(text, 1)[:2] == [f"alterparam amplitude={value}", "reset"]
    assert not candidate_lines(text, 0)[0].startswith("alterparam")


def test_the_bench_alterparam_does_not_reach_the_next_candidate(spec, cell, tmp_path):
    text = altered_bench().replace("print supply_v\n", "print supply_v\nalterparam amplitude=3\nreset\n")
    results = ngspice.run(text, cell, [{}, {}], [spec.corner("tt")], tmp_path, workers=WORKERS, chunk=2)
    assert results[("tt", 1)].figures["peak_v"] == pytest.approx(1.0, rel=1e-3), results


def test_a_parameter_that_nothing_changes_is_not_set_again(spec, small_cell):
    bench = ngspice.read_bench(altered_bench())
    text = ngspice.deck(bench, small_cell, spec.corner("tt"), [(0, {}), (1, {})])
    assert candidate_lines(text, 1)[0] == "reset"


def test_the_control_lines_run_inside_the_candidate_folder(spec, small_cell):
    bench = ngspice.read_bench(altered_bench())
    text = ngspice.deck(bench, small_cell, spec.corner("tt"), [(0, {}), (1, {})])
    assert candidate_lines(text, 0) == ["cd candidate_0000", *bench.control, "destroy all", "cd .."]
    assert candidate_lines(text, 1)[1:] == ["cd candidate_0001", *bench.control, "destroy all", "cd .."]


# unit of work

@pytest.mark.parametrize("count, corners, workers, chunk", [
    (32, 5, 4, 8), (32, 1, 4, 8), (3, 1, 4, 1), (32, 1, 1, 32),
])
def test_chunks_fill_the_workers(count, corners, workers, chunk):
    assert ngspice._chunk(count, corners, workers) == chunk


# reading the output

def output(*blocks, before="Circuit: * amplitude"):
    return "\n".join([before, *(line for block in blocks for line in block)])


def block(index, *lines, end=True):
    return [f"@@boats begin {index}", *lines] + ([f"@@boats end {index}"] if end else [])


FIGURES = ("peak_v", "supply_v")
GOOD = ("peak_v = 1.0e+00", "supply_v = 3.3e+00")


@pytest.mark.parametrize("lines, reason", [
    (("peak_v = 1.0e+00",), "no supply_v printed"),
    (GOOD + ("peak_v = 1.0e+00",), "peak_v printed twice"),
    (("peak_v = nan", "supply_v = 3.3e+00"), "peak_v = nan is not finite"),
    (("peak_v = one", "supply_v = 3.3e+00"), "peak_v = one is not a number"),
    (GOOD + ("Error: no such vector x",), "ngspice: Error: no such vector x"),
])
def test_a_garbled_candidate_fails_alone(lines, reason):
    results, rest = ngspice.parse(output(block(0, *GOOD), block(1, *lines), block(2, *GOOD)), [0, 1, 2], FIGURES,
                                  "tt", None)
    assert results[0].passed and results[2].passed and rest == []
    assert results[1].reason == reason


def test_a_name_that_is_no_figure_may_be_printed_many_times():
    results, rest = ngspice.parse(output(block(0, "step_v = 1.0", "step_v = 2.0", *GOOD),
                                         block(1, "peak_v = 0.5", *GOOD)), [0, 1], FIGURES, "tt", None)
    assert results[0].figures == {"peak_v": 1.0, "supply_v": 3.3}
    assert results[1].reason == "peak_v printed twice"


def test_output_that_stops_inside_a_candidate_leaves_the_rest_to_run():
    results, rest = ngspice.parse(output(block(4, *GOOD), block(5, *GOOD, end=False)), [4, 5, 6, 7], FIGURES, "tt",
                                  "exit code 139")
    assert results[4].passed
    assert results[5].reason == "ngspice stopped inside this candidate (exit code 139)"
    assert rest == [6, 7]


def test_a_marker_out_of_order_is_garbled():
    results, rest = ngspice.parse(output(block(0, *GOOD), block(2, *GOOD)), [0, 1, 2], FIGURES, "tt", None)
    assert results[0].passed
    assert results[1].reason == "garbled output '@@boats begin 2'"
    assert rest == [2]


def test_an_error_before_the_first_candidate_fails_them_all():
    text = output(block(0, *GOOD), block(1, *GOOD), before="Warning: 'rloose a' is not a valid resistor instance "
                                                          "line, ignored!")
    results, rest = ngspice.parse(text, [0, 1], FIGURES, "tt", None)
    assert all("ignored" in result.reason for result in results.values()) and rest == []


def test_a_bad_exit_after_the_last_candidate_fails_them_all():
    results, rest = ngspice.parse(output(block(0, *GOOD), block(1, *GOOD)), [0, 1], FIGURES, "tt", "exit code 1")
    assert all(result.reason == "ngspice ended badly (exit code 1) after the last candidate"
               for result in results.values())


def test_no_output_fails_every_candidate():
    results, rest = ngspice.parse("", [0, 1], FIGURES, "tt", "exit code 127")
    assert all(result.reason == "ngspice ran no candidate (exit code 127)" for result in results.values())
    assert rest == []


@pytest.mark.parametrize("first, second", [(1.0, 1.5), (1.5, 1.0)])
def test_the_largest_difference_of_two_runs_in_both_orders(first, second):
    one = {("tt", 0): ngspice.Result("tt", 0, {"peak_v": first, "supply_v": 3.3})}
    other = {("tt", 0): ngspice.Result("tt", 0, {"peak_v": second, "supply_v": 3.3})}
    assert ngspice.largest_difference(one, other) == pytest.approx(0.5 / 1.5)
    assert ngspice.largest_difference(other, one) == pytest.approx(0.5 / 1.5)
