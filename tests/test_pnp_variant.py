import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "pnp_variant.py"
CASES = ROOT / "tests" / "cases" / "pnp"


def variant(tmp_path, case):
    target = tmp_path / "variant.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(target)], capture_output=True,
                          text=True, timeout=60)
    return done, target


def test_both_junctions_become_pnps_with_their_area_and_perimeter(tmp_path):
    done, target = variant(tmp_path, "cell.spice")
    assert done.returncode == 0, done.stderr
    text = target.read_text()
    assert "XDCL DCL_C VCL DCL_E pnpMPA a=9p p=12u" in text
    assert "XDV DV_C VIN DV_E pnpMPA a=100p p=40u" in text
    assert "VDCL_E RAMP DCL_E 0" in text and "VDV_C DV_C VSS 0" in text
    assert "dpantenna" not in text
    assert ".subckt vtc_pnp " in text and "vtc_comparator_pnp" in text and "vtc_ramp_pnp" in text


def test_a_missing_junction_fails(tmp_path):
    done, target = variant(tmp_path, "no_vin_junction.spice")
    assert done.returncode != 0 and "XDV" in done.stderr
    assert not target.exists()


def test_a_junction_in_another_form_fails(tmp_path):
    done, target = variant(tmp_path, "garbled_junction.spice")
    assert done.returncode != 0 and "dpantenna" in done.stderr
    assert not target.exists()


def test_a_missing_netlist_fails(tmp_path):
    done, target = variant(tmp_path, "absent.spice")
    assert done.returncode != 0
    assert not target.exists()
