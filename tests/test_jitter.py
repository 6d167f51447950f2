import math
import random
from pathlib import Path

import pytest

from boats import jitter, ngspice, noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "jitter"

# the hand-made ramp: RAMP from 0.944 V at 100 ns rising at 5 V/us, OUT through 1.65 V at 342.5 ns
LEVEL, VDD, SETTLED = 2.1, 3.3, 0.944
CROSSING_S = 100e-9 + (LEVEL - SETTLED) / 5e6


@pytest.fixture(scope="module")
def characterised(tmp_path_factory, cell_netlist):
    """Static record and 50 ramps at tt on the schematic, four processes at a time."""
    folder = tmp_path_factory.mktemp("jitter")
    result = jitter.characterise(cell_netlist, "tt", 50, 4, 1, folder)
    print("\n".join(jitter.report(result)))
    return result


# the two cases against the noise testbench

def test_static_case_agrees_with_noise(characterised):
    static = characterised.static
    assert abs(static.ratio - 1) <= jitter.STATIC_TOLERANCE, jitter.report(characterised)

    # the record's own scatter is well inside the tolerance, so a pass is no luck
    assert static.error / static.measured / 2 < jitter.STATIC_TOLERANCE / 3


def test_fifty_ramps_agree_with_total(characterised):
    spread = characterised.spread
    assert spread.count == 50
    ratio = spread.stage_v / characterised.reference.figures.total
    assert abs(ratio - 1) <= jitter.RAMP_TOLERANCE, jitter.report(characterised)
    assert jitter.verdicts(characterised) == []


# crossings and slope

def test_crossings_by_hand():
    found = jitter.read_ramp(CASES / "ramp.txt", LEVEL, VDD, SETTLED)
    assert found.ramp_time == pytest.approx(CROSSING_S, abs=1e-15)
    assert found.stage_time == pytest.approx(CROSSING_S, abs=1e-15)
    assert found.out_time == pytest.approx(342.5e-9, abs=1e-15)
    assert found.slope == pytest.approx(5e6, rel=1e-9, abs=0)


def test_ramp_without_crossing_fails():
    with pytest.raises(jitter.JitterError, match="OUT never rises"):
        jitter.read_ramp(CASES / "no_crossing.txt", LEVEL, VDD, SETTLED)


def _header_swapped(tmp_path):
    path = tmp_path / "swapped.txt"
    lines = (CASES / "ramp.txt").read_text().split("\n")
    path.write_text("\n".join([" time v(out) stage v(ramp)"] + lines[1:]))
    return path


def _empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    return path


@pytest.mark.parametrize("case, says", [
    (lambda tmp_path: tmp_path / "missing.txt", "no such file"),
    (lambda tmp_path: CASES / "garbled.txt", ":102: garbled row"),
    (_header_swapped, "header"),
    (_empty, "empty"),
])
def test_missing_or_garbled_wave_fails(tmp_path, case, says):
    with pytest.raises(jitter.JitterError, match=says):
        jitter.read_ramp(case(tmp_path), LEVEL, VDD, SETTLED)


@pytest.mark.parametrize("off_mv, fails", [(10.1, True), (9.9, False), (-10.1, True)])
def test_start_off_the_settled_state(off_mv, fails):
    settled = SETTLED + off_mv * 1e-3
    if fails:
        with pytest.raises(jitter.JitterError, match="off the settled"):
            jitter.read_ramp(CASES / "ramp.txt", LEVEL, VDD, settled)
    else:
        jitter.read_ramp(CASES / "ramp.txt", LEVEL, VDD, settled)


# spread and worst

def _ramp(stage_time, slope=5e6):
    return jitter.Ramp(SETTLED, stage_time - 1e-9, stage_time, stage_time + 11e-9, slope)


@pytest.mark.parametrize("times", [[1e-9, 2e-9, 4e-9], [4e-9, 2e-9, 1e-9], [2e-9, 4e-9, 1e-9]])
def test_spread_by_hand_in_any_order(times):
    # mean 7/3 ns, squares 42/9 ns^2 over n - 1 = 2
    assert jitter.spread(times, "test") == pytest.approx(math.sqrt(7 / 3) * 1e-9, rel=1e-12, abs=0)


def test_equal_crossings_are_no_spread():
    with pytest.raises(jitter.JitterError, match="the same"):
        jitter.summarise([_ramp(331e-9)] * jitter.MINIMUM_RAMPS)


@pytest.mark.parametrize("count, fails", [(jitter.MINIMUM_RAMPS - 1, True), (jitter.MINIMUM_RAMPS, False)])
def test_fewest_ramps(count, fails):
    ramps = [_ramp(331e-9 + index * 1e-12) for index in range(count)]
    if fails:
        with pytest.raises(jitter.JitterError, match="fewer than"):
            jitter.summarise(ramps)
    else:
        assert jitter.summarise(ramps).count == count


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_crossing_in_both_orders(order):
    figures = [noise.Figures(1.1, 0.19e-3, 0.08e-3, 0.045e-3), noise.Figures(2.1, 0.18e-3, 0.43e-3, 0.045e-3)]
    ordered = [figures[index] for index in order]
    assert ordered[jitter.worst(ordered)].level == 2.1


