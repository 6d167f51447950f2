import copy
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from boats import devices, judge, ngspice, noise, optimise, start
from boats.optimise import Decision, Evaluation, OptimiseError, Trial
from boats.spec import Row

from conftest import LIMITS, ROWS, SIZES, TARGETS, run_noise_bench

BOLTZMANN = 1.380649e-23


# edge of a bound

@pytest.mark.parametrize("boundary", [0, 3, 7, 9])
@pytest.mark.parametrize("inside", [0, 3, 7, 9])
def test_edge_finds_the_last_passing_point_upward(boundary, inside):
    grid = tuple(range(10))
    if inside > boundary:
        with pytest.raises(OptimiseError, match="fails its own bound"):
            optimise.edge(grid, lambda value: value <= boundary, inside, upward=True)
        return
    assert optimise.edge(grid, lambda value: value <= boundary, inside, upward=True) == boundary


@pytest.mark.parametrize("boundary", [0, 2, 6, 9])
@pytest.mark.parametrize("inside", [2, 6, 9])
def test_edge_finds_the_last_passing_point_downward(boundary, inside):
    grid = tuple(range(10))
    if inside < boundary:
        with pytest.raises(OptimiseError):
            optimise.edge(grid, lambda value: value >= boundary, inside, upward=False)
        return
    assert optimise.edge(grid, lambda value: value >= boundary, inside, upward=False) == boundary


def test_a_value_off_the_grid_fails():
    with pytest.raises(OptimiseError, match="not on the grid"):
        optimise.nearest((1.0, 1.5, 2.0), 1.2)


# sizes of a choice, on a made-up equation layer

def made(sizes):
    measured = {"rs_ohm": 684e3, "load_ohm": 20e3}
    return {"tt": (measured, SimpleNamespace(figures={})), "ss_hot": (measured, SimpleNamespace(figures={}))}


@pytest.fixture
def space(spec):
    return optimise.Space(spec, start.read_rules(TARGETS), devices.read_sizes(SIZES), made)


def test_drawn_choice_gives_the_drawn_sizes(space):
    changes = space.changes(space.drawn())
    for (block, device, key), value in changes.items():
        if (device, key) in (("MPS", "l"), ("RS", "b")) and block == "vtc_comparator":
            continue
        assert space.sizes[block][device].get(key, 1) == pytest.approx(value), (block, device, key)


def test_source_scales_capacitor_reset_limit_and_reset_diode(space):
    drawn = space.drawn()
    sizes = space.sizes_of({**drawn, "source": 2 * drawn["source"]})
    ramp_sizes = sizes["vtc_ramp"]
    side = space.sizes["vtc_ramp"]["CR"]["w"] * math.sqrt(2)
    assert abs(ramp_sizes["CR"]["w"] - side) <= 0.25
    assert ramp_sizes["CR"]["l"] == ramp_sizes["CR"]["w"]
    assert ramp_sizes["MNI"]["m"] == 2 * space.sizes["vtc_ramp"]["MNI"]["m"]
    assert ramp_sizes["MNV"]["w"] == pytest.approx(2 * space.sizes["vtc_ramp"]["MNV"]["w"])
    assert {ramp_sizes[device]["w"] for device in ("MPS", "MPD", "MPK")} == {2 * drawn["source"]}
    assert ramp_sizes["MPR"]["w"] == space.sizes["vtc_ramp"]["MPR"]["w"]


def test_fold_counts_over_the_tail_and_pairs_move_together(space):
    sizes = space.sizes_of({**space.drawn(), "tail": 6, "fold": 2, "emitters": 3, "load": 12.5})
    comparator = sizes["vtc_comparator"]
    assert comparator["MNT"]["m"] == 6
    assert comparator["MPF1"]["m"] == comparator["MPF2"]["m"] == 8
    assert comparator["Q1"]["nx"] == comparator["Q2"]["nx"] == 3
    assert comparator["RL1"]["l"] == comparator["RL2"]["l"] == 12.5


def test_an_unknown_decision_fails_with_its_name(space):
    with pytest.raises(OptimiseError, match="unknown decision width"):
        space.changes({"width": 2.0})


# runner parameters

@pytest.fixture(scope="module")
def cell(cell_netlist):
    return ngspice.parametrise(cell_netlist.read_text())


def test_parameters_are_the_changed_sizes_in_si(space, cell):
    sizes = space.sizes_of({**space.drawn(), "source_length": 6.0, "emitters": 2})
    found = optimise.parameters(sizes, space.sizes, cell)
    assert found["ramp_mps_l"] == pytest.approx(6e-6)
    assert found["comparator_q1_nx"] == 2
    assert "ramp_mnb_w" not in found


