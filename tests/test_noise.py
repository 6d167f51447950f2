import math
import os
import shutil
import subprocess
import sys

import numpy
import pytest

from boats import noise
from conftest import KIT, MODELS, ROOT, TYPICAL, run_noise_bench

CASES = ROOT / "tests" / "cases" / "noise"
BOLTZMANN = 1.380649e-23

# a flat first-stage output and a flat ramp current density, 1 kHz to 2 GHz
FREQUENCIES = [1e3 * 10 ** (index / 20) for index in range(127)]


def crossing(level, comparator_density, ramp_density, gain=7.0, current=10e-6, capacitance=2e-12, offset=0.0):
    return noise.Crossing(level, offset, gain, current, capacitance,
                          tuple((frequency, comparator_density ** 2) for frequency in FREQUENCIES),
                          tuple((frequency, ramp_density ** 2) for frequency in FREQUENCIES))


def measured(densities, reset_level=0.95, resistance=0.0, order=(0, 1, 2)):
    """densities holds (comparator, ramp) for 1.1 V, 1.6 V and 2.1 V; order places them in the tuple."""
    found = [crossing(level, *pair) for level, pair in zip((1.1, 1.6, 2.1), densities)]
    return noise.Measurement(reset_level, resistance, tuple(found[index] for index in order))


def figures_of(measurement, temperature=27):
    lines = noise.report(measurement, temperature)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


FLAT = [(2e-7, 1e-12)] * 3


# figures against a hand calculation

def test_flat_densities_against_the_hand_calculation():
    figures = figures_of(measured(FLAT))

    # window (2.1 - 1.1) V at 10 uA into 2 pF is 200 ns, so the band tops at 256 / 400 ns = 640 MHz
    assert figures["window_ns"] == pytest.approx(200, rel=1e-9)
    band = 640e6 - 1e3
    assert figures["band_high_mhz"] == pytest.approx(640, rel=1e-9)

    # comparator: a flat output density over the band, referred by the gain
    assert figures["comp_mv"] * 1e-3 == pytest.approx(2e-7 * math.sqrt(band) / 7.0, rel=1e-6)

    # ramp: white current noise integrated for T on C gives S T / (2 C^2), T from 0.95 V to 2.1 V at 5 V/us
    time = (2.1 - 0.95) / 5e6
    white = (1e-12) ** 2 * time / (2 * (2e-12) ** 2)
    assert (figures["ramp_mv"] * 1e-3) ** 2 == pytest.approx(white, rel=0.02)

    # kT/C at 27 C on 2 pF
    assert figures["ktc_mv"] * 1e-3 == pytest.approx(math.sqrt(BOLTZMANN * 300.15 / 2e-12), rel=1e-6)
    total = math.sqrt(figures["comp_mv"] ** 2 + figures["ramp_mv"] ** 2 + figures["ktc_mv"] ** 2)
    assert figures["total_mv"] == pytest.approx(total, rel=1e-5)
    assert figures["worst_level_v"] == 2.1


def test_slow_noise_through_the_reset_path_against_the_hand_calculation():
    # Current noise between 1 kHz and 2 kHz alone is constant over a conversion, so it moves RAMP by R + T/C per
    # ampere: 15 kohm in reset and 230 ns on 2 pF after it. A sign slip gives T/C - R and misses by 30 %.
    low = [(frequency, 1e-12 if frequency <= 2e3 * (1 + 1e-9) else 1e-30) for frequency in FREQUENCIES]
    ramp = tuple((frequency, density ** 2) for frequency, density in low)
    flat = tuple((frequency, 1e-40) for frequency in FREQUENCIES)
    crossings = tuple(noise.Crossing(level, 0.0, 7.0, 10e-6, 2e-12, flat, ramp) for level in (1.1, 1.6, 2.1))
    figures, _ = noise.evaluate(noise.Measurement(0.95, 15e3, crossings), 27)
    time = (2.1 - 0.95) / 5e6
    power = noise.integrate(list(ramp), 1e3, 1e6)
    expected = power * (15e3 + time / 2e-12) ** 2
    assert figures[2].ramp ** 2 == pytest.approx(expected, rel=0.01)

    # without the path, the capacitor alone
    alone, _ = noise.evaluate(noise.Measurement(0.95, 0.0, crossings), 27)
    assert alone[2].ramp ** 2 == pytest.approx(power * (time / 2e-12) ** 2, rel=0.01)