# limits of agreement, just inside and just past

def _result(static_ratio, ramp_ratio):
    figures = noise.Figures(2.1, 0.18e-3, 0.43e-3, 0.045e-3)
    reference = jitter.Reference(None, figures, 0.944, 226e-9, 196e-9, 654e6, 0.764e-9, 1e-16)
    static = jitter.Static(static_ratio ** 2 * 1e-6, 1e-9, 1e-6, 1.2e-6)
    spread = jitter.Spread(50, ramp_ratio * figures.total / 5e6, 80e-12, 5e6)
    return jitter.Result(reference, None, None, static, spread, (), 15e3)


@pytest.mark.parametrize("static_ratio, ramp_ratio, failed", [
    (1.0499, 1.2499, 0), (0.9501, 0.7501, 0),
    (1.0501, 1.0, 1), (0.9499, 1.0, 1),
    (1.0, 1.2501, 1), (1.0, 0.7499, 1),
    (1.0501, 0.7499, 2),
])
def test_agreement_limits(static_ratio, ramp_ratio, failed):
    assert len(jitter.verdicts(_result(static_ratio, ramp_ratio))) == failed


# reset path

@pytest.mark.parametrize("moved_uv, fails", [(146.5, False), (0.0, True), (-1.0, True)])
def test_reset_path_by_hand(moved_uv, fails):
    quiet = jitter.Ramp(0.9443, 326.7e-9, 327.8e-9, 337.7e-9, 5.12e6)
    probed = jitter.Ramp(0.9443 + moved_uv * 1e-6, 326.4e-9, 327.5e-9, 337.4e-9, 5.12e6)
    if fails:
        with pytest.raises(jitter.JitterError, match="not up"):
            jitter.reset_resistance(quiet, probed)
    else:
        # 146.5 uV under 10 nA
        assert jitter.reset_resistance(quiet, probed) == pytest.approx(14.65e3, rel=1e-9, abs=0)


def test_slow_band_through_the_reset_path_by_hand():
    # a constant current i moves RAMP by i (T / C + R) at the crossing
    figures = noise.Figures(2.1, 0.18e-3, 0.43e-3, 0.045e-3)
    crossing = noise.Crossing(2.1, 0.0, 7.0, 10e-6, 2e-12, (), ())
    reference = jitter.Reference(crossing, figures, 0.944, 226e-9, 196e-9, 654e6, 0.764e-9, 1e-16)
    slow = jitter.Source(0.0, 0.0, (0.0,) * jitter.SECTIONS, 4e-18, 0.0)
    hand = 4e-18 * (226e-9 / 2e-12 + 15e3) ** 2
    assert jitter.ramp_expected(slow, reference, 15e3) == pytest.approx(hand, rel=1e-12, abs=0)


# settled state

def _moved(tmp_path, moved_mv):
    text = (CASES / "settled_raw.txt").read_text()
    path = tmp_path / "settled.raw"
    path.write_text(text.replace("3.291000000000000e-01", f"{0.3274 + moved_mv * 1e-3:.15e}"))
    return path


@pytest.mark.parametrize("moved_mv, fails", [(19.9, False), (20.1, True)])
def test_settling_limit(tmp_path, moved_mv, fails):
    if fails:
        with pytest.raises(jitter.JitterError, match="not settled"):
            jitter.read_state(_moved(tmp_path, moved_mv))
    else:
        state = jitter.read_state(_moved(tmp_path, moved_mv))
        # the models' internal nodes and the currents are left out
        assert sorted(state) == ["ramp", "xdut.xcomp.o1", "xdut.xcomp.xq1.t"]


def test_missing_or_garbled_state_fails(tmp_path):
    with pytest.raises(jitter.JitterError, match="no such file"):
        jitter.read_state(tmp_path / "settled.raw")
    truncated = tmp_path / "truncated.raw"
    truncated.write_text((CASES / "settled_raw.txt").read_text().rsplit("\n", 3)[0])
    with pytest.raises(jitter.JitterError, match="numbers"):
        jitter.read_state(truncated)


# sources

def mean_square(values):
    return math.fsum(value ** 2 for value in values) / len(values)