def test_an_unknown_device_fails_with_its_name(space, cell):
    sizes = copy.deepcopy(space.sizes)
    sizes["vtc_ramp"]["MZZ"] = {"model": "sg13_hv_nmos", "w": 1.0, "l": 1.0, "m": 1}
    with pytest.raises(OptimiseError, match=r"\[vtc_ramp.MZZ\] w"):
        optimise.parameters(sizes, {**space.sizes, "vtc_ramp": {**space.sizes["vtc_ramp"], "MZZ": {}}}, cell)


def test_a_garbled_sizes_file_fails_with_its_name(tmp_path):
    path = tmp_path / "vtc.sizes.toml"
    path.write_text("[vtc_ramp.MNB\nw = 4.0\n")
    with pytest.raises(devices.DeviceError, match="vtc.sizes.toml: bad TOML"):
        devices.read_sizes(path)


def test_a_netlist_older_than_the_sizes_fails(space, cell):
    sizes = copy.deepcopy(space.sizes)
    sizes["vtc_ramp"]["MPS"]["l"] = 5.0
    with pytest.raises(OptimiseError, match="ramp_mps_l .* make netlist"):
        optimise.check_netlist(cell, sizes, Path("vtc.spice"))
    optimise.check_netlist(cell, space.sizes, Path("vtc.spice"))


# constraints

CORNERS = ("tt", "ss_hot")


def rows_and_corners(spec, order):
    rows = (Row("noise", "noise.total_mv", None, 1.0, "mV", 0, (), False),
            Row("window", "ramp.window_ns", None, 250.0, "ns", 0, (), False),
            Row("vce_window", "vce.vce_window_min_v", 0.4, None, "V", 0, (), False),
            Row("stretch_current", "supply.current_ua", None, 100.0, "uA", 0, (), True))
    return rows, [spec.corner(name) for name in order]


def evaluation(values):
    records = []
    for corner, figures in values.items():
        records += [judge.record(corner, figure, value) for figure, value in figures.items()]
    records.append(judge.record(judge.EVERY_CORNER, "vtc.area_um2", 20000.0))
    return Evaluation(records)


def good(noise_mv=0.5, window=200.0, vce=0.6, current=120.0):
    return {"noise.total_mv": noise_mv, "ramp.window_ns": window, "vce.vce_window_min_v": vce,
            "supply.current_ua": current}


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
@pytest.mark.parametrize("figure, inside, past", [("noise.total_mv", 0.999, 1.001), ("ramp.window_ns", 249.9, 250.1),
                                                  ("vce.vce_window_min_v", 0.401, 0.399)])
def test_one_corner_just_past_a_limit_rejects_the_candidate(spec, order, figure, inside, past):
    rows, corners = rows_and_corners(spec, order)
    for value, feasible in ((inside, True), (past, False)):
        values = {"tt": good(), "ss_hot": {**good(), figure: value}}
        trial = optimise.assess(Trial("tpe", 1, {}, evaluation(values)), rows, corners)
        assert trial.feasible is feasible
        assert max(trial.violation) > 0 if not feasible else max(trial.violation) <= 0
        if not feasible:
            assert any("at ss_hot" in text for text in trial.failing)


def test_a_stretch_row_does_not_reject(spec):
    rows, corners = rows_and_corners(spec, CORNERS)
    values = {"tt": good(current=140.0), "ss_hot": good()}
    trial = optimise.assess(Trial("tpe", 1, {}, evaluation(values)), rows, corners)
    assert trial.feasible
    assert trial.current_ua == 140.0


def test_a_missing_corner_rejects_the_candidate(spec):
    rows, corners = rows_and_corners(spec, CORNERS)
    trial = optimise.assess(Trial("tpe", 1, {}, evaluation({"tt": good()})), rows, corners)
    assert not trial.feasible
    assert optimise.FAILED_RATE in trial.violation


def test_the_worst_corner_sets_the_objective(spec):
    rows, corners = rows_and_corners(spec, CORNERS)
    for first, second in ((0.4, 0.6), (0.6, 0.4)):
        values = {"tt": good(noise_mv=first), "ss_hot": good(noise_mv=second)}
        trial = optimise.assess(Trial("tpe", 1, {}, evaluation(values)), rows, corners)
        assert trial.noise_mv == 0.6


