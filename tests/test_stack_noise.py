import dataclasses
import importlib.util
import math
import random
import sys

import numpy
import pytest

from boats import jitter, noise
from conftest import ROOT

STACK = ROOT / "tests" / "cases" / "stack"
JITTER_CASES = ROOT / "tests" / "cases" / "jitter"

# the tt noise run of the sign-off run of commit ccc44fa on the extracted netlist, its command.log as command_log.txt
RUN = STACK / "noise_tt"

# the new numerics against the old, and the report against the run's printed figures
AGREEMENT = 1e-3

# the hand-made ramp of the jitter cases, as tests/test_jitter.py reads it
LEVEL, VDD, SETTLED = 2.1, 3.3, 0.944

NOISE_REPLACED = ("integrate", "reset_kernel", "reset_point", "root", "window", "crossing_figures")
JITTER_REPLACED = ("shaped", "ramp_expected")


def load_before():
    spec = importlib.util.spec_from_file_location("before_numerics", STACK / "before_numerics.py")
    module = importlib.util.module_from_spec(spec)

    # a dataclass looks its module up by name while it is built
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


before = load_before()


def figures_of(lines):
    found = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def measurement_of(folder):
    """The run's measurement from its files, as noise.measure takes it after its ngspice runs."""
    corner = noise.corner_of("tt")
    hint = noise.read_values(folder / "reset.txt", ("reset_level",))["reset_level"]
    where = folder / "search.txt"

    # the table's header carries the extracted netlist's node names in the bench's order
    written = where.read_text().split("\n", 1)[0].split()[1:]
    names = {column: label for column, label in zip(noise.search_columns(), written) if column != label}
    table = noise.read_search(where, names)
    reset_level, resistance = noise.reset_point(table, corner.vdd, where)
    assert abs(reset_level - hint) <= noise.RESET_AGREEMENT_V

    # the run took every crossing at its first attempt
    crossings = tuple(noise.read_spectra(folder, index, noise.find_null(table, level, where, noise.BIASES_V[0]))
                      for index, level in enumerate(noise.LEVELS_V, 1))
    return noise.Measurement(reset_level, resistance, crossings, 0)


def jitter_report(code, measurement, temperature):
    """The jitter report that the fixtures reach: the sources fitted on the worst crossing's spectra, the
    comparator's response taken from its own spectrum as onoise over inoise, the static record from the stage
    column of the hand-made ramp and the reset path from the noise run. The spread of ramps is a stand-in, the
    same for both codes."""
    reference = jitter.reference_of(measurement, temperature)
    index = noise.LEVELS_V.index(reference.crossing.level) + 1
    frequency, output, source = noise.read_noise(RUN / f"comparator_{index}")
    response = [frequency.tolist(), (output / source).tolist()]
    comparator = code.fit_source(code.input_density(reference.crossing.comparator, response, "comparator"),
                                 reference.band_high, True, "comparator")
    ramp = code.fit_source(reference.crossing.ramp, jitter.FIT_TOP_HZ, False, "ramp")

    # static record
    times, stage, _, _ = code.read_wave(JITTER_CASES / "ramp.txt", ("stage", "v(out)", "v(ramp)"))
    measured, error = code.static_variance(times, stage)
    span = times[-1] - times[0]
    points = reference.crossing.comparator
    static = jitter.Static(measured, error, code.shaped(points, reference.step, span),
                           noise.integrate(list(points), 1 / span, reference.band_high))

    spread = jitter.Spread(jitter.MINIMUM_RAMPS, 100e-12, 110e-12, 5e6)
    result = jitter.Result(reference, comparator, ramp, static, spread, (), measurement.reset_resistance)
    return figures_of(jitter.report(result)), comparator


def run_with(old):
    """Every figure of both modules on the fixtures, with the hand-written numerics in place of the package's where
    old holds."""
    code = before if old else jitter
    with pytest.MonkeyPatch.context() as patch:
        if old:
            for name in NOISE_REPLACED:
                patch.setattr(noise, name, getattr(before, name))
            for name in JITTER_REPLACED:
                patch.setattr(jitter, name, getattr(before, name))
        temperature = noise.corner_of("tt").temp
        measurement = measurement_of(RUN)
        printed = figures_of(noise.report(measurement, temperature))
        reported, comparator = jitter_report(code, measurement, temperature)
        ramp = dataclasses.asdict(code.read_ramp(JITTER_CASES / "ramp.txt", LEVEL, VDD, SETTLED))
        used = {name: getattr(noise, name) for name in NOISE_REPLACED}
    return {"noise": printed, "jitter": reported, "ramp": ramp, "comparator": comparator, "used": used}


@pytest.fixture(scope="module")
def old():
    return run_with(True)


@pytest.fixture(scope="module")
def new():
    return run_with(False)


# old against new

