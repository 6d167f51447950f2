# BOATS

BOATS (Bipolar-Optimised Analog Timing Sizer) sizes the analog half of a pulse-position-modulation converter on IHP SG13G2 and carries the blocks it sizes through schematic, layout and sign-off. The first block is the voltage-to-time cell `vtc`: a ramp generator and an HBT comparator that turn an input voltage into the time of a rising edge. The charge-sensitive amplifier and shaper that feed it come later.

## Design

| Part | Source | Built into |
|---|---|---|
| Device sizes | `design/vtc.sizes.toml` | schematics and layout |
| Schematics | `xschem/vtc.sch`, `vtc_ramp.sch`, `vtc_comparator.sch` | `build/netlist/vtc.spice` |
| Layout generator | `boats/layout/vtc.py` (KLayout, SG13_dev PCells) | `build/gds/vtc.gds` |
| Testbenches | `benches/*.sp` (ngspice) | run by `signoff` |
| Sign-off configuration | `signoff/vtc.toml`, with the locked `signoff/vtc.limits.toml` | `build/signoff/vtc/` |

The circuit, its ports and its figures are described in `doc/vtc.rst`, and the sizing arithmetic in `doc/sizing.rst`.

## Tools

The project runs on a machine that has xschem, KLayout, ngspice, Magic, Netgen, the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off command `signoff`. Python 3.11 runs the package and its tests.

`signoff` judges the cell: DRC, LVS and extraction with the PDK's decks, and every row of the specification re-simulated on the extracted netlist over the corners and 30 mismatch samples. Only `SIGNOFF PASS` on its last line means the cell is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of unmet figures and unbuilt parts.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make signoff` | builds the netlist and the GDS, then runs `signoff run signoff/vtc.toml` |
| `make test` | makes a virtual environment with the test requirements and runs the tests |

`bash .ci/run` does both, prints `signoff/pending`, and fails unless sign-off ends in `SIGNOFF PASS` or `SIGNOFF OPEN`.

Some runs stay outside CI, because they are studies of corners or models beyond the specification's. Their figures are
in the documents that name them.

| Command | What it runs |
|---|---|
| `signoff sim signoff/vtc_crossings.toml ramp vce supply --corner cross_ss_cold_3v0,cross_ff_hot_3v0,cross_ss_rc_bcs,cross_ff_rc_wcs --samples 0` | the crossings of the corner ranges |
| `make study-pnp` | the clamp and VIN junctions as the kit's vertical PNP |
