v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -60 -520 0 0 0.4 0.4 {}
T {gate filters} 1000 -520 0 0 0.4 0.4 {}
T {source array} 1440 -520 0 0 0.4 0.4 {}
T {ramp capacitor} 2000 220 0 0 0.4 0.4 {}
T {reset} 2300 -520 0 0 0.4 0.4 {}
T {top clamp} 2860 -520 0 0 0.4 0.4 {}
N 20 100 30 100 {lab=VSS}
N 30 100 30 130 {lab=VSS}
N 20 130 30 130 {lab=VSS}
N -40 100 -20 100 {lab=IBIAS}
N -40 60 -40 100 {lab=IBIAS}
N -40 60 20 60 {lab=IBIAS}
N 20 130 20 160 {lab=VSS}
N 20 60 20 70 {lab=IBIAS}
N -120 20 20 20 {lab=IBIAS}
N 280 100 290 100 {lab=VSS}
N 290 100 290 130 {lab=VSS}
N 280 130 290 130 {lab=VSS}
N 280 50 280 70 {lab=PBR}
N 220 100 240 100 {lab=IBIAS}
N 280 130 280 160 {lab=VSS}
N 540 100 550 100 {lab=VSS}
N 550 100 550 130 {lab=VSS}
N 540 130 550 130 {lab=VSS}
N 480 100 500 100 {lab=IBIAS}
N 540 130 540 160 {lab=VSS}
N 800 100 810 100 {lab=VSS}
N 810 100 810 130 {lab=VSS}
N 800 130 810 130 {lab=VSS}
N 740 100 760 100 {lab=IBIAS}
N 800 130 800 160 {lab=VSS}
N 540 -380 550 -380 {lab=VDD}
N 550 -410 550 -380 {lab=VDD}
N 540 -410 550 -410 {lab=VDD}
N 480 -380 500 -380 {lab=PCR}
N 480 -380 480 -340 {lab=PCR}
N 480 -340 540 -340 {lab=PCR}
N 540 -440 540 -410 {lab=VDD}
N 800 -380 810 -380 {lab=VDD}
N 810 -410 810 -380 {lab=VDD}
N 800 -410 810 -410 {lab=VDD}
N 740 -380 760 -380 {lab=PBB}
N 740 -380 740 -340 {lab=PBB}
N 740 -340 800 -340 {lab=PBB}
N 800 -440 800 -410 {lab=VDD}
N 540 -340 540 70 {lab=PCR}
N 800 -340 800 70 {lab=PBB}
N 1060 -250 1060 -230 {lab=PCR}
N 1060 -10 1060 10 {lab=VDD}
N 1060 -170 1060 -70 {lab=PCG}
N 1260 -250 1260 -230 {lab=PBR}
N 1260 -10 1260 10 {lab=VDD}
N 1260 -170 1260 -70 {lab=PBG}
N 1520 -380 1530 -380 {lab=VDD}
N 1530 -410 1530 -380 {lab=VDD}
N 1520 -410 1530 -410 {lab=VDD}
N 1460 -380 1480 -380 {lab=VDD}
N 1460 -380 1460 -340 {lab=VDD}
N 1460 -340 1520 -340 {lab=VDD}
N 1520 -440 1520 -410 {lab=VDD}
N 1520 -340 1520 -330 {lab=VDD}
N 1780 -380 1790 -380 {lab=VDD}
N 1790 -410 1790 -380 {lab=VDD}
N 1780 -410 1790 -410 {lab=VDD}
N 1720 -380 1740 -380 {lab=PBR}
N 1720 -380 1720 -340 {lab=PBR}
N 1720 -340 1780 -340 {lab=PBR}
N 1780 -440 1780 -410 {lab=VDD}
N 1780 -340 1780 -330 {lab=PBR}
N 2040 -380 2050 -380 {lab=VDD}
N 2050 -410 2050 -380 {lab=VDD}
N 2040 -410 2050 -410 {lab=VDD}
N 2040 -440 2040 -410 {lab=VDD}
N 1980 -380 2000 -380 {lab=PBG}
N 1980 -200 2000 -200 {lab=PCG}
N 2040 -200 2130 -200 {lab=VDD}
N 2040 -350 2040 -230 {lab=SRC}
N 2040 -170 2040 -70 {lab=RAMP}
N 2040 -10 2040 160 {lab=VSS}
N 2380 -380 2390 -380 {lab=VDD}
N 2390 -410 2390 -380 {lab=VDD}
N 2380 -410 2390 -410 {lab=VDD}
N 2380 -440 2380 -410 {lab=VDD}
N 2320 -380 2340 -380 {lab=PBB}
N 2320 -40 2340 -40 {lab=NL}
N 2320 -80 2320 -40 {lab=NL}
N 2320 -80 2380 -80 {lab=NL}
N 2380 -40 2470 -40 {lab=VSS}
N 2380 -80 2380 -70 {lab=NL}
N 2640 -250 2640 -230 {lab=RAMP}
N 2640 -200 2730 -200 {lab=VSS}
N 2560 -200 2600 -200 {lab=RST}
N 2580 -40 2600 -40 {lab=NL}
N 2640 -40 2730 -40 {lab=VSS}
N 2640 -170 2640 -70 {lab=SW}
N 2510 100 2520 100 {lab=VSS}
N 2520 100 2520 130 {lab=VSS}
N 2510 130 2520 130 {lab=VSS}
N 2450 100 2470 100 {lab=VR}
N 2450 60 2450 100 {lab=VR}
N 2450 60 2510 60 {lab=VR}
N 2510 130 2510 160 {lab=VSS}
N 2380 -10 2380 10 {lab=VR}
N 2380 10 2510 10 {lab=VR}
N 2640 -10 2640 10 {lab=VR}
N 2510 10 2640 10 {lab=VR}
N 2510 60 2510 70 {lab=VR}
N 2920 -380 2930 -380 {lab=VDD}
N 2930 -410 2930 -380 {lab=VDD}
N 2920 -410 2930 -410 {lab=VDD}
N 2920 -440 2920 -410 {lab=VDD}
N 2860 -380 2880 -380 {lab=PBB}
N 2920 -200 2930 -200 {lab=VCL}
N 2930 -230 2930 -200 {lab=VCL}
N 2920 -230 2930 -230 {lab=VCL}
N 2860 -200 2880 -200 {lab=IBIAS}
N 2920 -270 2920 -230 {lab=VCL}
N 2920 -170 2920 160 {lab=VSS}
N 2920 -270 3120 -270 {lab=VCL}
N 3120 -270 3120 -230 {lab=VCL}
N 3120 -170 3120 -130 {lab=RAMP}
N 3120 -130 3260 -130 {lab=RAMP}
N -160 -440 540 -440 {lab=VDD}
N 540 -440 800 -440 {lab=VDD}
N 800 -440 1520 -440 {lab=VDD}
N 1520 -440 1780 -440 {lab=VDD}
N 1780 -440 2040 -440 {lab=VDD}
N 2040 -440 2380 -440 {lab=VDD}
N 2380 -440 2920 -440 {lab=VDD}
N 2920 -440 3200 -440 {lab=VDD}
N -160 160 20 160 {lab=VSS}
N 20 160 280 160 {lab=VSS}
N 280 160 540 160 {lab=VSS}
N 540 160 800 160 {lab=VSS}
N 800 160 2040 160 {lab=VSS}
N 2040 160 2510 160 {lab=VSS}
N 2510 160 2920 160 {lab=VSS}
N 2920 160 3200 160 {lab=VSS}
N 20 20 20 60 {lab=IBIAS}
N 540 -350 540 -340 {lab=PCR}
N 800 -350 800 -340 {lab=PBB}
N 1520 -350 1520 -340 {lab=VDD}
N 1780 -350 1780 -340 {lab=PBR}
N 2380 -350 2380 -80 {lab=NL}
N 2510 10 2510 60 {lab=VR}
N 2920 -350 2920 -270 {lab=VCL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNB
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -120 20 0 0 {name=p1 lab=IBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 100 0 0 {name=MNL1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 50 0 0 {name=p2 sig_type=std_logic lab=PBR}
C {lab_pin.sym} 220 100 0 0 {name=p3 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=MNL2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 100 0 0 {name=p4 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 100 0 0 {name=MNL3
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 100 0 0 {name=p5 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -380 0 0 {name=MPC
l=4u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -380 0 0 {name=MPB
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -40 0 0 {name=p6 sig_type=std_logic lab=PCR}
C {lab_pin.sym} 800 -40 0 0 {name=p7 sig_type=std_logic lab=PBB}
C {sg13g2_pr/rhigh.sym} 1060 -200 0 0 {name=RF2
w=0.5e-6
l=20e-6
model=rhigh
body=VSS
spiceprefix=X
b=2
m=1
}
C {lab_pin.sym} 1060 -250 0 0 {name=p8 sig_type=std_logic lab=PCR}
C {sg13g2_pr/cap_cmim.sym} 1060 -40 0 0 {name=CF2
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1060 10 0 0 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -150 0 0 {name=p10 sig_type=std_logic lab=PCG}
C {sg13g2_pr/rhigh.sym} 1260 -200 0 0 {name=RF1
w=0.5e-6
l=20e-6
model=rhigh
body=VSS
spiceprefix=X
b=2
m=1
}
C {lab_pin.sym} 1260 -250 0 0 {name=p11 sig_type=std_logic lab=PBR}
C {sg13g2_pr/cap_cmim.sym} 1260 -40 0 0 {name=CF1
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 10 0 0 {name=p12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -150 0 0 {name=p13 sig_type=std_logic lab=PBG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -380 0 0 {name=MPD
l=4u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -330 0 0 {name=p14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -380 0 0 {name=MPR
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -330 0 0 {name=p15 sig_type=std_logic lab=PBR}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -380 0 0 {name=MPS
l=4u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -380 0 0 {name=p16 sig_type=std_logic lab=PBG}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -200 0 0 {name=MPK
l=1u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -200 0 0 {name=p17 sig_type=std_logic lab=PCG}
C {lab_pin.sym} 2130 -200 0 1 {name=p18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2040 -280 0 0 {name=p19 sig_type=std_logic lab=SRC}
C {sg13g2_pr/cap_cmim.sym} 2040 -40 0 0 {name=CR
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2040 -140 0 0 {name=p20 sig_type=std_logic lab=RAMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -380 0 0 {name=MPP
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 -380 0 0 {name=p21 sig_type=std_logic lab=PBB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 -40 0 0 {name=MNR
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2470 -40 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 -200 0 0 {name=p23 sig_type=std_logic lab=NL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 -200 2 1 {name=MNS
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2640 -250 0 0 {name=p24 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 2730 -200 0 1 {name=p25 sig_type=std_logic lab=VSS}
C {ipin.sym} 2560 -200 0 0 {name=p26 lab=RST}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 -40 0 0 {name=MNI
l=2u
w=4u
ng=1
m=6
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -40 0 0 {name=p27 sig_type=std_logic lab=NL}
C {lab_pin.sym} 2730 -40 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 -150 0 0 {name=p29 sig_type=std_logic lab=SW}
C {sg13g2_pr/sg13_hv_nmos.sym} 2490 100 0 0 {name=MNV
l=1u
w=3.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2510 10 0 0 {name=p30 sig_type=std_logic lab=VR}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -380 0 0 {name=MPU
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2860 -380 0 0 {name=p31 sig_type=std_logic lab=PBB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -200 0 0 {name=MPF
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2860 -200 0 0 {name=p32 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/dpantenna.sym} 3120 -200 0 0 {name=DCL
model=dpantenna
l=3u
w=3u
spiceprefix=X
}
C {lab_pin.sym} 3120 -270 0 1 {name=p33 sig_type=std_logic lab=VCL}
C {opin.sym} 3260 -130 0 0 {name=p34 lab=RAMP}
C {iopin.sym} -160 -440 0 1 {name=p35 lab=VDD}
C {iopin.sym} -160 160 0 1 {name=p36 lab=VSS}