def test_total_just_past_the_row_is_reported_as_such():
    # a comparator density that with kT/C gives 1.0005 mV at every crossing, the ramp being far smaller
    band = 640e6 - 1e3
    ktc = BOLTZMANN * 300.15 / 2e-12
    density = math.sqrt(1.0005e-3 ** 2 - ktc) * 7.0 / math.sqrt(band)
    figures = figures_of(measured([(density, 1e-20)] * 3))
    assert 1.0 < figures["total_mv"] < 1.001


def test_a_negative_reset_path_fails():
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.evaluate(measured(FLAT, resistance=-1.0), 27)


# the worst of three crossings

@pytest.mark.parametrize("worst", [0, 2])
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_crossing_first_and_last(worst, order):
    densities = [(1e-7, 1e-13)] * 3
    densities[worst] = (4e-7, 1e-13)
    found = measured(densities, order=order)
    crossings = sorted(found.crossings, key=lambda item: item.level)
    figures = figures_of(noise.Measurement(found.reset_level, 0.0, tuple(crossings)))
    assert figures["worst_level_v"] == (1.1, 1.6, 2.1)[worst]
    levels = ("low", "mid", "high")
    assert figures["total_mv"] == max(figures[f"total_{name}_mv"] for name in levels)
    assert figures["comp_mv"] == figures[f"comp_{levels[worst]}_mv"]


# the search table

COLUMNS = noise.search_columns()


def search_table(null_mv=(0.1, 0.1, 0.1), reset_level=0.946, resistance=15e3, vdd=3.3):
    """A sweep along PATH as the bench writes it: reset, release, and the three levels with a tanh first stage."""
    rows = []

    def row(level, vin, ramp, rst, difference, current):
        rows.append([level, vin, ramp, rst, difference, current] + [0.5] * (len(COLUMNS) - 6))

    for step in range(9):
        level = reset_level - 0.02 + 0.005 * step
        row(level, 1.04, level, vdd, -0.35, -(level - reset_level) / resistance)
    for step in range(1, 41):
        row(reset_level + 0.02, 1.04, reset_level + 0.02, vdd * (1 - step / 40), -0.35, 10e-6)
    for level, null in zip((1.1, 1.6, 2.1), null_mv):
        for step in range(61):
            offset = -0.06 + 0.002 * step
            row(level, level + offset, level, 0.0, -0.35 * math.tanh((offset - null * 1e-3) / 0.05), 10.4e-6)
    header = "v-sweep " + " ".join(COLUMNS)
    return header + "\n" + "".join(f"{index:.1f} " + " ".join(f"{value:.10e}" for value in values) + "\n"
                                   for index, values in enumerate(rows))


def write_search(folder, text, reset_level=0.946):
    (folder / "reset.txt").write_text(f"reset_level = {reset_level}\n")
    path = folder / "search.txt"
    path.write_text(text)
    return path


def test_the_search_gives_the_reset_point_and_the_nulls(tmp_path):
    path = write_search(tmp_path, search_table(null_mv=(0.5, -2.0, 7.0)))
    table = noise.read_search(path)
    reset_level, resistance = noise.reset_point(table, 3.3, path)
    assert reset_level == pytest.approx(0.946, abs=1e-9)
    assert resistance == pytest.approx(15e3, rel=1e-6)
    for level, null in zip(noise.LEVELS_V, (0.5, -2.0, 7.0)):
        found = noise.find_null(table, level, path)
        assert found.offset == pytest.approx(null * 1e-3, abs=2e-7)
        assert found.bias == pytest.approx(null * 1e-3 + noise.BIASES_V[0], abs=1e-9)
        assert found.slope == pytest.approx(-0.35 / 0.05, rel=0.01)


