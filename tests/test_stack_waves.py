import re
import subprocess

import numpy
import pytest

from boats import delay, ramp, startup, wave
from conftest import ROOT, TARGETS, run_module, script_module

# The *_tt.txt files are the tt waveforms of the sign-off run of commit ccc44fa, copied whole.
CASES = ROOT / "tests" / "cases" / "stack"
BEFORE = script_module(CASES / "before_waves.py")
LOW, HIGH = ramp.read_window(str(TARGETS))
BITS = startup.read_bits(str(TARGETS))
AGREEMENT = 1e-3


def before(bench, path):
    """The figures of commit fabe5eb, whose delay and start-up post scripts differ from today's in the reader alone."""
    if bench == "ramp":
        return BEFORE.measure(*BEFORE.read_wave(str(path)), LOW, HIGH)
    if bench == "delay":
        return delay.measure(BEFORE.read_table(path, delay.COLUMNS), LOW, HIGH, str(path))
    return startup.measure(BEFORE.read_table(path, startup.COLUMNS), LOW, HIGH, BITS, str(path))


def printed(module, path):
    done = run_module(module, str(path))
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


# old and new on the sign-off run

@pytest.mark.parametrize("bench", ["ramp", "delay", "startup"])
def test_printed_figures_agree_with_the_old_code(bench):
    path = CASES / f"{bench}_tt.txt"
    old = before(bench, path)
    new = printed(f"boats.{bench}", path)
    assert list(new) == list(old)
    for name, value in old.items():
        assert new[name] == pytest.approx(value, rel=AGREEMENT), name


@pytest.mark.parametrize("bench, columns", [("delay", delay.COLUMNS), ("startup", startup.COLUMNS)])
def test_new_reader_gives_the_old_columns(bench, columns):
    path = CASES / f"{bench}_tt.txt"
    old, new = BEFORE.read_table(path, columns), wave.read_table(path, columns)
    assert list(new) == list(old)
    for name in old:
        assert numpy.array_equal(new[name], old[name]), name


# every layout that ngspice writes

def test_reader_takes_each_layout_that_ngspice_writes(tmp_path):
    deck = tmp_path / "layouts.sp"
    deck.write_text("\n".join([
        "* wrdata layouts", "V1 a 0 sin(0 1 1meg)", "R1 a b 1k", "C1 b 0 1n", ".control", "tran 50n 2u",
        "set wr_vecnames", "wrdata apart.txt v(a) v(b)", "set wr_singlescale", "wrdata single.txt v(a) v(b)",
        "unset wr_vecnames", "wrdata bare.txt v(a) v(b)", "unset wr_singlescale", "wrdata bare_apart.txt v(a) v(b)",
        ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    names = ("v(a)", "v(b)")
    single = wave.read_table(tmp_path / "single.txt", names, rising=True)
    assert single["scale"].size > 40 and numpy.ptp(single["v(a)"]) > 1.9
    layouts = [("apart.txt", {"singlescale": False}), ("bare.txt", {"vecnames": False}),
               ("bare.txt", {"vecnames": None}), ("bare_apart.txt", {"vecnames": None, "singlescale": False}),
               ("single.txt", {"vecnames": None})]
    for file, options in layouts:
        table = wave.read_table(tmp_path / file, names, rising=True, **options)
        for name in single:
            assert numpy.array_equal(table[name], single[name]), (file, name)


# files that must fail

def test_garbled_row_is_named():
    path = CASES / "garbled_wave.txt"
    with pytest.raises(wave.WaveError, match=re.escape(f"{path}:4: '1.4500000O00e+00' is not a number")):
        wave.read_table(path, ("v(ramp)",))
    with pytest.raises(ramp.RampError, match=re.escape(f"{path}:4:")):
        ramp.read_wave(str(path))


def test_garbled_case_is_only_the_one_row(tmp_path):
    mended = tmp_path / "ramp.txt"
    mended.write_text((CASES / "garbled_wave.txt").read_text().replace("1.4500000O00e+00", "1.4500000000e+00"))
    assert wave.read_table(mended, ("v(ramp)",), rising=True)["v(ramp)"][2] == 1.45


@pytest.mark.parametrize("module", ["boats.ramp", "boats.delay", "boats.startup"])
@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_post_script_fails_on_one_line_naming_the_file(tmp_path, module, case):
    path = tmp_path / "absent.txt" if case == "missing" else CASES / "garbled_wave.txt"
    done = run_module(module, str(path))
    assert done.returncode == 1 and done.stdout == ""
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and str(path) in lines[0], done.stderr


def test_missing_file_for_the_reader(tmp_path):
    with pytest.raises(wave.WaveError, match="absent.txt: the bench wrote no such file"):
        wave.read_table(tmp_path / "absent.txt", ("v(ramp)",))


@pytest.mark.parametrize("text, options, message", [
    (" time v(a) time v(b)\n 1 2 1 3\n 2 2 2.5 3\n", {"singlescale": False}, ":3: the scale columns differ"),
    (" time v(a) frequency v(b)\n 1 2 1 3\n 2 2 2 3\n", {"singlescale": False}, "not the scale and v(a) v(b)"),
    (" 1 2 3\n 2 2 3\n", {}, "not the scale and v(a) v(b)"),
    (" time v(a) v(b)\n 1 2 3\n 2 2 3\n", {"vecnames": False}, ":1: 'time' is not a number"),
    (" time v(a) v(b)\n 1 2 3\n 2 2 3\n\n 2 4 5\n", {"rising": True}, ":5: time does not rise"),
    (" 1 2 3\n 1 2 3\n", {"vecnames": None, "rising": True}, ":2: the scale does not rise"),
    (" 1 2 3\n 2 inf 3\n", {"vecnames": None}, ":2: inf is not finite"),
    (b" time v(a) v(b)\n 1 2 3\xff\n", {}, "not a text file"),
])
def test_bad_table_fails(tmp_path, text, options, message):
    path = tmp_path / "table.txt"
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    with pytest.raises(wave.WaveError, match=re.escape(f"{path}") + ".*" + re.escape(message)):
        wave.read_table(path, ("v(a)", "v(b)"), **options)


# crossings at the ends of the waveform

@pytest.mark.parametrize("first, last, message", [
    (LOW - 1e-6, HIGH + 1e-6, None),
    (LOW - 1e-6, HIGH, None),                   # a sample on the level is past it
    (LOW + 1e-6, HIGH + 1e-6, "never rises through A"),
    (LOW - 1e-6, HIGH - 1e-6, "never reaches B"),
])
def test_crossing_just_inside_or_outside_the_waveform(first, last, message):
    times = numpy.linspace(0, 200e-9, 201)
    volts = numpy.linspace(first, last, 201)
    if message is None:
        old, new = BEFORE.measure(list(times), list(volts), LOW, HIGH), ramp.measure(times, volts, LOW, HIGH)
        span = (HIGH - LOW) / (last - first) * 200
        assert new["window_ns"] == pytest.approx(span, rel=1e-9)
        for name, value in old.items():
            assert new[name] == pytest.approx(value, rel=AGREEMENT, abs=1e-9), name
    else:
        with pytest.raises(BEFORE.RampError, match=message):
            BEFORE.measure(list(times), list(volts), LOW, HIGH)
        with pytest.raises(ramp.RampError, match=message):
            ramp.measure(times, volts, LOW, HIGH)
