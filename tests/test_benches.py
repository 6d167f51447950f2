import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"


def control_block(deck, label):
    """The lines under a label comment of a deck's .control section, up to the next blank line."""
    lines = (BENCHES / deck).read_text().split("\n")
    start = lines.index(f"* {label}") + 1
    end = lines.index("", start)
    return lines[start:end]


def defines(deck):
    return [line for line in (BENCHES / deck).read_text().split("\n") if line.startswith("define ")]


def run_deck(tmp_path, circuit, control):
    deck = tmp_path / "deck.sp"
    deck.write_text("* test deck\n" + circuit + "\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n")
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)


def failing_run(tmp_path, circuit, control):
    done = run_deck(tmp_path, circuit, control)
    return done.stdout + done.stderr


def ngspice(tmp_path, circuit, control):
    done = run_deck(tmp_path, circuit, control)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?m)^(Error|.*failed!)", done.stdout), done.stdout
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


# worst of several devices in the vce testbench

@pytest.mark.parametrize("first, second, largest, smallest", [
    ("pwl(0 0.2 1u 1.0)", "pwl(0 0.9 1u 0.1)", 1.0, 0.1),   # the larger late, the smaller late
    ("pwl(0 0.2 1u 0.9)", "pwl(0 1.0 1u 0.3)", 1.0, 0.2),   # the larger early, the smaller early
])
def test_larger_and_smaller_pick_the_worst_in_both_orders(tmp_path, first, second, largest, smallest):
    circuit = f"Va a 0 {first}\nVb b 0 {second}\nRa a 0 1k\nRb b 0 1k"
    control = defines("vce.sp") + ["tran 10n 1u",
                                   "let high_ab = vecmax(larger(v(a), v(b)))",
                                   "let high_ba = vecmax(larger(v(b), v(a)))",
                                   "let low_ab = vecmin(smaller(v(a), v(b)))",
                                   "let low_ba = vecmin(smaller(v(b), v(a)))",
                                   "print high_ab high_ba low_ab low_ba"]
    found = ngspice(tmp_path, circuit, control)
    assert found["high_ab"] == pytest.approx(largest) and found["high_ba"] == pytest.approx(largest)
    assert found["low_ab"] == pytest.approx(smallest) and found["low_ba"] == pytest.approx(smallest)


# levels that make Q1, Q2 or QD the worst in turn, early or late; E sits at 1.0 V
@pytest.mark.parametrize("c1, c2, ramp, vin, vce, reverse", [
    ("pwl(0 2.2 1u 1.5)", "1.6", "1.3", "0.8", 1.2, 0.3),     # VCE of Q1 early; reverse VBE of QD
    ("1.5", "pwl(0 1.6 1u 2.3)", "1.3", "0.8", 1.3, 0.3),     # VCE of Q2 late
    ("1.1", "1.2", "pwl(0 1.0 1u 0.6)", "0.5", 0.4, 0.5),     # VCE of QD late; reverse VBE of Q1
    ("1.1", "1.2", "pwl(0 0.4 1u 1.0)", "0.9", 0.6, 0.6),     # reverse VBE of Q2 early
])
def test_hbt_worst_of_three(tmp_path, c1, c2, ramp, vin, vce, reverse):
    circuit = "\n".join([f"Vc1 c1 0 {c1}", f"Vc2 c2 0 {c2}", f"Vramp ramp 0 {ramp}", "Ve e 0 1.0", f"Vin vin 0 {vin}",
                         "R1 c1 0 1k", "R2 c2 0 1k", "R3 ramp 0 1k", "R4 e 0 1k", "R5 vin 0 1k"])
    control = defines("vce.sp") + ["tran 10n 1u",
                                   "let worst_vce = vecmax(hbt_vce(v(c1), v(c2), v(e), v(ramp)))",
                                   "let worst_reverse = vecmax(hbt_vbe_reverse(v(vin), v(e), v(ramp)))",
                                   "print worst_vce worst_reverse"]
    found = ngspice(tmp_path, circuit, control)
    assert found["worst_vce"] == pytest.approx(vce)
    assert found["worst_reverse"] == pytest.approx(reverse)


def test_window_mask_ignores_vce_outside_the_window(tmp_path):
    # VCE dips to 0.1 V while RAMP is below A and to 0.2 V while RST is high; inside the window it is 0.5 V
    circuit = "\n".join([
        "Vramp ramp 0 pwl(0 0.9 3u 0.9 3.2u 1.5 3.4u 2.5 4u 2.5 4.1u 1.6 5u 1.6)",
        "Vrst rst 0 pwl(0 0 4u 0 4.01u 3.3 5u 3.3)",
        "Vq1 q1 0 pwl(0 0.1 3u 0.1 3.01u 0.5 4.05u 0.5 4.06u 0.2 5u 0.2)",
        "Vq2 q2 0 0.8",
        "Rr ramp 0 1k", "Rs rst 0 1k", "R1 q1 0 1k", "R2 q2 0 1k"])
    control = defines("vce.sp") + ["tran 5n 5u", "let vce_q1 = v(q1)", "let vce_q2 = v(q2)"]
    control += control_block("vce.sp", "smallest VCE of the pair while RAMP crosses the window with RST low")
    assert ngspice(tmp_path, circuit, control)["vce_window_min_v"] == pytest.approx(0.5)