def test_the_cubic_finds_the_null_where_a_line_misses():
    # a first stage that bends through its null, at 2 mV steps: a line misses by 21 uV, the cubic by 3 nV
    scale = numpy.arange(0.0, 20.0, 2.0)
    bent = (scale - 5.3) / 25
    values = -0.35 * numpy.tanh(bent) - 0.2 * bent ** 2
    line = scale[2] + values[2] / (values[2] - values[3]) * 2
    assert abs(line - 5.3) > 0.02
    assert noise.root(scale, values, 2) == pytest.approx(5.3, abs=1e-5)


def test_a_null_just_inside_the_search_passes(tmp_path):
    path = write_search(tmp_path, search_table(null_mv=(0.1, 56.5, -59.0)))
    table = noise.read_search(path)
    assert noise.find_null(table, 1.6, path).offset == pytest.approx(56.5e-3, abs=2e-7)
    assert noise.find_null(table, 2.1, path).offset == pytest.approx(-59.0e-3, abs=1e-6)


@pytest.mark.parametrize("null_mv, message", [
    ((0.1, 61.0, 0.1), "beyond the search's 60 mV"),
    ((0.1, 0.1, -61.0), "beyond the search's 60 mV"),
    ((0.1, 58.0, 0.1), "within 3 mV of the search's end"),
])
def test_a_null_out_of_reach_fails(tmp_path, null_mv, message):
    path = write_search(tmp_path, search_table(null_mv=null_mv))
    table = noise.read_search(path)
    with pytest.raises(noise.NoiseError, match=message):
        for level in noise.LEVELS_V:
            noise.find_null(table, level, path)


def test_a_null_crossed_twice_fails(tmp_path):
    text = search_table()
    lines = text.split("\n")
    # turn one point far below the null of A to the other sign
    words = lines[1 + 49 + 5].split()
    words[1 + COLUMNS.index("difference")] = "-1.0e-02"
    lines[1 + 49 + 5] = " ".join(words)
    path = write_search(tmp_path, "\n".join(lines))
    with pytest.raises(noise.NoiseError, match="crosses its null 3 times"):
        noise.find_null(noise.read_search(path), 1.1, path)


@pytest.mark.parametrize("change, message", [
    (lambda current, level: -current, "rises with its level"),
    (lambda current, level: current + 2e-6, "changes sign 0 times"),
    (lambda current, level: abs(current) - 1e-7, "changes sign 2 times"),
])
def test_a_reset_point_that_is_not_one_fails(tmp_path, change, message):
    path = write_search(tmp_path, search_table())
    table = noise.read_search(path)
    inside = numpy.flatnonzero(table["v(rst)"] == 3.3)
    table["current"][inside] = change(table["current"][inside], table["v(ramp)"][inside])
    with pytest.raises(noise.NoiseError, match=message):
        noise.reset_point(table, 3.3, path)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1] + [lines[5].replace(" ", " x ", 1)] + lines[2:], "garbled line"),
    (lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:], "garbled line"),
    (lambda lines: lines[:4] + [lines[4].replace("e-01", "nan", 1) if "e-01" in lines[4] else "nan"] + lines[5:],
     "not"),
    (lambda lines: [lines[0].replace("difference", "diff")] + lines[1:], "columns"),
    (lambda lines: lines[:1] + lines[2:3] + lines[1:2] + lines[3:], "PATH does not rise"),
    (lambda lines: lines[:2], "fewer than 2 rows"),
    (lambda lines: [], "empty file"),
])
def test_a_garbled_search_fails(tmp_path, edit, message):
    lines = search_table().rstrip("\n").split("\n")
    path = write_search(tmp_path, "\n".join(edit(lines)) + "\n")
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_search(path)


def test_a_missing_search_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="wrote no such file"):
        noise.read_search(tmp_path / "search.txt")


# a crossing's analyses against the search

def write_crossing(folder, index, difference=-0.021, current=10.4e-6, gain=7.0, capacitance=2e-12):
    (folder / f"crossing_{index}").write_text(f"difference = {difference}\ncurrent = {current}\n")
    header = " frequency onoise_spectrum inoise_spectrum\n"
    (folder / f"comparator_{index}").write_text(header + "".join(
        f" {frequency:.10e} {1e-7 * gain:.10e} {1e-7:.10e}\n" for frequency in FREQUENCIES))
    (folder / f"ramp_{index}").write_text(header + "".join(
        f" {frequency:.10e} {1e-12:.10e} {1e-12 / (2 * math.pi * frequency * capacitance):.10e}\n"
        for frequency in FREQUENCIES))