def test_each_run_took_its_own_code(old, new):
    for name in NOISE_REPLACED:
        assert old["used"][name] is getattr(before, name) and new["used"][name] is getattr(noise, name)
    assert isinstance(old["comparator"], before.Source) and isinstance(new["comparator"], jitter.Source)


@pytest.mark.parametrize("part", ["noise", "jitter", "ramp"])
def test_every_figure_agrees_with_the_hand_written_code(old, new, part):
    assert sorted(new[part]) == sorted(old[part])
    for name, value in old[part].items():
        assert new[part][name] == pytest.approx(value, rel=AGREEMENT, abs=0), name


def test_the_fitted_source_agrees_with_the_hand_written_fit(old, new):
    grid = 10 ** numpy.linspace(5, math.log10(old["noise"]["band_high_mhz"] * 1e6), 60)
    fitted = new["comparator"].density(grid)
    reference = numpy.array([old["comparator"].density(float(point)) for point in grid])
    numpy.testing.assert_allclose(fitted, reference, rtol=AGREEMENT, atol=0)
    assert new["comparator"].slow == pytest.approx(old["comparator"].slow, rel=AGREEMENT, abs=0)


def test_the_drawn_sources_agree_with_the_point_by_point_draw(new):
    source = new["comparator"]
    drawn = jitter.samples(source, 4000, 0.75e-9, random.Random(3))
    reference = before.samples(source, 4000, 0.75e-9, random.Random(3))
    numpy.testing.assert_allclose(drawn, reference, rtol=1e-9, atol=1e-12 * max(map(abs, reference)))


# the report against the run

def test_the_report_gives_the_runs_printed_figures(new):
    lines = (RUN / "command_log.txt").read_text().splitlines()
    printed = figures_of(line for line in lines if " = " in line)
    assert sorted(printed) == sorted(new["noise"])
    for name, value in printed.items():
        assert new["noise"][name] == pytest.approx(value, rel=AGREEMENT, abs=0), name


# integration on a table

BAND = (1e3, 1e6)


def flat_table(low, high):
    return [(frequency, 2.0) for frequency in numpy.geomspace(low, high, 61)]


@pytest.mark.parametrize("low, high", [(BAND[0] * (1 + 2e-9), BAND[1]), (BAND[0], BAND[1] * (1 - 2e-9))])
def test_a_table_just_short_of_the_band_fails(low, high):
    with pytest.raises(ValueError, match="table spans"):
        noise.integrate(flat_table(low, high), *BAND)


@pytest.mark.parametrize("low, high", [BAND, (BAND[0] * (1 + 0.5e-9), BAND[1] * (1 - 0.5e-9))])
def test_a_table_just_spanning_the_band_passes(low, high):
    assert noise.integrate(flat_table(low, high), *BAND) == pytest.approx(2.0 * (BAND[1] - BAND[0]), rel=1e-9)


def test_the_ends_are_interpolated_by_hand():
    # from 1.5 to 3 on (1, 1), (2, 3), (4, 3): 0.5 (2 + 3) / 2 + 1 x 3
    table = [(1.0, 1.0), (2.0, 3.0), (4.0, 3.0)]
    assert noise.integrate(table, 1.5, 3.0) == pytest.approx(4.25, rel=1e-12)
    assert before.integrate(table, 1.5, 3.0) == pytest.approx(4.25, rel=1e-12)


@pytest.mark.parametrize("table, says", [
    ([], "spans nothing"),
    ([(1e3, 1.0), (1e5, 1.0), (1e4, 1.0), (1e6, 1.0)], "do not rise"),
    ([(1e3, 1.0), (1e4, 1.0), (1e4, 1.0), (1e6, 1.0)], "do not rise"),
])
def test_an_empty_or_unordered_table_fails(table, says):
    with pytest.raises(ValueError, match=says):
        noise.integrate(table, *BAND)


# non-negative least squares

