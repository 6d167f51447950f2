import math
from pathlib import Path

import pytest

from boats import spec
from boats.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vtc.limits.toml"
TARGETS = ROOT / "design" / "vtc.targets.toml"

# just past the boundaries
ABOVE_LOW = repr(math.nextafter(1.1, 2.0))
BELOW_RESET_MIN = repr(math.nextafter(0.8, 0.0))


def copy(tmp_path, source, old=None, new=""):
    """A copy of a real file in tmp_path with the first old text swapped for new."""
    text = source.read_text()
    if old is not None:
        assert old in text, f"{source.name} no longer holds {old!r}"
        text = text.replace(old, new, 1)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def read(tmp_path, limits=(), targets=()):
    return spec.read_spec(copy(tmp_path, LIMITS, *limits), copy(tmp_path, TARGETS, *targets))


def refused(tmp_path, limits=(), targets=()):
    with pytest.raises(SpecError) as caught:
        read(tmp_path, limits, targets)
    message = str(caught.value)
    assert "\n" not in message
    assert str(tmp_path) in message
    return message


def test_real_files():
    result = spec.read_spec(LIMITS, TARGETS)

    # corners and rows
    assert result.kit == "ihp-sg13g2"
    assert [corner.name for corner in result.corners] == ["tt", "ss_hot", "ff_cold", "sf", "fs", "ss_cold_3v6"]
    assert result.row("input_noise").high == 1.0
    assert result.row("input_noise").low is None

    # targets in base units
    targets = result.targets
    assert targets.bits == 8
    assert (targets.window_low_v, targets.window_high_v) == (1.1, 2.1)
    assert targets.bias_a == pytest.approx(5e-6)
    assert targets.reset_low_s == pytest.approx(450e-9)
    assert targets.slope_min_v_per_s == pytest.approx(4e6)


