# BOATS

BOATS (Bipolar-Optimised Analog Timing Sizer) sizes the analog half of a pulse-position-modulation converter on IHP SG13G2 and carries the blocks it sizes through schematic, layout and sign-off. The first block is the voltage-to-time cell `vtc`: a ramp generator and an HBT comparator that turn an input voltage into the time of a rising edge. The charge-sensitive amplifier and shaper that feed it come later.

## Design

| Part | Source | Built into |
|---|---|---|
| Device sizes | `design/vtc.sizes.toml` | schematics and layout |
| Schematics | `xschem/vtc.sch`, `vtc_ramp.sch`, `vtc_comparator.sch` | `build/netlist/vtc.spice` |
| Layout generator | `boats/layout/vtc.py` (KLayout, SG13_dev PCells) | `build/gds/vtc.gds` |
| Own layout check | `boats/layout/check.py` and `boats/layout/shield.py` (KLayout Python) | run by `make layout-check` |
| Testbenches | `benches/*.sp` (ngspice), with post scripts `boats/ramp.py`, `boats/delay.py` and `boats/startup.py`; the noise testbench's decks are written by `boats/noise.py` around the netlist in hand | run by `signoff` |
| Sign-off configuration | `signoff/vtc.toml`, with the locked `signoff/vtc.limits.toml` | `build/signoff/vtc/` |
| Symbol and testbench schematic | `xschem/vtc.sym`, `xschem/vtc_testbench.sch` | placed in readout schematics |
| LEF abstract | `boats/views/lef.py`, from the GDS | `build/lef/vtc.lef`, committed as `views/vtc.lef` |
| Datasheet | `boats/views/datasheet.py`, from a sign-off run | `doc/datasheet.rst` and `doc/datasheet/*.png` |

The cell's datasheet, `doc/datasheet.rst`, gives its ports, limits and figures on one page. The circuit, its ports and its figures are described in `doc/vtc.rst`, its layout and the own layout check in `doc/layout.rst`, the sizing arithmetic in `doc/sizing.rst`, and the equation layer of the sizing tool in `doc/equations.rst`. The starting sizes, the batch runner, the per-corner judge and the optimiser have `doc/start.rst`, `doc/runner.rst`, `doc/judge.rst` and `doc/optimise.rst`, the noise testbench and its transient-noise check `doc/noise.rst` and `doc/jitter.rst`, and the delay and start-up testbenches `doc/delay.rst`.

## Tools

The project runs on a machine that has xschem, KLayout, ngspice, Magic, Netgen, the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off command `signoff`. Python 3.11 runs the package and its tests.

`signoff` judges the cell: DRC, LVS and extraction with the PDK's decks, and every row of the specification re-simulated on the extracted netlist over the corners and 30 mismatch samples. Only `SIGNOFF PASS` on its last line means the cell is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of unmet figures and unbuilt parts.

The package's Python dependencies are listed in `pyproject.toml`, and `make test` installs them into `.venv`.

| Package | What the project uses it for |
|---|---|
| sympy | the equation layer's relations, with their solutions, derivatives and integrals |
| numpy | waveform, spectrum and polygon arithmetic in the post scripts, the checks, the optimiser and the datasheet |
| scipy | integrals of noise spectra, and the transient-noise check's fitted and filtered noise sources |
| optuna | the optimiser's TPE and random search |
| pymoo | the optimiser's NSGA-II |
| matplotlib | the datasheet's plots and the optimiser's front |
| spicelib | the netlist editor that writes the cell's PNP variant for `make study-pnp` (`benches/pnp_variant.py`) |
| pytest | the tests that `make test` runs |
| klayout | the GDS reader of the LEF writer and of the layout tests, while the layout generator and the own layout check run in the KLayout program |

spicelib also runs simulators and reads their results. The project uses it for neither.

