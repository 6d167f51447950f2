from pathlib import Path

import pytest

from conftest import run_deck

ROOT = Path(__file__).resolve().parents[1]

# hand figures of the bootstrap, from design/vtc.sizes.toml
UNIT_UA = 5.0                                   # IBIAS into MNB, 4/2 um
SOURCE_UA = UNIT_UA * (4.0 / 8.0) / (4.0 / 2.0)  # MPS, 4/8 um against MPB's 4/2 um
SINK_UA = UNIT_UA * (1.0 / 8.0) / (4.0 / 2.0)    # MNG, 1/8 um against MNB's 4/2 um
BOOTSTRAP_UA = SOURCE_UA - SINK_UA
TAIL_UA = 4 * UNIT_UA


@pytest.fixture(scope="module")
def vce_at_tt(tmp_path_factory, cell_netlist):
    folder = tmp_path_factory.mktemp("vce")

    # testbench as signoff gets it, with the cells included
    bench = (ROOT / "benches" / "vce.sp").read_text().split("\n", 1)[1]
    return run_deck(folder / "run", f".include {cell_netlist}\n" + bench.replace(".end\n", "").rstrip(), "vce")


def test_offset_against_the_bootstrap_current_times_rs(tmp_path, vce_at_tt):
    # R_s from the kit's rppd model alone, I_s from the mirror ratios
    found = run_deck(tmp_path, "V1 x 0 0.63\nXRS x 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=64\n"
                               ".control\nop\nlet rs_ohm = -0.63/i(v1)\nprint rs_ohm\n.endc", "rs")
    hand = BOOTSTRAP_UA * 1e-6 * found["rs_ohm"]
    assert 0.6 < hand < 0.7
    assert vce_at_tt["offset_mid_v"] == pytest.approx(hand, rel=0.1)


def test_settled_vin_current_against_one_hbt_at_the_pair_current(tmp_path, vce_at_tt):
    # At the end of a reset with VIN = B, Q1 carries the tail less I_s, and VIN gives only its base current.
    # Its collector sits at X, about 0.62 V above E, which puts it 0.18 V below its base.
    emitter_ua = TAIL_UA - BOOTSTRAP_UA
    body = "\n".join([f"Ie e 0 {emitter_ua}u", "Vb b 0 2.1", "Vc c 0 1.92", "XQ c b e 0 npn13G2 Nx=1",
                      ".control", "op", "let base_na = -i(vb)*1e9", "print base_na", ".endc"])
    found = run_deck(tmp_path, body, "hbt")
    assert 10 < found["base_na"] < 200
    assert vce_at_tt["vin_settled_b_na"] == pytest.approx(found["base_na"], rel=0.15)
