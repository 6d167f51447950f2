import io
import logging
import re
import sys

from spicelib import SpiceEditor
from spicelib.editor.editor_errors import MissingExpectedClauseError, UnrecognizedSyntaxError
from spicelib.editor.spice_components import SpiceComponent, component_replace_regexs

source, target = sys.argv[1:]

# spicelib's own error log kept quiet, since each refusal below names its cause once
logging.getLogger("spicelib").setLevel(logging.CRITICAL)

# lower-case instances readable
# spicelib 1.6.4 looks a line's prefix up case-sensitively and cannot read or write xschem's lower-case x instances,
# although its patterns ignore case. Each pattern is therefore also entered under its lower-case prefix.
for prefix, pattern in list(component_replace_regexs.items()):
    component_replace_regexs.setdefault(prefix.lower(), pattern)

# netlist read
# The netlists hold subcircuits without an .end line, so they are read as an include file. spicelib then drops a
# subcircuit that has no .ends without a word, which the counts below catch.
try:
    netlist = SpiceEditor(source, encoding="utf-8", include_file=True)
    cells = {name: netlist.get_subcircuit_named(name) for name in netlist.get_subcircuit_names()}
    instances = [(cell, cell.get_component(reference)) for cell in [netlist, *cells.values()]
                 for reference in cell.get_components("X")]
except OSError as error:
    sys.exit(f"{source}: {error.strerror or error}")
except (SyntaxError, MissingExpectedClauseError, UnrecognizedSyntaxError, NotImplementedError) as error:
    sys.exit(f"{source}: {error}")

# cells renamed, so that a deck can hold the junction cell beside this one
# The schematic's netlist has the cell and its two blocks; signoff's extracted netlist has the cell alone, flat.
renamed = [name for name in cells if name in ("vtc", "vtc_ramp", "vtc_comparator")]
calls = [instance for _, instance in instances if instance.value_str.lower() in ("vtc_ramp", "vtc_comparator")]
if (len(renamed), len(calls)) not in ((3, 2), (1, 0)):
    sys.exit(f"{source}: expected the cells vtc, vtc_ramp and vtc_comparator, or vtc alone, found {len(renamed)}"
             f" definitions and {len(calls)} calls")
for name in renamed:
    cells[name].setname(f"{name}_pnp")
for instance in calls:
    instance.set_value(f"{instance.value_str}_pnp")

# p+ junctions in n-well as the kit's vertical PNP, collector on the substrate
# In the extracted netlist the devices are numbered, so each junction is found by its nets, anode first. Magic's
# resistance extraction splits a net into pieces named NET__PIECE, and a piece counts as its net.
JUNCTIONS = {("RAMP", "VCL"): "XDCL", ("RAMP", "xramp_vcl"): "XDCL", ("E", "VIN"): "XDV", ("xcomp_e", "VIN"): "XDV"}
MICRONS = re.compile(r"[\d.]+u")
replaced, kept = [], []
for cell, instance in instances:
    if instance.value_str.lower() != "dpantenna":
        continue
    nets, sizes = instance.port_list(), instance.params
    junction = JUNCTIONS.get(tuple(net.split("__")[0] for net in nets))
    if not junction or list(sizes) != ["l", "w"] or not all(MICRONS.fullmatch(str(size)) for size in sizes.values()):
        kept.append(instance.reference)
        continue
    anode, cathode = nets
    length, width = (float(str(size)[:-1]) for size in sizes.values())
    probe = junction[1:]

    # new devices after the junction, then the junction removed
    # Each goes in right after the junction, the last one first, so that a new device of the junction's own name
    # comes second and the removal finds the junction.
    for line in (f"V{probe}_C {probe}_C VSS 0", f"V{probe}_E {anode} {probe}_E 0",
                 f"{junction} {probe}_C {cathode} {probe}_E pnpMPA a={length * width:g}p p={2 * (length + width):g}u"):
        cell.add_component(SpiceComponent(netlist=cell, obj=f"{line}\n"), insert_after=instance.reference)
    cell.remove_component(instance.reference)
    replaced.append(junction)

if sorted(replaced) != ["XDCL", "XDV"] or kept:
    sys.exit(f"{source}: expected the junctions XDCL and XDV as 'dpantenna l=...u w=...u' between their nets, replaced"
             f" {replaced or 'none'}" + (f" and left {kept}" if kept else ""))

# netlist written whole or not at all
text = io.StringIO()
netlist.save_netlist(text)
open(target, "w").write(text.getvalue())