def test_budget_rows_reject_a_candidate_over_the_landed_current(spec):
    rows, corners = rows_and_corners(spec, CORNERS)
    rows = rows + optimise.budget_rows(121.0, 20000.0)
    for current, feasible in ((120.9, True), (121.1, False)):
        values = {"tt": good(current=current), "ss_hot": good()}
        assert optimise.assess(Trial("tpe", 1, {}, evaluation(values)), rows, corners).feasible is feasible


# best, reach and front

def trial(number, noise_mv, current=100.0, feasible=True, passed=True):
    found = Trial("tpe", number, {}, Evaluation(reason="" if passed else "ngspice stopped"))
    found.noise_mv, found.current_ua, found.feasible, found.meets = noise_mv, current, feasible, feasible
    return found


def test_a_failed_run_is_never_the_best():
    failed = trial(1, 0.1, passed=False)
    assert optimise.best([failed, trial(2, 0.5)]).number == 2
    assert optimise.best([failed]) is None


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_best_of_unequal_candidates_in_both_orders(order):
    trials = [trial(1, 0.6), trial(2, 0.45), trial(3, 0.3, feasible=False)]
    assert optimise.best([trials[index] for index in order]).number == 2


def test_trials_to_within_five_percent():
    # 0.525 mV is 5 % over 0.5 mV, so trial 2 is just outside and trial 4 just inside
    trials = [trial(1, 0.8), trial(2, 0.526), trial(3, 0.5, feasible=False), trial(4, 0.524)]
    assert optimise.trials_to_within(trials, 0.5) == 4
    assert optimise.trials_to_within(trials, 0.45) is None
    assert optimise.trials_to_within(list(reversed(trials)), 0.5) == 4
    assert optimise.trials_to_within(trials, 0.8, after=1) == 2
    assert optimise.trials_to_within(trials, 0.5, after=4) is None


@pytest.mark.parametrize("reverse", [False, True])
def test_front_keeps_the_undominated(reverse):
    trials = [trial(1, 0.5, 120.0), trial(2, 0.6, 100.0), trial(3, 0.65, 110.0), trial(4, 0.4, 130.0),
              trial(5, 0.3, 90.0, feasible=False)]
    found = optimise.front(list(reversed(trials)) if reverse else trials)
    assert [item.number for item in found] == [2, 1, 4]


# noise at the crossing against the hand form

def crossing(gain=7.0, comparator_density=1e-16, current_density=1e-24, capacitance=2e-12, current=10e-6):
    frequencies = [1e3 * 10 ** (step / 4000) for step in range(0, 4000 * 7 + 1)]
    return noise.Crossing(2.1, 0.0, gain, current, capacitance,
                          tuple((frequency, comparator_density) for frequency in frequencies),
                          tuple((frequency, current_density) for frequency in frequencies))


def test_crossing_noise_matches_the_white_forms():
    # White densities give the comparator S (f_high - f_low) / G^2, the ramp S_I T / (2 C^2) of equation 4.10 up
    # to the band's top, and kT/C.
    window, reset_level = 200e-9, 0.9
    found = crossing()
    band_high = 2 ** 8 / (2 * window)
    time = (found.level - reset_level) * found.capacitance / found.current
    comparator = 1e-16 * (band_high - 1e3) / 7.0 ** 2
    ramp_noise = 1e-24 * time / (2 * found.capacitance ** 2) * (1 - 1 / (math.pi ** 2 * time * band_high))
    ktc = BOLTZMANN * 300.15 / found.capacitance
    total = optimise.crossing_noise(reset_level, found, window, 27.0)
    assert total == pytest.approx(math.sqrt(comparator + ramp_noise + ktc), rel=0.01)
    assert math.sqrt(comparator) / total > 0.1
    assert math.sqrt(ramp_noise) / total > 0.1


def test_crossing_noise_refuses_a_reset_level_above_the_crossing():
    with pytest.raises(noise.NoiseError, match="not below the crossing"):
        optimise.crossing_noise(2.2, crossing(), 200e-9, 27.0)


# figures of a run

def test_a_failed_run_fails_its_records(spec, tmp_path):
    result = ngspice.Result("tt", 0, reason="ngspice: Error: The operating point could not be simulated")
    with pytest.raises(OptimiseError, match="operating point"):
        optimise.corner_records(result, spec.corner("tt"), (1.1, 2.1))


def test_a_run_without_its_files_fails(spec, tmp_path):
    figures = {name: 1.0 for name in optimise.PRINTED}
    result = ngspice.Result("tt", 0, figures, "", tmp_path)
    with pytest.raises(Exception, match="ramp"):
        optimise.corner_records(result, spec.corner("tt"), (1.1, 2.1))