def test_drawn_sources_carry_their_densities():
    step = 1e-9
    generator = random.Random(7)

    # white: S / (2 step) per point
    white = jitter.Source(4e-16, 0.0, (0.0,) * jitter.SECTIONS, 0.0, 0.0)
    drawn = jitter.samples(white, 100_001, step, generator)
    assert mean_square(drawn) == pytest.approx(4e-16 / (2 * step), rel=0.02, abs=0)

    # the fastest section alone: its plateau times pi/2 times its corner
    section = jitter.Source(0.0, 0.0, (0.0,) * (jitter.SECTIONS - 1) + (1e-16,), 0.0, 0.0)
    drawn = jitter.samples(section, 200_001, step, generator)
    expected = 1e-16 * jitter.CORNERS_HZ[-1] * math.pi / 2
    assert mean_square(drawn) == pytest.approx(expected, rel=0.05, abs=0)

    # the rise current: its inductor voltage L (i1 - i0) / step has the density rise f^2
    rise = jitter.Source(0.0, 1e-30, (0.0,) * jitter.SECTIONS, 0.0, 0.0)
    current = jitter.rise_samples(rise, 100_001, step, generator)
    volts = [jitter.RISE_HENRY * (later - earlier) / step for earlier, later in zip(current, current[1:])]
    # (2 pi f L)^2 2 NA^2 step = rise f^2 and the voltage's variance 2 NA^2 (L / step)^2 give rise / (2 pi)^2 / step^3
    expected = 1e-30 / (2 * math.pi) ** 2 / step ** 3
    assert mean_square(volts) == pytest.approx(expected, rel=0.03, abs=0)


def test_straight_line_source_shape_by_hand():
    # sinc^4(pi f T) integrates to 1 / (3 T) from 0 Hz up
    step = 1e-9
    table = tuple((10 ** (index / 200), 1.0) for index in range(0, 200 * 13 + 1))
    assert jitter.shaped(table, step, None) == pytest.approx(1 / (3 * step), rel=0.01, abs=0)


def test_fit_recovers_white_and_a_section():
    corner = jitter.CORNERS_HZ[2]
    table = tuple((frequency, 1e-24 + 5e-24 / (1 + (frequency / corner) ** 2))
                  for frequency in (10 ** (index / 20) for index in range(60, 190)))
    found = jitter.fit_source(table, jitter.FIT_TOP_HZ, False, "test")
    assert found.white == pytest.approx(1e-24, rel=1e-6, abs=0)
    assert found.densities[2] == pytest.approx(5e-24, rel=1e-6, abs=0)
    assert found.fit_error < 1e-6

    # the fit carries the whole band below the split itself, so nothing is left for the slow band
    assert found.slow <= 1e-9 * noise.integrate(list(table), noise.BAND_LOW_HZ, jitter.SPLIT_HZ)


def test_slow_band_by_hand():
    # White above the split and twice as much below it, so the slow band holds the excess: 1e-24 from 1 kHz to
    # the last point below the split at 10^4.95 Hz, and half of it from there to the split.
    table = tuple((frequency, 1e-24 if frequency >= jitter.SPLIT_HZ else 2e-24)
                  for frequency in (10 ** (index / 20) for index in range(60, 190)))
    found = jitter.fit_source(table, jitter.FIT_TOP_HZ, False, "test")
    assert found.white == pytest.approx(1e-24, rel=1e-9, abs=0)
    last = 10 ** 4.95
    hand = 1e-24 * (last - 1e3) + 0.5e-24 * (jitter.SPLIT_HZ - last)
    assert found.slow == pytest.approx(hand, rel=1e-6, abs=0)


def test_fit_that_overfills_the_slow_band_fails():
    # a density far lower below the split than above it
    table = tuple((frequency, 1e-24 if frequency >= jitter.SPLIT_HZ else 1e-26)
                  for frequency in (10 ** (index / 20) for index in range(60, 190)))
    with pytest.raises(jitter.JitterError, match="more than the measured"):
        jitter.fit_source(table, jitter.FIT_TOP_HZ, False, "test")


def test_input_density_by_hand():
    output = ((1e3, 4e-14), (1e6, 8e-14))
    frequencies = [1e2, 1e4, 1e7]
    assert jitter.input_density(output, [frequencies, [2.0, 2.0, 2.0]], "test") == ((1e3, 1e-14), (1e6, 2e-14))
    with pytest.raises(jitter.JitterError, match="spans"):
        jitter.input_density(output, [[1e4, 1e7], [2.0, 2.0]], "test")


# a check that cannot run fails

@pytest.mark.parametrize("ramps, workers, seed, says", [
    (jitter.MINIMUM_RAMPS - 1, 4, 1, "fewer than"),
    (50, jitter.MOST_WORKERS + 1, 1, "workers"),
    (50, 0, 1, "workers"),
    (50, 4, 0, "seed"),
])
def test_run_outside_its_counts_fails(tmp_path, ramps, workers, seed, says):
    # refused before any process starts, so any file stands in for the netlist
    with pytest.raises(jitter.JitterError, match=says):
        jitter.characterise(CASES / "ramp.txt", "tt", ramps, workers, seed, tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_tool_or_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(jitter.JitterError, match="no such netlist"):
        jitter.characterise(tmp_path / "missing.spice", "tt", 50, 4, 1, tmp_path)
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None)
    with pytest.raises(jitter.JitterError, match="not on PATH"):
        jitter.run_ngspice(tmp_path / "run", "* deck\n.end\n")
