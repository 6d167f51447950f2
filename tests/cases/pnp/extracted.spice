* vtc as signoff extracts it, flat, with the nets split into pieces by resistance extraction
.subckt vtc VDD VSS IBIAS VIN RST RAMP OUT
X0 VSS__label0xt19 IBIAS__label5xt3 xcomp_e__emitter0xt2 VSS__label0xt11 sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X17 xcomp_o1__a_15416_19410t0 VSS__label0xt26 VSS__label0xt25 rppd l=19u w=0.5u b=1 ps=0.18u postsim=1
X28 xcomp_e__emitter0xt6 VIN__label3xt0 dpantenna l=10u w=10u
X40 xcomp_c1 VIN__label3xt1 xcomp_e__emitter0xt0 VSS__label0xt9 npn13G2 Nx=1
X63 RAMP__label6xt3 xramp_vcl__dw_11196_6268t0 dpantenna l=3u w=3u
C0 xramp_vcl__dw_11196_6268t0 VSS 2.5e-15
Cw757 xramp_sw__a_6106_568t2 xramp_vr__a_4458_532t5 6.21833e-16
R0 VIN__label3xt0 VIN 12.5
Rfloat0 net_12_67_59_95 0 1e15
.ends vtc
