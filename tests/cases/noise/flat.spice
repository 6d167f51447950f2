* the same cell as Magic extracts it, flat, with wire resistance
.subckt vtc VDD VSS IBIAS VIN RST RAMP OUT
X0 xramp_src xramp_pbg VDD__label1xt20 VDD__label1xt2 sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u
X1 RAMP VSS cap_cmim l=36.5u w=36.5u
Xcomp_XQ1 xcomp_c1 VIN xcomp_e VSS npn13g2 nx=1
Xcomp_XQ2 xcomp_c2 RAMP xcomp_e VSS npn13g2 nx=1
X2 xcomp_e__emitter0xt1 IBIAS VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u
X3 xcomp_o1 VSS VSS rppd l=19u w=0.5u b=0 ps=0.18u postsim=1
Rw1 xcomp_e xcomp_e__emitter0xt1 33.3
Rw2 VDD VDD__label1xt20 1.2
Rw3 VDD VDD__label1xt2 0.9
C0 xcomp_e VSS 1.2f
.ends vtc