NULL = noise.Null(1.1, 1e-4, 3.1e-3, 100.0, -0.021, -7.0, 10.4e-6, {})


def test_a_crossing_gives_the_gain_and_capacitance(tmp_path):
    write_crossing(tmp_path, 1)
    found = noise.read_spectra(tmp_path, 1, NULL)
    assert found.gain == pytest.approx(7.0, rel=1e-9)
    assert found.capacitance == pytest.approx(2e-12, rel=1e-9)
    assert found.offset == 1e-4


@pytest.mark.parametrize("values, message", [
    ({"difference": -0.0221}, "left its solution"),
    ({"difference": -0.0199}, "left its solution"),
    ({"current": 10.6e-6}, "differs from the search's"),
    ({"current": 10.2e-6}, "differs from the search's"),
    ({"gain": 7.4}, "against the search's slope"),
    ({"gain": 6.6}, "against the search's slope"),
])
def test_a_crossing_off_the_search_fails(tmp_path, values, message):
    write_crossing(tmp_path, 1, **values)
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_spectra(tmp_path, 1, NULL)


def test_a_search_without_ramp_current_fails_without_a_retry(tmp_path):
    write_crossing(tmp_path, 1)
    null = noise.Null(1.1, 1e-4, 3.1e-3, 100.0, -0.021, -7.0, 0.0, {})
    with pytest.raises(noise.NoiseError, match="search's ramp current is 0 A") as raised:
        noise.read_spectra(tmp_path, 1, null)
    assert not isinstance(raised.value, noise.SolutionLeft)


def test_a_crossing_just_inside_its_agreements_passes(tmp_path):
    write_crossing(tmp_path, 1, difference=-0.0219, current=10.45e-6, gain=7.3)
    assert noise.read_spectra(tmp_path, 1, NULL).gain == pytest.approx(7.3)


def test_a_spectrum_without_the_gain_frequency_fails(tmp_path):
    write_crossing(tmp_path, 1)
    path = tmp_path / "comparator_1"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:1] + lines[2:]))
    with pytest.raises(noise.NoiseError, match="no point at 1000 Hz"):
        noise.read_spectra(tmp_path, 1, NULL)


def test_a_spectrum_with_a_zero_input_density_fails(tmp_path):
    write_crossing(tmp_path, 1)
    path = tmp_path / "ramp_1"
    path.write_text(path.read_text().replace(f"{1e-12 / (2 * math.pi * 1e3 * 2e-12):.10e}", "0.0", 1))
    with pytest.raises(noise.NoiseError, match="input density is zero"):
        noise.read_spectra(tmp_path, 1, NULL)


# the crossings' runs and their retries

def crossings_runner(runs, write):
    """A stand-in for run_ngspice. The search writes its table, and each crossings run records (name, indices,
    biases) in runs and calls write(folder, run, index, bias) for its crossings in turn; a False from it is a
    failed operating point, at which ngspice stops."""
    def fake(folder, name, deck, may_fail=None):
        if name.startswith("search"):
            write_search(folder, search_table())
            return "", True
        lines = deck.split("\n")
        indices = [int(line.split("=")[1]) for line in lines if line.startswith("set index")]
        biases = [float(line.split("=")[1]) for line in lines if line.startswith("alterparam path=")]
        runs.append((name, indices, biases))
        for index, bias in zip(indices, biases):
            if write(folder, len(runs), index, bias) is False:
                return "", False
        return "", True
    return fake


def write_at_null(folder, index, attempt, shift=0.0):
    """Crossing files that agree with the search at the attempt's bias, the first stage's output moved by shift."""
    found = noise.find_null(noise.read_search(folder / "search.txt"), noise.LEVELS_V[index - 1],
                            folder / "search.txt", noise.BIASES_V[attempt])
    write_crossing(folder, index, difference=found.difference + shift, current=found.current,
                   gain=abs(found.slope))