# OUT edge count of the supply testbench

def out_pulses(count, high_at_start=False):
    """A PWL OUT with the given number of rising edges between 3.5 us and 8.5 us, each 100 ns wide."""
    points = ["0 0", "3.4u 0"]
    if high_at_start:
        points = ["0 3.3", "3.6u 3.3", "3.61u 0"]
    for number in range(count):
        rise = 3.8e-6 + number * 0.7e-6
        points += [f"{rise:.4e} 0", f"{rise + 2e-9:.4e} 3.3", f"{rise + 1e-7:.4e} 3.3", f"{rise + 1.02e-7:.4e} 0"]
    points.append("8.5u 0")
    return "pwl(" + " ".join(points) + ")"


@pytest.mark.parametrize("count, high_at_start", [(5, False), (4, False), (6, False), (5, True)])
def test_out_rises_counts_edges_after_the_start(tmp_path, count, high_at_start):
    circuit = f"Vdd vdd 0 3.3\nVout out 0 {out_pulses(count, high_at_start)}\nRd vdd 0 1k\nRo out 0 1k"
    control = ["tran 2n 8.5u"]
    control += control_block("supply.sp", "drop of the high level below VDD")[:2]
    control += control_block("supply.sp", "OUT rising edges over the five periods")
    assert ngspice(tmp_path, circuit, control)["out_rises"] == count


# VIN driver current of the vce testbench

# RAMP rises at 4 V/us from 0.95 V after each RST fall at 4.55 us, 6.55 us and 9.55 us, so it crosses VIN = B at
# 4.8375 us, mid-window at 6.7125 us and A at 9.5875 us.
VIN_LEVELS = "pwl(0 2.1 5.2u 2.1 5.3u 1.6 7.2u 1.6 7.3u 1.1 10u 1.1)"


def ramps(top_at_a=2.75):
    points = ["0 0.9"]
    for start, top in ((4.55e-6, 2.75), (6.55e-6, 2.75), (9.55e-6, top_at_a)):
        points += [f"{start:.4e} 0.95", f"{start + 0.45e-6:.4e} {top}", f"{start + 0.46e-6:.4e} 0.9"]
    return "pwl(" + " ".join(points) + ")"


def current_pulses(pulses, baseline=50e-9):
    """Triangles 20 ns wide on a constant baseline, each (time, amps)."""
    points = [f"0 {baseline:g}"]
    for time, amps in sorted(pulses):
        points += [f"{time - 1e-8:.5e} {baseline:g}", f"{time:.5e} {amps:g}", f"{time + 1e-8:.5e} {baseline:g}"]
    points.append(f"10u {baseline:g}")
    return "pwl(" + " ".join(points) + ")"


def vin_currents(tmp_path, pulses, top_at_a=2.75):
    circuit = "\n".join([f"Vramp ramp 0 {ramps(top_at_a)}", f"Vin vin 0 {VIN_LEVELS}",
                         f"Iload vin 0 {current_pulses(pulses)}", "Rr ramp 0 1k"])
    control = ["tran 1n 10u"] + control_block("vce.sp", "VIN driver current before and after the crossing")
    control.append("print " + " ".join(f"vin_{side}_{level}_na" for level in ("b", "mid", "a")
                                       for side in ("before", "after", "settled")))
    return circuit, control


