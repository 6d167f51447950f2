** a cut-down cell netlist in xschem's form
.subckt vtc VDD VSS IBIAS VIN RST RAMP OUT
xramp VDD VSS IBIAS RST RAMP vtc_ramp
xcomp VDD VSS IBIAS VIN RAMP OUT vtc_comparator
.ends

.subckt vtc_ramp VDD VSS IBIAS RST RAMP
XMPS SRC PBG VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=2
XRF1 PBR PBG VSS rhigh w=0.5e-6 l=20e-6 m=1 b=2
XCR RAMP VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
XDCL RAMP VCL dpantenna l=3u w=3u
.ends

.subckt vtc_comparator VDD VSS NBIAS VIN RAMP OUT
XQ1 C1 VIN E VSS pnpMPA a=1p
XRL1 O1 VSS VSS rppd w=0.5e-6 l=19e-6 m=1 b=1
.ends