def measure_with(tmp_path, monkeypatch, write):
    (tmp_path / "cell.spice").write_text((CASES / "flat.spice").read_text())
    write_search(tmp_path, search_table())
    runs = []
    monkeypatch.setattr(noise, "run_ngspice", crossings_runner(runs, write))
    monkeypatch.setattr(noise, "renamed", lambda text, cell: (text, {}))
    return noise.measure(tmp_path / "cell.spice", "", 3.3, tmp_path), runs


def test_a_failed_operating_point_is_taken_again_farther_above_the_null(tmp_path, monkeypatch):
    # crossing 2 fails at the first bias, then every crossing runs
    def write(folder, run, index, bias):
        if index == 2 and run == 1:
            return False
        write_at_null(folder, index, 1 if index == 2 else 0)

    found, runs = measure_with(tmp_path, monkeypatch, write)
    assert [(name, indices) for name, indices, _ in runs] == [("crossings_1", [1, 2, 3]), ("crossings_2", [2, 3])]
    assert found.retries == 1 and len(found.crossings) == 3


def test_a_crossing_that_left_the_search_is_taken_again(tmp_path, monkeypatch):
    # every crossing runs each time, and crossing 1 comes out 2 mV off the search's output the first time
    def write(folder, run, index, bias):
        write_at_null(folder, index, 1 if run > 1 else 0, 2e-3 if index == 1 and run == 1 else 0.0)

    found, runs = measure_with(tmp_path, monkeypatch, write)
    assert [(name, indices) for name, indices, _ in runs] == [("crossings_1", [1, 2, 3]), ("crossings_2", [1])]
    assert found.retries == 1 and len(found.crossings) == 3


def test_a_crossing_that_leaves_the_search_every_time_fails(tmp_path, monkeypatch):
    def write(folder, run, index, bias):
        write_crossing(folder, index, difference=1.0)

    with pytest.raises(noise.NoiseError, match="failed 4 times.*the last: .*left its solution"):
        measure_with(tmp_path, monkeypatch, write)


def test_four_failed_operating_points_fail_the_run(tmp_path, monkeypatch):
    (tmp_path / "cell.spice").write_text((CASES / "flat.spice").read_text())
    write_search(tmp_path, search_table())
    def fake(folder, name, deck, may_fail=None):
        if name.startswith("search"):
            write_search(folder, search_table())
        return "", name.startswith("search")

    monkeypatch.setattr(noise, "run_ngspice", fake)
    monkeypatch.setattr(noise, "renamed", lambda text, cell: (text, {}))
    with pytest.raises(noise.NoiseError, match="failed 4 times"):
        noise.measure(tmp_path / "cell.spice", "", 3.3, tmp_path)


def search_runner(searches, passes, write=None):
    """A stand-in for run_ngspice whose search finishes only when passes(deck) holds. Each search records (name,
    options, whether it may fail) in searches; write(folder, attempt) writes the files of a search, by default a
    good table after a finished one. The crossings stop the run."""
    def fake(folder, name, deck, may_fail=None):
        if not name.startswith("search"):
            raise noise.NoiseError("stop after the search")
        # the header, which carries the search's options, follows the title line
        header = deck.split("\n")[1]
        options = header[len(".option "):] if header.startswith(".option ") else ""
        searches.append((name, options, may_fail is not None))
        finished = passes(deck)
        if write is not None:
            write(folder, len(searches), finished)
        elif finished:
            write_search(folder, search_table())
        return "", finished
    return fake


def search_with(tmp_path, monkeypatch, passes, write=None):
    (tmp_path / "cell.spice").write_text((CASES / "flat.spice").read_text())
    searches = []
    monkeypatch.setattr(noise, "run_ngspice", search_runner(searches, passes, write))
    monkeypatch.setattr(noise, "renamed", lambda text, cell: (text, {}))
    return searches


def test_a_lost_search_is_run_again_with_more_iterations(tmp_path, monkeypatch):
    searches = search_with(tmp_path, monkeypatch, lambda deck: "itl2=400" in deck)
    with pytest.raises(noise.NoiseError, match="stop after the search"):
        noise.measure(tmp_path / "cell.spice", "", 3.3, tmp_path)
    assert searches == [("search_1", "", True), ("search_2", "itl2=400", True)]


