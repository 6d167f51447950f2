import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from boats import noise
from conftest import run_noise_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noise.sp"
BOLTZMANN = 1.380649e-23

# a flat first-stage output and a flat ramp current density, 1 kHz to 2 GHz
FREQUENCIES = [1e3 * 10 ** (index / 20) for index in range(127)]


def write_level(folder, index, level, comparator_density, ramp_density, gain=7.0, current=10e-6,
                capacitance=2e-12, offset=0.0, residual=1e-7):
    (folder / f"noise_{index}").write_text(
        f"level = {level}\noffset = {offset}\nresidual = {residual}\ngain = {gain}\ncurrent = {current}\n"
        f"capacitance = {capacitance}\n")
    for name, density in (("comparator", comparator_density), ("ramp", ramp_density)):
        (folder / f"{name}_{index}").write_text(
            "".join(f" {frequency:.10e}  {density:.10e} \n" for frequency in FREQUENCIES))


def write_bench(folder, densities, reset_level=0.95, order=(1, 2, 3)):
    """densities holds (comparator, ramp) for 1.1 V, 1.6 V and 2.1 V; order places them in the files."""
    (folder / "noise_reset").write_text(f"reset_level = {reset_level}\n")
    for index, level, (comparator, ramp) in zip(order, (1.1, 1.6, 2.1), densities):
        write_level(folder, index, level, comparator, ramp)
    return folder


def run_post(folder, temperature="27"):
    env = dict(os.environ)
    env.pop("SIGNOFF_TEMP", None)
    if temperature is not None:
        env["SIGNOFF_TEMP"] = temperature
    done = subprocess.run([sys.executable, "-m", "boats.noise", str(folder)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


FLAT = [(2e-7, 1e-12)] * 3


# figures against a hand calculation

def test_flat_densities_against_the_hand_calculation(tmp_path):
    code, figures, error = run_post(write_bench(tmp_path, FLAT))
    assert code == 0, error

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


def test_total_just_past_the_row_is_reported_as_such(tmp_path):
    # a comparator density that with kT/C gives 1.0005 mV at every crossing, the ramp being far smaller
    band = 640e6 - 1e3
    ktc = BOLTZMANN * 300.15 / 2e-12
    density = math.sqrt(1.0005e-3 ** 2 - ktc) * 7.0 / math.sqrt(band)
    code, figures, error = run_post(write_bench(tmp_path, [(density, 1e-20)] * 3))
    assert code == 0, error
    assert 1.0 < figures["total_mv"] < 1.001


# the worst of three crossings

@pytest.mark.parametrize("worst", [0, 2])
@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_worst_crossing_first_and_last(tmp_path, worst, order):
    densities = [(1e-7, 1e-13)] * 3
    densities[worst] = (4e-7, 1e-13)
    code, figures, error = run_post(write_bench(tmp_path, densities, order=order))
    assert code == 0, error
    assert figures["worst_level_v"] == (1.1, 1.6, 2.1)[worst]
    levels = ("low", "mid", "high")
    assert figures["total_mv"] == max(figures[f"total_{name}_mv"] for name in levels)
    assert figures["comp_mv"] == figures[f"comp_{levels[worst]}_mv"]


# inputs that must fail

def test_missing_spectrum_fails(tmp_path):
    write_bench(tmp_path, FLAT)
    (tmp_path / "comparator_2").unlink()
    code, figures, error = run_post(tmp_path)
    assert code == 1 and not figures
    assert "comparator_2: the bench wrote no such file" in error


@pytest.mark.parametrize("name, old, new, message", [
    ("noise_1", "gain = 7.0", "gain = seven", "is not a number"),
    ("noise_1", "gain = 7.0", "gain = nan", "is not finite"),
    ("noise_1", "gain = 7.0", "gain = -7.0", "gain = -7 is not above zero"),
    ("noise_2", "current = 1e-05\n", "", "no current"),
    ("noise_2", "offset = 0.0", "offset = 0.0\noffset = 0.0", "offset is given twice"),
    ("noise_3", "offset = 0.0", "offset = 0.0601", "beyond the search's 60 mV"),
    ("noise_3", "residual = 1e-07", "residual = 0.0002", "off its null"),
    ("noise_reset", "reset_level = 0.95", "reset_level = 1.2", "not below the lowest crossing"),
    ("comparator_1", " 1.0000000000e+03 ", " 1.0000000000e+03 x ", "garbled line"),
    ("ramp_3", " 1.0000000000e+03 ", " 2.0000000000e+03 ", "breaks the rising frequencies"),
])
def test_garbled_output_fails(tmp_path, name, old, new, message):
    write_bench(tmp_path, FLAT)
    path = tmp_path / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    code, figures, error = run_post(tmp_path)
    assert code == 1 and not figures
    assert message in error


def test_offset_just_inside_the_search_passes(tmp_path):
    write_bench(tmp_path, FLAT)
    path = tmp_path / "noise_3"
    path.write_text(path.read_text().replace("offset = 0.0", "offset = -0.0599"))
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    assert figures["offset_high_mv"] == pytest.approx(-59.9)


def test_spectrum_short_of_the_band_fails(tmp_path):
    write_bench(tmp_path, FLAT)
    path = tmp_path / "ramp_1"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()[:100]))
    code, figures, error = run_post(tmp_path)
    assert code == 1 and "table spans" in error


def test_without_a_temperature_it_fails(tmp_path):
    code, figures, error = run_post(write_bench(tmp_path, FLAT), temperature=None)
    assert code == 1 and "SIGNOFF_TEMP" in error


# the deck's own search on the cell

def test_an_offset_beyond_the_search_fails(tmp_path, cell_netlist):
    # 100 mV in series with VIN puts the null out of the search's reach
    def shifted(body):
        assert "Vin vin 0 dc {level+offset}" in body
        return body.replace("Vin vin 0 dc {level+offset}", "Vshift vin shifted 0.1\nVin shifted 0 dc {level+offset}")

    code, figures, error = run_noise_bench(tmp_path, cell_netlist, shifted)
    assert code == 1 and not figures
    assert "beyond the search's 60 mV" in error or "off its null" in error, error