def test_rows_the_testbench_cannot_measure_are_left_to_sign_off(spec):
    rows, left = optimise.constraint_rows(LIMITS, ROWS, [spec.corner(name) for name in optimise.CORNERS])
    names = {row.name for row in rows}
    assert {"input_noise", "ramp_nonlinearity", "cell_area", "pair_vce_in_window", "out_toggles"} <= names
    assert all(row.samples == 0 and not row.at for row in rows)
    assert any(line.startswith("delay_spread:") for line in left)
    assert any(line.startswith("hbt_vce_cold_samples:") for line in left)
    assert not names & {"delay_spread", "rst_to_out", "hbt_vce_cold_samples"}


# the optimiser's testbench against the sign-off testbenches, at tt on the schematic

def test_testbench_figures_match_the_noise_and_ramp_testbenches(cell_netlist, cell, spec, tmp_path):
    corner = spec.corner("tt")
    results = ngspice.run(optimise.BENCH.read_text(), cell, [{}], [corner], tmp_path / "runs", workers=1,
                          figures=optimise.PRINTED)
    records = {item.figure: item.value for item in optimise.corner_records(results[("tt", 0)], corner, (1.1, 2.1))}

    # noise at B against the noise testbench's worst crossing, B, with the ramp integrated on the capacitor alone
    # as the optimiser's testbench takes it
    code, figures, errors = run_noise_bench(tmp_path / "noise", cell_netlist)
    assert code == 0, errors
    assert figures["worst_level_v"] == pytest.approx(2.1)
    assert records["noise.total_mv"] == pytest.approx(figures["total_capacitor_mv"], rel=0.03)

    # window against the noise testbench's small-signal window, current against the branches of the mirror ratios
    assert records["ramp.window_ns"] == pytest.approx(figures["window_ns"], rel=0.03)
    assert records["ramp.nonlinearity_pct"] < 0.1
    assert records["supply.out_rises"] == 5
    branches = devices.currents(devices.read_sizes(SIZES), spec.targets.bias_a).supply * 1e6
    assert records["supply.current_ua"] == pytest.approx(branches, rel=0.05)


# searches on a made-up evaluation

def fake_space(space):
    space.decisions = {"tail": Decision("tail", tuple(float(value) for value in range(1, 9)), 0, 7, "", ""),
                       "load": Decision("load", tuple(value / 2 for value in range(10, 51)), 0, 40, "", ""),
                       "emitters": Decision("emitters", (1.0, 2.0, 3.0), 0, 0, "", "")}
    return space


def fake_evaluate(choices):
    # noise falls with tail and load, current rises with tail, and a load over 22 um breaks the run
    found = []
    for choice in choices:
        if choice["load"] > 22:
            found.append(Evaluation(reason="ngspice: Error: The operating point could not be simulated"))
            continue
        noise_mv = 0.3 + 0.4 / choice["tail"] + 2.0 / choice["load"]
        found.append(evaluation({corner: good(noise_mv=noise_mv, current=60 + 10 * choice["tail"])
                                 for corner in CORNERS}))
    return found


@pytest.mark.parametrize("method", ["tpe", "random"])
def test_a_seeded_search_repeats_and_never_picks_a_failed_run(spec, space, method):
    rows, corners = rows_and_corners(spec, CORNERS)
    rows = rows + optimise.budget_rows(130.0, 30000.0)
    space = fake_space(space)
    first = {"tail": 2.0, "load": 10.0, "emitters": 1.0} if method == "tpe" else None
    runs = [optimise.search_optuna(method, space, fake_evaluate, rows, corners, 24, 1, 8, first) for _ in range(2)]
    assert [trial.choice for trial in runs[0]] == [trial.choice for trial in runs[1]]
    assert len(runs[0]) == 24
    if first:
        assert runs[0][0].choice == first
    chosen = optimise.best(runs[0])
    assert chosen.evaluation.passed and chosen.choice["load"] <= 22 and chosen.current_ua <= 130
    assert {trial.choice["emitters"] for trial in runs[0]} == {1.0}


def test_nsga2_runs_its_count_and_keeps_failed_runs_off_the_front(spec, space):
    rows, corners = rows_and_corners(spec, CORNERS)
    trials = optimise.search_nsga2(fake_space(space), fake_evaluate, rows, corners, 24, 1, 8)
    assert len(trials) == 24
    assert all(item.evaluation.passed for item in optimise.front(trials))
    assert {trial.choice["emitters"] for trial in trials} == {1.0}