def test_other_kit(tmp_path):
    message = refused(tmp_path, limits=('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    assert "kit" in message
    assert "nokit" in message


@pytest.mark.parametrize("which", ["limits", "targets"])
def test_missing_file(tmp_path, which):
    missing = tmp_path / "absent.toml"
    limits, targets = (missing, TARGETS) if which == "limits" else (LIMITS, missing)
    with pytest.raises(SpecError) as caught:
        spec.read_spec(limits, targets)
    assert str(caught.value) == f"{missing}: file not found"


@pytest.mark.parametrize("edit", [
    {"limits": ("[[corner]]", "[[corner]")},
    {"targets": ("high_v = 2.1", "high_v = = 2.1")},
])
def test_bad_toml(tmp_path, edit):
    assert "bad TOML" in refused(tmp_path, **edit)


# missing keys and tables
@pytest.mark.parametrize("edit, key", [
    ({"limits": ("vdd = 3.3\n", "")}, "vdd"),
    ({"targets": ("bits = 8\n", "")}, "bits"),
    ({"targets": ("band_low_hz = 1000\n", "")}, "band_low_hz"),
    ({"targets": ("[headroom]", "[spare]")}, "[headroom]"),
])
def test_missing_key(tmp_path, edit, key):
    assert key in refused(tmp_path, **edit)


# wrong types
@pytest.mark.parametrize("edit, key", [
    ({"limits": ("vdd = 3.3\n", 'vdd = "3.3"\n')}, "vdd"),
    ({"limits": ("vdd = 3.3\n", "vdd = true\n")}, "vdd"),
    ({"limits": ("temp = 27", "temp = nan")}, "temp"),
    ({"limits": ("max = 1.0", "max = inf")}, "max"),
    ({"targets": ("bits = 8", "bits = 8.5")}, "bits"),
    ({"targets": ("bits = 8", "bits = true")}, "bits"),
    ({"targets": ("current_ua = 5.0", 'current_ua = "5.0"')}, "current_ua"),
    ({"targets": ("out_ff = 50", "out_ff = inf")}, "out_ff"),
    ({"targets": ("low_v = 1.1", "low_v = -inf")}, "low_v"),
    ({"targets": ("band_low_hz = 1000", "band_low_hz = nan")}, "band_low_hz"),
])
def test_wrong_type(tmp_path, edit, key):
    assert key in refused(tmp_path, **edit)


def test_unknown_corner():
    with pytest.raises(SpecError, match="nowhere"):
        spec.read_spec(LIMITS, TARGETS).corner("nowhere")


def test_row_names_unknown_corner(tmp_path):
    message = refused(tmp_path, limits=('corners = ["ss_cold_3v6"]', 'corners = ["nowhere"]'))
    assert "nowhere" in message


# window and reset level
def test_window_high_equal_to_low(tmp_path):
    assert "high_v" in refused(tmp_path, targets=("high_v = 2.1", "high_v = 1.1"))


def test_window_high_just_above_low(tmp_path):
    assert read(tmp_path, targets=("high_v = 2.1", f"high_v = {ABOVE_LOW}")).targets.window_high_v > 1.1


def test_reset_level_max_below_min(tmp_path):
    message = refused(tmp_path, targets=("reset_level_max_v = 1.0", f"reset_level_max_v = {BELOW_RESET_MIN}"))
    assert "reset_level_max_v" in message


def test_reset_level_max_equal_to_min(tmp_path):
    targets = read(tmp_path, targets=("reset_level_max_v = 1.0", "reset_level_max_v = 0.8")).targets
    assert targets.reset_level_max_v == targets.reset_level_min_v


# other boundaries
@pytest.mark.parametrize("edit, passes", [
    ({"targets": ("bits = 8", "bits = 1")}, True),
    ({"targets": ("bits = 8", "bits = 0")}, False),
    ({"targets": ("current_ua = 5.0", "current_ua = 1e-300")}, True),
    ({"targets": ("current_ua = 5.0", "current_ua = 0.0")}, False),
    ({"limits": ("vdd = 3.3", "vdd = 1e-300")}, True),
    ({"limits": ("vdd = 3.3", "vdd = 0")}, False),
    ({"limits": ("samples = 30", "samples = 0")}, True),
    ({"limits": ("samples = 30", "samples = -1")}, False),
])
def test_boundary(tmp_path, edit, passes):
    if passes:
        read(tmp_path, **edit)
    else:
        refused(tmp_path, **edit)


def test_duplicate_corner(tmp_path):
    assert "twice" in refused(tmp_path, limits=('name = "sf"', 'name = "fs"'))


def test_row_without_bounds(tmp_path):
    message = refused(tmp_path, limits=('max = 1.0\nunit = "mV rms"', 'unit = "mV rms"'))
    assert "input_noise" in message


# A single-bracket [spec] for [[spec]] is an easy slip, which TOML reads as one table.
def test_spec_rows_as_one_table(tmp_path):
    limits = copy(tmp_path, LIMITS)
    limits.write_text(limits.read_text().split("[[spec]]")[0] + '[spec]\nname = "a"\nfigure = "a.b"\nmax = 1\n')
    with pytest.raises(SpecError, match=r"\[\[spec\]\]"):
        spec.read_spec(limits, TARGETS)


def test_corners_as_numbers(tmp_path):
    limits = copy(tmp_path, LIMITS)
    limits.write_text("corner = [1, 2]\n" + limits.read_text().replace("[[corner]]", "[[unused]]"))
    with pytest.raises(SpecError, match=r"corner is not a list of \[\[corner\]\] tables"):
        spec.read_spec(limits, TARGETS)


# at conditions
def test_at_read():
    rows = spec.read_spec(LIMITS, TARGETS)
    assert rows.row("supply_current").at == (("vdd", (3.3,)),)
    assert rows.row("hbt_vce").at == ()


def test_at_lists(tmp_path):
    row = read(tmp_path, limits=("at = { vdd = 3.3 }", "at = { vdd = [3.0, 3.6], temp = -40 }")).row("supply_current")
    assert row.at == (("vdd", (3.0, 3.6)), ("temp", (-40.0,)))


@pytest.mark.parametrize("at, key", [
    ('at = "vdd=3.3"', "at"),
    ("at = [3.3]", "at"),
    ('at = { vdd = "high" }', "at.vdd"),
    ("at = { vdd = true }", "at.vdd"),
    ("at = { vdd = nan }", "at.vdd"),
    ("at = { vdd = [] }", "at.vdd"),
    ('at = { vdd = [3.0, "3.6"] }', "at.vdd"),
    ('at = { "v dd" = 3.3 }', "v dd"),
])
def test_garbled_at(tmp_path, at, key):
    message = refused(tmp_path, limits=("at = { vdd = 3.3 }", at))
    assert key in message
    assert "supply_current" in message


# rows of the project file
PROJECT = ROOT / "signoff" / "vtc.toml"


def test_read_rows():
    corners = spec.read_spec(LIMITS, TARGETS).corners
    rows = {row.name: row for row in spec.read_rows(PROJECT, corners)}
    assert "pair_vce_in_window" in rows
    assert "hbt_vce" not in rows
    assert rows["pair_vce_in_window"].low == 0.4
    assert rows["supply_current_corners"].at == (("vdd", (3.3,)),)
    assert rows["out_toggles_samples"].samples == 30


def test_read_rows_without_rows(tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text('include = "signoff/vtc.limits.toml"\n')
    assert spec.read_rows(path, spec.read_spec(LIMITS, TARGETS).corners) == ()


@pytest.mark.parametrize("old, new, key", [
    ("min = 0.4\n", "", "pair_vce_in_window"),
    ("at = { vdd = 3.3 }", "at = { vdd = 3.3v }", "bad TOML"),
    ("at = { vdd = 3.3 }", 'at = { vdd = "3.3" }', "at.vdd"),
    ('figure = "vce.open_out_v"', 'figure = "vce.open_out_v"\ncorners = ["nowhere"]', "nowhere"),
    ("samples = 30", "samples = 3.5", "samples"),
    ("samples = 30", "sample = 30", "unknown key 'sample'"),
])
def test_read_rows_refuses(tmp_path, old, new, key):
    path = copy(tmp_path, PROJECT, old, new)
    with pytest.raises(SpecError) as caught:
        spec.read_rows(path, spec.read_spec(LIMITS, TARGETS).corners)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    assert key in message
    assert "\n" not in message


def test_read_rows_missing_file(tmp_path):
    with pytest.raises(SpecError, match="file not found"):
        spec.read_rows(tmp_path / "absent.toml", spec.read_spec(LIMITS, TARGETS).corners)