@pytest.mark.parametrize("small, large", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_vin_current_picks_the_largest_on_each_side_of_the_crossing_in_both_orders(tmp_path, small, large):
    pulses = [(4.65e-6, small), (4.78e-6, large), (4.88e-6, 20 * small), (4.97e-6, 20 * large),
              (6.62e-6, small), (6.69e-6, large), (6.80e-6, 30 * small), (6.95e-6, 30 * large),
              (9.57e-6, large), (9.70e-6, 40 * small), (9.98e-6, 40 * large)]
    found = ngspice(tmp_path, *vin_currents(tmp_path, pulses))
    highest = max(small, large)
    assert found["vin_before_b_na"] == pytest.approx(highest * 1e9, rel=0.02)
    assert found["vin_after_b_na"] == pytest.approx(20 * highest * 1e9, rel=0.02)
    assert found["vin_before_mid_na"] == pytest.approx(highest * 1e9, rel=0.02)
    assert found["vin_after_mid_na"] == pytest.approx(30 * highest * 1e9, rel=0.02)
    assert found["vin_before_a_na"] == pytest.approx(large * 1e9, rel=0.02)
    assert found["vin_after_a_na"] == pytest.approx(40 * highest * 1e9, rel=0.02)
    assert found["vin_settled_b_na"] == pytest.approx(50, rel=0.02)


def test_vin_current_just_after_the_crossing_counts_after_it(tmp_path):
    # a swapped edge would put the 8 uA spike before the crossing at B
    found = ngspice(tmp_path, *vin_currents(tmp_path, [(4.8495e-6, 8e-6), (4.70e-6, 200e-9)]))
    assert found["vin_before_b_na"] == pytest.approx(200, rel=0.05)
    assert found["vin_after_b_na"] == pytest.approx(8000, rel=0.1)


def test_vin_current_during_reset_is_left_out(tmp_path):
    found = ngspice(tmp_path, *vin_currents(tmp_path, [(4.30e-6, 20e-6), (6.30e-6, 20e-6), (9.30e-6, 20e-6)]))
    for level in ("b", "mid", "a"):
        assert found[f"vin_before_{level}_na"] == pytest.approx(50, rel=0.02)
        assert found[f"vin_after_{level}_na"] == pytest.approx(50, rel=0.02)


def test_vin_current_fails_when_the_ramp_never_crosses(tmp_path):
    output = failing_run(tmp_path, *vin_currents(tmp_path, [], top_at_a=1.05))
    assert re.search(r"(?m)^ *meas tran crossing_a .*failed!", output)
    assert not re.search(r"(?m)^vin_after_a_na\s*=", output)


def test_vin_current_fails_without_the_vin_source(tmp_path):
    circuit, control = vin_currents(tmp_path, [])
    output = failing_run(tmp_path, circuit.replace("Vin vin 0", "Vsignal vin 0"), control)
    assert re.search(r"(?m)^Error", output)
    assert not re.search(r"(?m)^vin_before_b_na\s*=", output)


# defined state without bias

@pytest.mark.parametrize("early, late", [(0.25, 0.31), (0.31, 0.25)])
def test_open_bias_supply_and_out_level(tmp_path, early, late):
    # 3.3 V across 3.3 Mohm is 1.0 uA; OUT's 2 V step before 3 us lies outside the measured periods
    out = f"pwl(0 0 2.4u 0 2.5u 2 2.6u 0 3.2u 0 3.25u {early} 3.3u 0 4.7u 0 4.75u {late} 4.8u 0 5u 0)"
    circuit = f"Vdd vdd 0 3.3\nRload vdd 0 3.3meg\nVout out 0 {out}\nRo out 0 1k"
    control = ["tran 2n 5u"] + control_block("vce.sp", "defined state without bias: supply current and OUT over "
                                                        "the last two periods") + ["print open_out_v"]
    found = ngspice(tmp_path, circuit, control)
    assert found["open_supply_ua"] == pytest.approx(1.0, rel=1e-3)
    assert found["open_out_v"] == pytest.approx(max(early, late), rel=1e-3)


# bootstrap offset

def test_offset_is_read_at_the_end_of_each_reset(tmp_path):
    # X - E is 0.5 V, 0.6 V and 0.7 V at the ends of the resets at B, mid-window and A, and 2 V in between
    x = "pwl(0 2 4.54u 2 4.545u 1.5 4.555u 1.5 4.56u 2 6.54u 2 6.545u 1.6 6.555u 1.6 6.56u 2 9.54u 2 9.545u 1.7 9.555u 1.7 9.56u 2 10u 2)"
    circuit = "\n".join([".subckt comparator", f"Vx x 0 {x}", "Ve e 0 1.0", "Rx x 0 1k", "Re e 0 1k", ".ends",
                         ".subckt cell", "xcomp comparator", ".ends", "xdut cell"])
    control = ["tran 1n 10u"] + control_block("vce.sp", "bootstrap offset X - E at the end of the last reset at each level")
    control.append("print offset_b_v offset_mid_v offset_a_v")
    found = ngspice(tmp_path, circuit, control)
    assert (found["offset_b_v"], found["offset_mid_v"], found["offset_a_v"]) == pytest.approx((0.5, 0.6, 0.7), abs=1e-3)



def test_open_bias_figures_fail_without_out(tmp_path):
    control = ["tran 2n 5u"] + control_block("vce.sp", "defined state without bias: supply current and OUT over "
                                                        "the last two periods")
    output = failing_run(tmp_path, "Vdd vdd 0 3.3\nRload vdd 0 3.3meg", control)
    assert re.search(r"(?m)meas tran open_out_v .*failed!", output)


def test_offset_fails_without_the_bootstrap_node(tmp_path):
    circuit = "\n".join([".subckt comparator", "Ve e 0 1.0", "Re e 0 1k", ".ends", ".subckt cell", "xcomp comparator",
                         ".ends", "xdut cell"])
    control = ["tran 1n 10u"] + control_block("vce.sp", "bootstrap offset X - E at the end of the last reset at each level")
    output = failing_run(tmp_path, circuit, control)
    assert re.search(r"(?m)meas tran offset_mid_v .*failed!", output)