def test_a_search_lost_without_the_shunts_is_taken_with_them(tmp_path, monkeypatch):
    searches = search_with(tmp_path, monkeypatch, lambda deck: "rshunt=1e12" in deck)
    with pytest.raises(noise.NoiseError, match="stop after the search"):
        noise.measure(tmp_path / "cell.spice", "", 3.3, tmp_path)
    assert searches == [("search_1", "", True), ("search_2", "itl2=400", True),
                        ("search_3", "itl2=400 rshunt=1e12", True)]


def test_a_search_lost_only_with_more_iterations_is_taken_with_the_shunts_alone(tmp_path, monkeypatch):
    searches = search_with(tmp_path, monkeypatch, lambda deck: "rshunt=1e12" in deck and "itl2" not in deck)
    with pytest.raises(noise.NoiseError, match="stop after the search"):
        noise.measure(tmp_path / "cell.spice", "", 3.3, tmp_path)
    assert [options for _, options, _ in searches] == list(noise.SEARCHES)


def test_a_search_lost_every_way_fails_the_run(tmp_path, monkeypatch):
    searches = search_with(tmp_path, monkeypatch, lambda deck: False)
    with pytest.raises(noise.NoiseError, match=r"search_4\.log: the search's sweep lost its operating point 4 times"):
        noise.measure(tmp_path / "cell.spice", "", 3.3, tmp_path)
    assert len(searches) == len(noise.SEARCHES)


def test_a_lost_search_leaves_no_table_for_the_next(tmp_path, monkeypatch):
    # the first search writes its files and fails, the second finishes without any
    def write(folder, attempt, finished):
        if attempt == 1:
            write_search(folder, search_table())

    search_with(tmp_path, monkeypatch, lambda deck: "itl2=400" in deck, write)
    with pytest.raises(noise.NoiseError, match="reset.txt: the bench wrote no such file"):
        noise.measure(tmp_path / "cell.spice", "", 3.3, tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.split("\n", 1)[1], "columns"),
    (lambda text: text.replace("5.0000000000e-01", "0.5.0", 1), "0.5.0"),
    (lambda text: "", "empty file"),
])
def test_a_garbled_table_from_a_later_search_fails(tmp_path, monkeypatch, edit, message):
    def write(folder, attempt, finished):
        if finished:
            write_search(folder, edit(search_table()))

    search_with(tmp_path, monkeypatch, lambda deck: "itl2=400" in deck, write)
    with pytest.raises(noise.NoiseError, match=message):
        noise.measure(tmp_path / "cell.spice", "", 3.3, tmp_path)


@pytest.mark.parametrize("hint, fails", [(0.946 + 0.0051, True), (0.946 - 0.0051, True), (0.946 + 0.0049, False)])
def test_the_reset_levels_of_the_transient_and_the_sweep_must_agree(tmp_path, monkeypatch, hint, fails):
    (tmp_path / "cell.spice").write_text((CASES / "flat.spice").read_text())

    def fake(folder, name, deck, may_fail=None):
        if name.startswith("search"):
            write_search(folder, search_table(), reset_level=hint)
            return "", True
        raise noise.NoiseError("stop after the search")

    monkeypatch.setattr(noise, "run_ngspice", fake)
    monkeypatch.setattr(noise, "renamed", lambda text, cell: (text, {}))
    with pytest.raises(noise.NoiseError, match="from the transient's" if fails else "stop after the search"):
        noise.measure(tmp_path / "cell.spice", "", 3.3, tmp_path)


# node names of the netlist in hand

def cells_of(path):
    return noise._subcircuits(path.read_text())


@pytest.mark.parametrize("case, named, expected", [
    ("hierarchical.spice", "xcomp.e", "xdut.xcomp.e"),
    ("hierarchical.spice", "xcomp.xq1.t", "xdut.xcomp.xq1.t"),
    ("hierarchical.spice", "xramp.src", "xdut.xramp.src"),
    ("flat.spice", "xcomp.e", "xdut.xcomp_e"),
    ("flat.spice", "xcomp.xq1.t", "xdut.xcomp_xq1.t"),
    ("flat.spice", "xramp.src", "xdut.xramp_src"),
])
def test_each_kind_of_netlist_names_the_nodes_as_ngspice_does(case, named, expected):
    assert noise.resolve(named, cells_of(CASES / case)) == expected


