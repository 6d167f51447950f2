import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "pnp_variant.py"
BEFORE = ROOT / "tests" / "cases" / "stack" / "before_pnp_variant.py"
CASES = ROOT / "tests" / "cases" / "pnp"


def variant(script, tmp_path, case):
    target = tmp_path / f"{script.stem}.spice"
    done = subprocess.run([sys.executable, str(script), str(CASES / case), str(target)], capture_output=True,
                          text=True, timeout=60)
    return done, target


def devices(path):
    # every line but comments and .ends, with runs of blanks as one
    # The text edit left .ends as it was, and spicelib closes each cell with its new name.
    lines = [" ".join(line.split()) for line in path.read_text().splitlines()]
    return sorted(line for line in lines if line and not line.startswith("*") and not line.lower().startswith(".ends"))


@pytest.mark.parametrize("case", ["cell.spice", "extracted_whole_nets.spice"])
def test_the_variant_has_the_devices_of_the_text_edit(tmp_path, case):
    before, before_target = variant(BEFORE, tmp_path, case)
    after, after_target = variant(SCRIPT, tmp_path, case)
    assert before.returncode == 0 and after.returncode == 0, before.stderr + after.stderr
    assert devices(after_target) == devices(before_target)
    assert len(devices(after_target)) > 6


@pytest.mark.parametrize("case", ["no_vin_junction.spice", "garbled_junction.spice", "multiplied_junction.spice",
                                  "third_junction.spice", "missing_call.spice", "absent.spice"])
def test_the_variant_refuses_what_the_text_edit_refused(tmp_path, case):
    before, _ = variant(BEFORE, tmp_path, case)
    after, after_target = variant(SCRIPT, tmp_path, case)
    assert before.returncode != 0 and after.returncode != 0
    assert before.stderr.split(":")[0] == after.stderr.split(":")[0] == str(CASES / case)
    assert not after_target.exists()
