* a cell as xschem writes it, with its blocks as subcircuits
.subckt vtc VDD VSS IBIAS VIN RST RAMP OUT
xramp VDD VSS IBIAS RST RAMP vtc_ramp
xcomp VDD VSS IBIAS VIN RAMP OUT vtc_comparator
.ends

.subckt vtc_ramp VDD VSS IBIAS RST RAMP
XMS SRC PBG VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XC1 RAMP VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends

.subckt vtc_comparator VDD VSS NBIAS VIN RAMP OUT
XQ1 C1 VIN E VSS npn13G2 Nx=1
XQ2 C2 RAMP E VSS npn13G2 Nx=1
XMT E NBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=4
XRL1 O1 VSS VSS rppd w=0.5e-6 l=19e-6 m=1 b=0
.ends