@pytest.mark.parametrize("case", ["hierarchical.spice", "flat.spice"])
@pytest.mark.parametrize("named, message", [
    ("xcomp.xq9.t", "has no node xdut.xcomp.xq9.t"),
    ("xcomp.xq1.heat", "which has no node heat"),
    ("xcomp.xq1", "names an instance"),
    ("xcomp.nowhere", "has no node xdut.xcomp.nowhere"),
])
def test_a_node_that_the_netlist_lacks_fails(case, named, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.resolve(named, cells_of(CASES / case))


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(noise.NoiseError, match="no .subckt vtc"):
        noise.resolve("xcomp.e", noise._subcircuits(".subckt other a b\n.ends\n"))


def test_the_bench_names_resolve_in_the_schematic_netlist(cell_netlist):
    text, names = noise.renamed(noise.BENCH.read_text(), cell_netlist.read_text())
    assert "v(xdut.xcomp.xq1.t)" in text and not names


def test_the_bench_names_resolve_in_a_flat_netlist():
    # the flat case holds only some of the bench's nets, so the thermal nodes alone are resolved against it
    text, names = noise.renamed("v(xdut.xcomp.xq1.t) v(xdut.xcomp.xq2.t) v(xdut.xcomp.e)",
                                (CASES / "flat.spice").read_text())
    assert text == "v(xdut.xcomp_xq1.t) v(xdut.xcomp_xq2.t) v(xdut.xcomp_e)"
    assert names["v(xdut.xcomp.xq1.t)"] == "v(xdut.xcomp_xq1.t)"


def test_a_lost_nodeset_fails_the_run(tmp_path):
    deck = ("* lost nodeset\nV1 a 0 1\nR1 a 0 1k\n.nodeset v(nowhere)=0.5\n"
            ".control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(noise.NoiseError, match="non-existent node"):
        noise.run_ngspice(tmp_path, "lost", deck)


# the testbench on the cell

@pytest.fixture(scope="module")
def schematic_noise(tmp_path_factory, cell_netlist):
    folder = tmp_path_factory.mktemp("noise")
    code, figures, error = run_noise_bench(folder, cell_netlist)
    assert code == 0, error
    return folder, figures


def test_the_sweep_finds_the_nulls_of_the_secant_search(tmp_path, cell_netlist, schematic_noise):
    # the schematic testbench's secant search at tt, within 0.1 mV of offset at each level
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    header = "".join(f".lib {MODELS / library} {section}\n" for library, section in TYPICAL) + ".temp 27\n"
    body = (CASES / "secant_search.sp").read_text().split("\n", 1)[1]
    (tmp_path / "deck.sp").write_text(f"* secant search at tt\n{header}.include {cell_netlist}\n{body}")
    env = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True, text=True, timeout=900)
    _, figures = schematic_noise
    for index, name in enumerate(("low", "mid", "high"), 1):
        old = noise.read_values(tmp_path / f"noise_{index}", noise.LEVEL_KEYS)
        assert abs(old["residual"]) < 1e-5
        assert figures[f"offset_{name}_mv"] == pytest.approx(old["offset"] * 1e3, abs=0.1)


def test_the_testbench_meets_the_row_on_the_schematic(schematic_noise):
    _, figures = schematic_noise
    assert figures["worst_level_v"] == 2.1
    assert 0.3 < figures["total_mv"] < 1.0
    assert figures["reset_path_kohm"] > 1
    assert figures["retries"] == 0


def test_an_offset_beyond_the_search_fails(tmp_path, cell_netlist):
    # 100 mV between VIN and the cell puts the null out of the search's reach
    def shifted(body):
        assert "xdut vdd 0 ibias vin rst ramp out vtc" in body
        return body.replace("xdut vdd 0 ibias vin rst ramp out vtc",
                            "Vshift shifted vin 0.1\nxdut vdd 0 ibias shifted rst ramp out vtc")

    code, figures, error = run_noise_bench(tmp_path, cell_netlist, shifted)
    assert code == 1 and not figures
    assert "beyond the search's 60 mV" in error, error


def test_outside_signoff_without_a_corner_it_fails():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "boats.noise"], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr and "give --corner" in done.stderr
