import subprocess
import sys
from pathlib import Path

import pytest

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


def test_the_extracted_cell_with_split_nets_keeps_the_pieces_on_its_pnps(tmp_path):
    done, target = variant(tmp_path, "extracted.spice")
    assert done.returncode == 0, done.stderr
    lines = target.read_text().splitlines()
    assert "XDCL DCL_C xramp_vcl__dw_11196_6268t0 DCL_E pnpMPA a=9p p=12u" in lines
    assert "VDCL_E RAMP__label6xt3 DCL_E 0" in lines and "VDCL_C DCL_C VSS 0" in lines
    assert "XDV DV_C VIN__label3xt0 DV_E pnpMPA a=100p p=40u" in lines
    assert "VDV_E xcomp_e__emitter0xt6 DV_E 0" in lines and "VDV_C DV_C VSS 0" in lines
    source = (CASES / "extracted.spice").read_text().splitlines()
    assert [line for line in source if "dpantenna" not in line][2:-1] == \
        [line for line in lines if not line.startswith(("XD", "VD"))][2:-1]
    assert lines[1].startswith(".subckt vtc_pnp ") and lines[-1].lower() == ".ends vtc_pnp"


def test_each_cell_ends_under_its_new_name(tmp_path):
    done, target = variant(tmp_path, "cell.spice")
    assert done.returncode == 0, done.stderr
    ends = [line.lower() for line in target.read_text().splitlines() if line.lower().startswith(".ends")]
    assert ends == [".ends vtc_pnp", ".ends vtc_ramp_pnp", ".ends vtc_comparator_pnp"]


@pytest.mark.parametrize("case, says", [
    ("swapped_junction.spice", "left ['XDCL']"),
    ("third_junction.spice", "left ['XDX']"),
    ("multiplied_junction.spice", "left ['XDCL']"),
    ("missing_call.spice", "3 definitions and 1 calls"),
    ("cut_off.spice", "2 definitions and 2 calls"),
])
def test_a_netlist_off_the_expected_cells_or_junctions_fails_and_writes_nothing(tmp_path, case, says):
    done, target = variant(tmp_path, case)
    assert done.returncode != 0 and says in done.stderr
    assert not target.exists()