| Job | Why spicelib does not do it here |
|---|---|
| Running ngspice | Its runners start one ngspice process for each run, and the batch runner keeps one process for each corner that runs the candidates in turn with `alterparam` and `reset`. |
| Reading figures and waveforms | The testbenches print their figures as `name = value` lines and write their waveforms with `wrdata` as text columns, which RawRead does not read. `boats/wave.py` reads every such file. |
| Reading the settled state's raw file | RawRead 1.6.4 loops without end on an ASCII raw file with numbers past its last point, so `boats/jitter.py` reads that one file itself and counts its numbers. |

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make signoff` | builds the netlist, the GDS and the LEF, then runs `signoff run signoff/vtc.toml` |
| `make test` | makes a virtual environment with the test requirements and runs the tests |

`bash .ci/run` does both, and runs `make layout-check` on the built GDS before the tests. It prints `signoff/pending`, and fails unless sign-off ends in `SIGNOFF PASS` or `SIGNOFF OPEN`.

`make equations` prints the equation layer's numbers at every corner, device values from one ngspice run of the kit's devices there, and ends with the limits of the plan:

```
$ make equations
...
Limits
figure            limit                 corner       value          margin         verdict
----------------  --------------------  -----------  -------------  -------------  ----------
window_time       < 250 ns, tdc_range   ss_hot       215.7 ns       34.26 ns       pass
lead_in           <= 450 ns             ss_hot       278.9 ns       171.1 ns       pass
total             <= 1 mV               fs           0.4982 mV rms  0.5018 mV rms  pass
fold_at_b         >= 0.25 V             ss_hot       0.8508 V       0.6008 V       pass
fold_at_clamp     >= 0.25 V             ss_hot       0.03369 V      -0.2163 V      FAIL
vce_at_a          <= 1.5 V              ss_cold_3v6  0.724 V        0.776 V        pass
cascode_drain     >= 0 V                ff_cold      0.3796 V       0.3796 V       pass
tail_at_a         >= 0.15 V             ss_cold_3v6  0.2906 V       0.1406 V       pass
ramp_source_at_b  >= 0 V                ss_hot       0.1873 V       0.1873 V       pass
second_stage      >= 0 V                ss_hot       1.182 V        1.182 V        pass
tail_tenth_total  > 1 mV to be caught   ss_hot       1.602 mV rms   0.6021 mV rms  caught
no_cascode        > 0.1 % to be caught  ss_hot       0.0277 %       -0.0723 %      not caught

1 limit(s) failed
```

It exits with 1 while a limit fails. The failing limit above is listed in `signoff/pending`.

The sizing tool has six more commands. Each is described in the document that the table names.

| Command | What it does | Document |
|---|---|---|
| `make start` | starting sizes from the equation layer, written into `design/vtc.sizes.toml`; `make` stamps them into the schematics | `doc/start.rst` |
| `make optimise` | sizes the cell by simulation with 200 trials each of TPE, random search and NSGA-II, writes the chosen sizes into `design/vtc.sizes.toml` and the report and front into `build/optimise` | `doc/optimise.rst` |
| `python3 -m boats judge FIGURES.csv` | judges per-corner and per-sample figures against every row, with the worst corner and margin of each | `doc/judge.rst` |
| `make bench-runner` | times the batch ngspice runner against one process per candidate | `doc/runner.rst` |
| `make characterise` | 200 transient-noise ramps at tt, held against the noise testbench | `doc/jitter.rst` |
| `make views` | the LEF abstract `build/lef/vtc.lef`, and the datasheet `doc/datasheet.rst` with its plots from the sign-off run in `build/signoff/vtc`; `COMMIT=` names that run's commit | `doc/layout.rst`, `doc/datasheet.rst` |

Some runs stay outside CI, because they are studies of corners or models beyond the specification's. Their figures are
in the documents that name them.

| Command | What it runs |
|---|---|
| `signoff sim signoff/vtc_crossings.toml ramp vce supply delay startup --corner cross_ss_cold_3v0,cross_ff_hot_3v0,cross_ss_rc_bcs,cross_ff_rc_wcs --samples 0` | the crossings of the corner ranges |
| `make study-pnp` | the clamp and VIN junctions as the kit's vertical PNP |
| `make noise-draw` | the noise testbench on a fresh draw of 40 samples at ss_hot and ff_cold |
