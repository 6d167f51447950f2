import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from boats import noise
from boats.spec import read_spec

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "vtc.sizes.toml"
TARGETS = ROOT / "design" / "vtc.targets.toml"
LIMITS = ROOT / "signoff" / "vtc.limits.toml"
ROWS = ROOT / "signoff" / "vtc.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
TYPICAL = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
           ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]


def run_deck(folder, body, name="deck"):
    """A deck at tt and 27 C with the kit's .spiceinit beside it; returns name = value pairs."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    header = "".join(f".lib {MODELS / library} {section}\n" for library, section in TYPICAL) + ".temp 27\n"
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n" + header + body + "\n.end\n")
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=600)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-3000:]
    assert not re.search(r"(?mi)^(error|.*failed!|.*aborted)", output), output[-3000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+.\deE]+)", output)}


def run_module(module, *args, env=None):
    """A post script as signoff runs it, from the project's root."""
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, capture_output=True, text=True, env=env,
                          timeout=60)


def script_module(path):
    """A script of tests/cases loaded as a module, so that a test can call it."""
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_wrapped_generator(folder, wrapper):
    """The layout generator run inside a wrapper script, which finds it as script; returns the run and its GDS."""
    script = folder / "wrapper.py"
    script.write_text(wrapper)
    gds = folder / "vtc.gds"
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
    run = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"script={ROOT / 'boats' / 'layout' / 'vtc.py'}",
                          "-rd", f"sizes={SIZES}", "-rd", f"output={gds}"], env=env, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return run, gds


def spoiled(path, spoil):
    """The file with its lines passed through spoil."""
    path.write_text("\n".join(spoil(path.read_text().splitlines())) + "\n")
    return path


def without_run_folder():
    return {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}


@pytest.fixture(scope="session")
def spec():
    return read_spec(LIMITS, TARGETS)


class XschemError(Exception):
    """xschem is missing or wrote no netlist."""


def xschem_netlist(schematic, folder):
    """The schematic netlisted into folder with the Makefile's rcfile and flags; returns the netlist."""
    if shutil.which("xschem") is None:
        raise XschemError("xschem not found")

    # xschem quits without a netlist when $HOME has no .xschem folder, so it gets a home of its own
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    output = folder / f"{schematic.stem}.spice"
    run = subprocess.run(["xschem", "--rcfile", str(KIT / "libs.tech" / "xschem" / "xschemrc"), "-n", "-s", "-q",
                          "-x", "--tcl", "set undo_type memory; set top_is_subckt 1", "-o", str(folder),
                          "-N", output.name, schematic.name],
                         cwd=schematic.parent, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, HOME=str(home), PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2"))
    if run.returncode != 0 or not output.is_file() or output.stat().st_size == 0:
        raise XschemError(f"xschem wrote no netlist of {schematic.name}: {(run.stdout + run.stderr)[-2000:]}")
    return output


@pytest.fixture(scope="session")
def cell_netlist(tmp_path_factory):
    """The cell's netlist from the schematics, written by xschem."""
    netlist = xschem_netlist(ROOT / "xschem" / "vtc.sch", tmp_path_factory.mktemp("netlist"))
    assert ".subckt vtc_comparator" in netlist.read_text()
    return netlist


def run_noise_bench(folder, netlist, change=None):
    """The noise testbench at tt on a netlist; returns the exit code, figures and errors as the command gives them."""
    bench = noise.BENCH.read_text()
    if change:
        bench = change(bench)
    header = ".option seed=1\n" + "".join(f".lib {MODELS / library} {section}\n" for library, section in TYPICAL)
    header += ".temp 27\n.param vdd=3.3\n"
    try:
        lines = noise.report(noise.measure(netlist, header, 3.3, folder, bench), 27)
    except (noise.NoiseError, ValueError) as error:
        return 1, {}, str(error)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", "\n".join(lines))}
    return 0, figures, ""
