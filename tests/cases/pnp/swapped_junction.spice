.subckt vtc VDD VSS IBIAS VIN RST RAMP OUT
xramp VDD VSS IBIAS RST RAMP vtc_ramp
xcomp VDD VSS IBIAS VIN RAMP OUT vtc_comparator
.ends

.subckt vtc_ramp VDD VSS IBIAS RST RAMP
XMPU VCL PBB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XDCL VCL RAMP dpantenna l=3u w=3u
.ends

.subckt vtc_comparator VDD VSS NBIAS VIN RAMP OUT
XDV E VIN dpantenna l=10u w=10u
XQ1 C1 VIN E VSS npn13G2 Nx=1
.ends
