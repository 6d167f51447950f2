# Reference of the spicelib change to benches/pnp_variant.py, kept for its tests and not used by the project
import re
import sys

source, target = sys.argv[1:]
try:
    text = open(source).read()
except OSError as error:
    sys.exit(f"{source}: {error.strerror}")

# cells renamed, so that a deck can hold the junction cell beside this one
# The schematic's netlist has the cell and its two blocks; signoff's extracted netlist has the cell alone, flat.
text, renamed = re.subn(r"(?m)^(\.subckt vtc(?:_ramp|_comparator)?)(?= )", r"\1_pnp", text)
text, called = re.subn(r"(?m)^(x\S+ .* vtc_(?:ramp|comparator))$", r"\1_pnp", text, flags=re.I)
if (renamed, called) not in ((3, 2), (1, 0)):
    sys.exit(f"{source}: expected the cells vtc, vtc_ramp and vtc_comparator, or vtc alone, found {renamed}"
             f" definitions and {called} calls")

# p+ junctions in n-well as the kit's vertical PNP, collector on the substrate
# In the extracted netlist the devices are numbered, so each junction is found by its nets.
JUNCTIONS = {("RAMP", "VCL"): "XDCL", ("RAMP", "xramp_vcl"): "XDCL", ("E", "VIN"): "XDV", ("xcomp_e", "VIN"): "XDV"}
replaced = []


def transistor(match):
    name, anode, cathode, length, width = match.groups()
    length, width = float(length), float(width)
    junction = JUNCTIONS.get((anode, cathode), name.upper())
    replaced.append(junction)
    probe = junction[1:]
    return (f"{junction} {probe}_C {cathode} {probe}_E pnpMPA a={length * width:g}p p={2 * (length + width):g}u\n"
            f"V{probe}_E {anode} {probe}_E 0\n"
            f"V{probe}_C {probe}_C VSS 0")


text = re.sub(r"(?m)^(X\w+) (\S+) (\S+) dpantenna l=([\d.]+)u w=([\d.]+)u$", transistor, text)
if sorted(replaced) != ["XDCL", "XDV"] or re.search(r"(?i)dpantenna", text):
    sys.exit(f"{source}: expected the junctions XDCL and XDV as 'dpantenna l=...u w=...u', replaced {replaced or 'none'}")

open(target, "w").write(text)
