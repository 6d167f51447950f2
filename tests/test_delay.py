import re

import numpy
import pytest

from boats import delay, wave
from conftest import ROOT, run_deck, run_module, spoiled, without_run_folder

LOW, HIGH = 1.1, 2.1
SUPPLY = 3.3
RESET = 0.95
CLAMP = 2.7
SLOPE = 5e6                     # V/s
FIRST_RISE = 3e-6               # RST rises at the start of each microsecond
FALL = 551e-9                   # RST passes VDD/2 this long after it rises
EDGE = 4e-9                     # edges longer than two steps, so that interpolation finds them exactly
LEVELS = numpy.linspace(LOW, HIGH, 9)
DELAYS = numpy.full(9, 15e-9)


def synthetic(delays=DELAYS, levels=LEVELS, missing=None, out_falling=False, out_high=None, step=1e-9):
    """Nine conversions as the delay testbench records them.

    RAMP falls from the clamp through VIN at 10 mV/ns in each reset and rises at SLOPE from the reset level after RST
    falls; OUT rises delays[k] after RAMP passes VIN and falls 5 ns after RST rises.
    """
    times = numpy.arange(FIRST_RISE, FIRST_RISE + 9.1e-6, step)
    start = FIRST_RISE + ((times - FIRST_RISE) // 1e-6) * 1e-6
    cycle = numpy.minimum(((times - FIRST_RISE) // 1e-6).astype(int), 8)
    fall = start + FALL
    since = times - start

    # RST with its edges centred on its half-supply crossings
    rst = SUPPLY * numpy.clip(numpy.minimum((since + EDGE / 2) / EDGE, (FALL - since) / EDGE + 0.5), 0, 1)

    # VIN steps 300 ns into each reset; RAMP falls, holds and rises to the clamp
    vin = numpy.where(since >= 300e-9, levels[cycle], numpy.where(cycle > 0, levels[cycle - 1], 2.25))
    falling = numpy.maximum(CLAMP - 1e7 * since, RESET)
    ramp = numpy.where(times < fall, falling, numpy.minimum(RESET + SLOPE * (times - fall), CLAMP))

    # OUT from the delays, with its edges centred on the half-supply crossing
    crossing = fall + (levels[cycle] - RESET) / SLOPE
    edge = crossing + delays[cycle]
    rising = numpy.clip((times - edge) / EDGE + 0.5, 0, 1)
    dropping = numpy.clip((start + 5e-9 - times) / EDGE + 0.5, 0, 1)
    out = SUPPLY * numpy.where(times < fall, dropping, rising)
    if out_falling:
        out = SUPPLY - out
    if missing is not None:
        low_from = FIRST_RISE + missing * 1e-6 + FALL
        out = numpy.where((times >= low_from) & (times < low_from + 1e-6), 0.0, out)
    if out_high is not None:
        high_until = FIRST_RISE + out_high * 1e-6 + FALL + 10e-9
        out = numpy.where((cycle == out_high) & (times < high_until), SUPPLY, out)
    return {"scale": times, "v(vdd)": numpy.full(times.size, SUPPLY), "v(rst)": rst, "v(vin)": vin,
            "v(ramp)": ramp, "v(out)": out}


def write(path, table):
    names = ("time",) + delay.COLUMNS
    columns = numpy.column_stack([table["scale"]] + [table[name] for name in delay.COLUMNS])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in columns:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


# figures of nine known conversions

def test_constant_delay():
    figures = delay.measure(synthetic(), LOW, HIGH)
    assert figures["spread_ns"] == pytest.approx(0, abs=1e-6)
    assert figures["delay_max_ns"] == pytest.approx(15, abs=1e-6)
    assert figures["rst_to_out_ns"] == pytest.approx((HIGH - RESET) / SLOPE * 1e9 + 15, abs=1e-6)
    assert figures["conversion_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["out_rises"] == 9


@pytest.mark.parametrize("order", ["largest first", "smallest first"])
def test_spread_with_the_extremes_first_and_last(order):
    delays = numpy.array([15.0, 15.1, 14.9, 15.05, 15.0, 14.95, 15.02, 14.97, 15.0]) * 1e-9
    delays[0], delays[-1] = (15.4e-9, 14.7e-9) if order == "largest first" else (14.7e-9, 15.4e-9)
    figures = delay.measure(synthetic(delays), LOW, HIGH)
    assert figures["spread_ns"] == pytest.approx(0.7, abs=1e-6)
    assert figures["delay_max_ns"] == pytest.approx(15.4, abs=1e-6)
    assert figures["delay_min_ns"] == pytest.approx(14.7, abs=1e-6)


def test_rst_to_out_is_taken_at_the_highest_level_wherever_it_stands():
    levels = LEVELS[::-1].copy()
    delays = DELAYS.copy()
    delays[0] = 16e-9
    figures = delay.measure(synthetic(delays, levels), LOW, HIGH)
    assert figures["rst_to_out_ns"] == pytest.approx((HIGH - RESET) / SLOPE * 1e9 + 16, abs=1e-6)


def test_conversion_error_against_the_hand_calculation():
    # A bow c u^2 on nine levels u = -4 .. 4 has the best-fit line c 60/9, so its largest residual is c (16 - 60/9),
    # 28 c / 3 at both ends, which over the slope of 1/SLOPE per volt is a voltage.
    bow = 0.1e-9
    u = numpy.arange(-4, 5)
    figures = delay.measure(synthetic(DELAYS + bow * u ** 2), LOW, HIGH)
    expected = 100 * (28 * bow / 3) * SLOPE / (HIGH - LOW)
    assert expected == pytest.approx(0.467, abs=1e-3)
    assert figures["conversion_error_pct"] == pytest.approx(expected, rel=1e-4)


def test_a_straight_delay_trend_is_no_conversion_error():
    figures = delay.measure(synthetic(DELAYS + numpy.linspace(0, 0.4e-9, 9)), LOW, HIGH)
    assert figures["spread_ns"] == pytest.approx(0.4, abs=1e-6)
    assert figures["conversion_error_pct"] == pytest.approx(0, abs=1e-6)


# edges that must not count

def test_ramp_falling_through_vin_in_reset_is_not_the_crossing():
    # The synthetic RAMP passes every VIN downwards in each reset, 80 ns to 160 ns after RST rises.
    table = synthetic()
    assert wave.crossings(table["scale"], table["v(ramp)"] - table["v(vin)"], 0.0, rising=False).size >= 9
    assert delay.measure(table, LOW, HIGH)["delay_max_ns"] == pytest.approx(15, abs=1e-6)


def test_out_falling_instead_of_rising_fails():
    with pytest.raises(delay.DelayError, match="OUT is high when RST falls"):
        delay.measure(synthetic(out_falling=True), LOW, HIGH)


def test_a_level_without_an_out_edge_fails():
    with pytest.raises(delay.DelayError, match=r"ramp 5 \(VIN = 1.6 V\): no OUT edge"):
        delay.measure(synthetic(missing=4), LOW, HIGH)


def test_out_still_high_when_rst_falls_fails():
    with pytest.raises(delay.DelayError, match=r"ramp 3 .*OUT is high when RST falls"):
        delay.measure(synthetic(out_high=2), LOW, HIGH)


def test_a_second_out_edge_in_a_reset_is_counted():
    table = synthetic()
    pulse = (table["scale"] > FIRST_RISE + 3e-6 + 200e-9) & (table["scale"] < FIRST_RISE + 3e-6 + 220e-9)
    table["v(out)"] = numpy.where(pulse, SUPPLY, table["v(out)"])
    figures = delay.measure(table, LOW, HIGH)
    assert figures["out_rises"] == 10
    assert figures["spread_ns"] == pytest.approx(0, abs=1e-6)


# levels at A and B

@pytest.mark.parametrize("top, passes", [(HIGH - 0.99e-3, True), (HIGH - 1.01e-3, False)])
def test_top_level_must_sit_at_b(top, passes):
    levels = LEVELS.copy()
    levels[-1] = top
    if passes:
        delay.measure(synthetic(levels=levels), LOW, HIGH)
    else:
        with pytest.raises(delay.DelayError, match="not A = 1.1 V to B = 2.1 V"):
            delay.measure(synthetic(levels=levels), LOW, HIGH)


def test_eight_ramps_fail():
    table = {name: column[column.size // 9:] if name != "scale" else column[column.size // 9:]
             for name, column in synthetic().items()}
    with pytest.raises(delay.DelayError, match="RST falls 8 times, not 9"):
        delay.measure(table, LOW, HIGH)


# the command

def run(*args, env=None):
    return run_module("boats.delay", *args, env=env)


def test_command_prints_figures(tmp_path):
    done = run(str(write(tmp_path / "delay.txt", synthetic())))
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert float(figures["spread_ns"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["out_rises"]) == 9


@pytest.mark.parametrize("spoil, message", [
    (lambda lines: [], "empty file"),
    (lambda lines: lines[:1] + [lines[1].replace(" ", " x ", 1)] + lines[2:], "garbled line"),
    (lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:], "garbled line"),
    (lambda lines: [lines[0].replace("v(out)", "v(outb)")] + lines[1:], "not the scale and"),
    (lambda lines: lines[:1] + lines[1:100] + lines[99:], "time does not rise"),
])
def test_garbled_wave_fails(tmp_path, spoil, message):
    path = write(tmp_path / "delay.txt", synthetic(step=5e-9))
    done = run(str(spoiled(path, spoil)))
    assert done.returncode == 1
    assert message in done.stderr and done.stdout == ""


def test_missing_wave_fails(tmp_path):
    done = run(str(tmp_path / "delay.txt"))
    assert done.returncode == 1 and "wrote no such file" in done.stderr


def test_no_wave_and_no_run_folder_fails():
    done = run(env=without_run_folder())
    assert done.returncode == 1 and "SIGNOFF_DIR is not set" in done.stderr


# second simulation of the same edges

def test_delays_against_a_finer_simulation(tmp_path, cell_netlist):
    # The testbench and its post script on the schematic, then the same circuit at a 0.25 ns step with the default
    # integration and error control, its edges timed by ngspice's own measurements from each RST fall.
    bench = (ROOT / "benches" / "delay.sp").read_text().split("\n", 1)[1].replace(".end\n", "")
    run_deck(tmp_path / "bench", f".include {cell_netlist}\n" + bench)
    figures = delay.measure(wave.read_table(tmp_path / "bench" / "delay.txt", delay.COLUMNS), LOW, HIGH)

    circuit = bench.split(".options")[0]
    falls = [3.551e-6 + k * 1e-6 for k in range(9)]
    control = [".control", "set num_threads=1", "set numdgt=12", "tran 0.25n 12.1u 3u uic"]
    for number, fall in enumerate(falls, 1):
        control += [f"meas tran ramp_{number} when v(ramp)=v(vin) rise=1 from={fall:.4e}",
                    f"meas tran out_{number} when v(out)=1.65 rise=1 from={fall:.4e}",
                    f"let delay_{number}_ns = (out_{number} - ramp_{number})*1e9", f"print delay_{number}_ns"]
    found = run_deck(tmp_path / "finer", f".include {cell_netlist}\n" + circuit + "\n".join(control) + "\n.endc")
    delays = numpy.array([found[f"delay_{k}_ns"] for k in range(1, 10)])

    bench_delays = numpy.array([figures[f"delay_{k}_ns"] for k in range(1, 10)])
    assert numpy.max(numpy.abs(bench_delays - delays)) < 0.1, (bench_delays, delays)
    assert figures["spread_ns"] == pytest.approx(numpy.ptp(delays), rel=0.3, abs=0.02)
