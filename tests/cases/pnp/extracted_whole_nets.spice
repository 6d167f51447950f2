* vtc as signoff extracts it, flat, with whole nets
.subckt vtc VDD VSS IBIAS VIN RST RAMP OUT
X0 VSS IBIAS xcomp_e VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u
X28 xcomp_e VIN dpantenna l=10u w=10u
X40 xcomp_c1 VIN xcomp_e VSS npn13G2 Nx=1
X63 RAMP xramp_vcl dpantenna l=3u w=3u
C0 xramp_vcl VSS 2.5e-15
.ends vtc
