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


def ngspice(tmp_path, circuit, control):
    deck = tmp_path / "deck.sp"
    deck.write_text("* test deck\n" + circuit + "\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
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