# A line a + b x through (0, 2), (1, 1), (2, 1) has b = -1/2 and a = 11/6 unconstrained. With b >= 0 the best is
# b = 0 and a the mean, 4/3.
POINTS_X = (0.0, 1.0, 2.0)
TARGET = (2.0, 1.0, 1.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_negative_unconstrained_weight_is_held_at_zero(order):
    columns = (numpy.ones(3), numpy.array(POINTS_X))
    basis = numpy.column_stack([columns[index] for index in order])
    unconstrained = numpy.linalg.lstsq(basis, TARGET, rcond=None)[0]
    hand = (4 / 3, 0.0)
    assert unconstrained[order.index(1)] == pytest.approx(-0.5, rel=1e-12)
    assert unconstrained[order.index(0)] == pytest.approx(11 / 6, rel=1e-12)
    found = jitter.nonnegative_fit(basis, TARGET)
    assert found == pytest.approx([hand[index] for index in order], rel=1e-12, abs=1e-15)
    assert before.nonnegative_fit(basis.tolist(), list(TARGET)) == pytest.approx(found, rel=1e-12, abs=1e-15)


def test_a_fit_that_only_zero_weights_meet_fails():
    with pytest.raises(jitter.JitterError, match="no non-negative fit"):
        jitter.nonnegative_fit(numpy.column_stack((numpy.ones(3), numpy.array(POINTS_X))), (-1.0, -1.0, -1.0))


# the jitter module's wave reader on the shared one

def test_a_wave_whose_time_falls_fails(tmp_path):
    lines = (JITTER_CASES / "ramp.txt").read_text().split("\n")
    lines[50], lines[51] = lines[51], lines[50]
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(jitter.JitterError, match=r":52: the time does not rise"):
        jitter.read_wave(path, ("stage", "v(out)", "v(ramp)"))


def test_a_wave_with_another_scale_fails():
    with pytest.raises(jitter.JitterError, match="header"):
        jitter.read_wave(JITTER_CASES / "ramp.txt", ("stage", "v(out)", "v(ramp)"), "frequency")


def test_a_wave_with_a_value_that_is_not_finite_names_its_row(tmp_path):
    lines = (JITTER_CASES / "ramp.txt").read_text().split("\n")
    lines[9] = lines[9].replace("0.00000000e+00", "nan", 1)
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(jitter.JitterError, match=r":10: garbled row"):
        jitter.read_wave(path, ("stage", "v(out)", "v(ramp)"))


# the null's fallback where the cubic finds three roots in its step

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_a_cubic_with_three_roots_falls_back_to_the_line_by_hand(sign):
    # (x - 0.1)(x - 0.4)(x - 0.8) at x = -1, 0, 1, 2 on a scale of 2 from 2; the line from -0.032 to 0.108 meets
    # zero at x = 8/35, so at 2 + 16/35
    scale = numpy.array([0.0, 2.0, 4.0, 6.0])
    values = sign * numpy.array([-2.772, -0.032, 0.108, 3.648])
    assert noise.root(scale, values, 1) == pytest.approx(2 + 16 / 35, rel=1e-12)
    assert before.root(scale, values, 1) == pytest.approx(2 + 16 / 35, rel=1e-12)


# the optimiser's spectra, two columns without a header

def spectrum_file(folder, rows):
    path = folder / "comparator_1"
    path.write_text("".join(f" {frequency:.10e} {density:.10e}\n" for frequency, density in rows))
    return path


def test_a_spectrum_reads_as_the_hand_written_reader_read_it(tmp_path):
    rows = [(1e3 * 10 ** (index / 20), 1e-8 / (1 + index)) for index in range(127)]
    path = spectrum_file(tmp_path, rows)
    assert noise.read_spectrum(path) == before.read_spectrum(path)


@pytest.mark.parametrize("rows, says", [
    ([(1e3, 1e-8), (1e3, 2e-8)], "does not rise"),
    ([(2e3, 1e-8), (1e3, 2e-8)], "does not rise"),
    ([(0.0, 1e-8), (1e3, 2e-8)], "not above zero"),
    ([(1e3, 1e-8), (2e3, -1e-12)], "negative"),
    ([(1e3, 1e-8)], "fewer than 2 rows"),
])
def test_a_spectrum_that_the_hand_written_reader_refused_fails(tmp_path, rows, says):
    path = spectrum_file(tmp_path, rows)
    with pytest.raises(noise.NoiseError, match=says):
        noise.read_spectrum(path)
    with pytest.raises(noise.NoiseError):
        before.read_spectrum(path)


def test_a_garbled_spectrum_names_its_line(tmp_path):
    path = tmp_path / "comparator_1"
    path.write_text(" 1.0e+03 1.0e-08\n 2.0e+03 1.0e-08 3\n")
    with pytest.raises(noise.NoiseError, match=r"comparator_1:2: garbled line"):
        noise.read_spectrum(path)


# the settled state's ASCII raw file
# spicelib's RawRead loops without end on a file with numbers past its last point, so the driver keeps its own
# reader, which counts them.

def settled_with(tmp_path, change):
    text = (ROOT / "tests" / "cases" / "jitter" / "settled_raw.txt").read_text()
    path = tmp_path / "settled.raw"
    path.write_text(change(text))
    return path


def test_a_raw_file_with_one_point_fails(tmp_path):
    def one_point(text):
        head, values = text.split("Values:\n")
        return head.replace("No. Points: 2", "No. Points: 1") + "Values:\n" + values.split(" 1\t")[0]

    with pytest.raises(jitter.JitterError, match="numbers, not 1 points of 6 variables"):
        jitter.read_state(settled_with(tmp_path, one_point))


def test_a_raw_file_with_a_number_past_its_last_point_fails(tmp_path):
    with pytest.raises(jitter.JitterError, match="15 numbers, not 2 points of 6 variables"):
        jitter.read_state(settled_with(tmp_path, lambda text: text + "\t5.0e-01\n"))
