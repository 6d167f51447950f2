v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos bias} -60 -520 0 0 0.4 0.4 {}
T {input pair and tail} 300 -520 0 0 0.4 0.4 {}
T {folding and cascodes} 1300 -520 0 0 0.4 0.4 {}
T {cascode bootstrap} 1860 -520 0 0 0.4 0.4 {}
T {second stage} 2400 -520 0 0 0.4 0.4 {}
T {output} 3000 -520 0 0 0.4 0.4 {}
N 20 100 30 100 {lab=VSS}
N 30 100 30 130 {lab=VSS}
N 20 130 30 130 {lab=VSS}
N 20 130 20 160 {lab=VSS}
N -120 100 -20 100 {lab=NBIAS}
N 20 -380 30 -380 {lab=VDD}
N 30 -410 30 -380 {lab=VDD}
N 20 -410 30 -410 {lab=VDD}
N -40 -380 -20 -380 {lab=PBF}
N -40 -380 -40 -340 {lab=PBF}
N -40 -340 20 -340 {lab=PBF}
N 20 -440 20 -410 {lab=VDD}
N 20 -340 20 70 {lab=PBF}
N 360 -100 360 -70 {lab=VIN}
N 360 -100 440 -100 {lab=VIN}
N 440 -100 440 -40 {lab=VIN}
N 440 -40 480 -40 {lab=VIN}
N 240 -100 360 -100 {lab=VIN}
N 520 -90 520 -70 {lab=C1}
N 520 -40 600 -40 {lab=VSS}
N 820 -90 820 -70 {lab=C2}
N 740 -40 820 -40 {lab=VSS}
N 860 -40 920 -40 {lab=RAMP}
N 1060 -40 1080 -40 {lab=E}
N 1060 -80 1060 -40 {lab=E}
N 1060 -80 1120 -80 {lab=E}
N 1120 -10 1120 10 {lab=RAMP}
N 1120 -40 1200 -40 {lab=VSS}
N 360 -10 360 10 {lab=E}
N 360 10 520 10 {lab=E}
N 520 10 670 10 {lab=E}
N 670 10 820 10 {lab=E}
N 520 -10 520 10 {lab=E}
N 820 -10 820 10 {lab=E}
N 670 100 680 100 {lab=VSS}
N 680 100 680 130 {lab=VSS}
N 670 130 680 130 {lab=VSS}
N 610 100 630 100 {lab=NBIAS}
N 670 130 670 160 {lab=VSS}
N 670 10 670 70 {lab=E}
N 1120 -80 1120 -70 {lab=E}
N 1360 -380 1370 -380 {lab=VDD}
N 1370 -410 1370 -380 {lab=VDD}
N 1360 -410 1370 -410 {lab=VDD}
N 1360 -440 1360 -410 {lab=VDD}
N 1300 -380 1320 -380 {lab=PBF}
N 1360 -200 1370 -200 {lab=C1}
N 1370 -230 1370 -200 {lab=C1}
N 1360 -230 1370 -230 {lab=C1}
N 1300 -200 1320 -200 {lab=VG}
N 1360 -350 1360 -230 {lab=C1}
N 1360 -170 1360 -70 {lab=O1}
N 1360 -10 1360 160 {lab=VSS}
N 1620 -380 1630 -380 {lab=VDD}
N 1630 -410 1630 -380 {lab=VDD}
N 1620 -410 1630 -410 {lab=VDD}
N 1620 -440 1620 -410 {lab=VDD}
N 1560 -380 1580 -380 {lab=PBF}
N 1620 -200 1630 -200 {lab=C2}
N 1630 -230 1630 -200 {lab=C2}
N 1620 -230 1630 -230 {lab=C2}
N 1560 -200 1580 -200 {lab=VG}
N 1620 -350 1620 -230 {lab=C2}
N 1620 -170 1620 -70 {lab=O2}
N 1620 -10 1620 160 {lab=VSS}
N 1920 -380 1930 -380 {lab=VDD}
N 1930 -410 1930 -380 {lab=VDD}
N 1920 -410 1930 -410 {lab=VDD}
N 1920 -440 1920 -410 {lab=VDD}
N 1860 -380 1880 -380 {lab=PBF}
N 1920 -200 1930 -200 {lab=X}
N 1930 -230 1930 -200 {lab=X}
N 1920 -230 1930 -230 {lab=X}
N 1860 -200 1880 -200 {lab=VG}
N 1860 -200 1860 -160 {lab=VG}
N 1860 -160 1920 -160 {lab=VG}
N 1920 -350 1920 -270 {lab=X}
N 1920 -270 1920 -230 {lab=X}
N 1920 -270 2120 -270 {lab=X}
N 2120 -270 2120 -230 {lab=X}
N 2120 -170 2120 -150 {lab=E}
N 1920 100 1930 100 {lab=VSS}
N 1930 100 1930 130 {lab=VSS}
N 1920 130 1930 130 {lab=VSS}
N 1860 100 1880 100 {lab=NBIAS}
N 1920 130 1920 160 {lab=VSS}
N 1920 -160 1920 -100 {lab=VG}
N 1920 -100 1920 70 {lab=VG}
N 1920 -100 2060 -100 {lab=VG}
N 2060 -100 2060 -70 {lab=VG}
N 2060 -10 2060 10 {lab=E}
N 2620 -380 2630 -380 {lab=VDD}
N 2630 -410 2630 -380 {lab=VDD}
N 2620 -410 2630 -410 {lab=VDD}
N 2620 -440 2620 -410 {lab=VDD}
N 2560 -380 2580 -380 {lab=PBF}
N 2520 -200 2530 -200 {lab=T2}
N 2530 -230 2530 -200 {lab=T2}
N 2520 -230 2530 -230 {lab=T2}
N 2460 -200 2480 -200 {lab=O1}
N 2780 -200 2790 -200 {lab=T2}
N 2790 -230 2790 -200 {lab=T2}
N 2780 -230 2790 -230 {lab=T2}
N 2720 -200 2740 -200 {lab=O2}
N 2620 -350 2620 -260 {lab=T2}
N 2520 -260 2520 -230 {lab=T2}
N 2520 -260 2620 -260 {lab=T2}
N 2620 -260 2780 -260 {lab=T2}
N 2780 -260 2780 -230 {lab=T2}
N 2520 100 2530 100 {lab=VSS}
N 2530 100 2530 130 {lab=VSS}
N 2520 130 2530 130 {lab=VSS}
N 2460 100 2480 100 {lab=D2}
N 2520 130 2520 160 {lab=VSS}
N 2780 100 2790 100 {lab=VSS}
N 2790 100 2790 130 {lab=VSS}
N 2780 130 2790 130 {lab=VSS}
N 2720 100 2740 100 {lab=D2}
N 2720 60 2720 100 {lab=D2}
N 2720 60 2780 60 {lab=D2}
N 2780 130 2780 160 {lab=VSS}
N 2520 -170 2520 70 {lab=D1}
N 2780 -170 2780 60 {lab=D2}
N 2780 60 2780 70 {lab=D2}
N 3080 -380 3090 -380 {lab=VDD}
N 3090 -410 3090 -380 {lab=VDD}
N 3080 -410 3090 -410 {lab=VDD}
N 3080 -440 3080 -410 {lab=VDD}
N 3020 -380 3040 -380 {lab=PBF}
N 3080 100 3090 100 {lab=VSS}
N 3090 100 3090 130 {lab=VSS}
N 3080 130 3090 130 {lab=VSS}
N 3020 100 3040 100 {lab=D1}
N 3080 130 3080 160 {lab=VSS}
N 3080 -350 3080 -120 {lab=Y}
N 3080 -120 3080 70 {lab=Y}
N 3340 -200 3350 -200 {lab=VDD}
N 3350 -230 3350 -200 {lab=VDD}
N 3340 -230 3350 -230 {lab=VDD}
N 3340 -40 3350 -40 {lab=VSS}
N 3350 -40 3350 -10 {lab=VSS}
N 3340 -10 3350 -10 {lab=VSS}
N 3340 -440 3340 -230 {lab=VDD}
N 3340 -10 3340 160 {lab=VSS}
N 3280 -200 3300 -200 {lab=Y}
N 3280 -200 3280 -120 {lab=Y}
N 3280 -120 3280 -40 {lab=Y}
N 3280 -40 3300 -40 {lab=Y}
N 3340 -170 3340 -120 {lab=Z}
N 3340 -120 3340 -70 {lab=Z}
N 3600 -200 3610 -200 {lab=VDD}
N 3610 -230 3610 -200 {lab=VDD}
N 3600 -230 3610 -230 {lab=VDD}
N 3600 -40 3610 -40 {lab=VSS}
N 3610 -40 3610 -10 {lab=VSS}
N 3600 -10 3610 -10 {lab=VSS}
N 3600 -440 3600 -230 {lab=VDD}
N 3600 -10 3600 160 {lab=VSS}
N 3540 -200 3560 -200 {lab=Z}
N 3540 -200 3540 -120 {lab=Z}
N 3540 -120 3540 -40 {lab=Z}
N 3540 -40 3560 -40 {lab=Z}
N 3600 -170 3600 -120 {lab=OUT}
N 3600 -120 3600 -70 {lab=OUT}
N 3080 -120 3280 -120 {lab=Y}
N 3340 -120 3540 -120 {lab=Z}
N 3600 -120 3700 -120 {lab=OUT}
N -160 -440 20 -440 {lab=VDD}
N 20 -440 1360 -440 {lab=VDD}
N 1360 -440 1620 -440 {lab=VDD}
N 1620 -440 1920 -440 {lab=VDD}
N 1920 -440 2620 -440 {lab=VDD}
N 2620 -440 3080 -440 {lab=VDD}
N 3080 -440 3340 -440 {lab=VDD}
N 3340 -440 3600 -440 {lab=VDD}
N 3600 -440 3740 -440 {lab=VDD}
N -160 160 20 160 {lab=VSS}
N 20 160 670 160 {lab=VSS}
N 670 160 1360 160 {lab=VSS}
N 1360 160 1620 160 {lab=VSS}
N 1620 160 1920 160 {lab=VSS}
N 1920 160 2520 160 {lab=VSS}
N 2520 160 2780 160 {lab=VSS}
N 2780 160 3080 160 {lab=VSS}
N 3080 160 3340 160 {lab=VSS}
N 3340 160 3600 160 {lab=VSS}
N 3600 160 3740 160 {lab=VSS}
N 20 -350 20 -340 {lab=PBF}
N 1120 -120 1120 -80 {lab=E}
N 1920 -170 1920 -160 {lab=VG}
N 3180 -60 3180 -30 {lab=Y}
N 3180 30 3180 60 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNP
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -120 100 0 0 {name=p1 lab=NBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -380 0 0 {name=MPB
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -40 0 0 {name=p2 sig_type=std_logic lab=PBF}
C {sg13g2_pr/dpantenna.sym} 360 -40 0 0 {name=DV
model=dpantenna
l=10u
w=10u
spiceprefix=X
}
C {ipin.sym} 240 -100 0 0 {name=p3 lab=VIN}
C {sg13g2_pr/npn13G2.sym} 500 -40 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 -90 0 0 {name=p4 sig_type=std_logic lab=C1}
C {lab_pin.sym} 600 -40 0 1 {name=p5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 -40 0 1 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 -90 0 1 {name=p6 sig_type=std_logic lab=C2}
C {lab_pin.sym} 740 -40 0 0 {name=p7 sig_type=std_logic lab=VSS}
C {ipin.sym} 920 -40 0 1 {name=p8 lab=RAMP}
C {sg13g2_pr/npn13G2.sym} 1100 -40 0 0 {name=QD
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1120 10 0 0 {name=p9 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1200 -40 0 1 {name=p10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 10 0 0 {name=p11 sig_type=std_logic lab=E}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 100 0 0 {name=MNT
l=2u
w=4u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 610 100 0 0 {name=p12 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1120 -120 0 0 {name=p13 sig_type=std_logic lab=E}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -380 0 0 {name=MPF1
l=2u
w=4u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -380 0 0 {name=p14 sig_type=std_logic lab=PBF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -200 0 0 {name=MPK1
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -200 0 0 {name=p15 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1360 -260 0 0 {name=p16 sig_type=std_logic lab=C1}
C {sg13g2_pr/rppd.sym} 1360 -40 0 0 {name=RL1
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=1
m=1
}
C {lab_pin.sym} 1360 -90 0 0 {name=p17 sig_type=std_logic lab=O1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -380 0 0 {name=MPF2
l=2u
w=4u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1560 -380 0 0 {name=p18 sig_type=std_logic lab=PBF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MPK2
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1560 -200 0 0 {name=p19 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1620 -260 0 0 {name=p20 sig_type=std_logic lab=C2}
C {sg13g2_pr/rppd.sym} 1620 -40 0 0 {name=RL2
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=1
m=1
}
C {lab_pin.sym} 1620 -90 0 0 {name=p21 sig_type=std_logic lab=O2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -380 0 0 {name=MPS
l=8u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1860 -380 0 0 {name=p22 sig_type=std_logic lab=PBF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -200 0 0 {name=MPR
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -270 0 1 {name=p23 sig_type=std_logic lab=X}
C {sg13g2_pr/rppd.sym} 2120 -200 0 0 {name=RS
w=0.5e-6
l=20e-6
model=rppd
body=E
spiceprefix=X
b=64
m=1
}
C {lab_pin.sym} 2120 -150 0 0 {name=p24 sig_type=std_logic lab=E}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=MNG
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1860 100 0 0 {name=p25 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2060 -100 0 1 {name=p26 sig_type=std_logic lab=VG}
C {sg13g2_pr/cap_cmim.sym} 2060 -40 0 0 {name=CB
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2060 10 0 0 {name=p27 sig_type=std_logic lab=E}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -380 0 0 {name=MPT
l=2u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2560 -380 0 0 {name=p28 sig_type=std_logic lab=PBF}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -200 0 0 {name=MPA1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2460 -200 0 0 {name=p29 sig_type=std_logic lab=O1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -200 0 0 {name=MPA2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -200 0 0 {name=p30 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2620 -260 0 0 {name=p31 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 100 0 0 {name=MNM1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2460 100 0 0 {name=p32 sig_type=std_logic lab=D2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 100 0 0 {name=MNM2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -40 0 0 {name=p33 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2780 -40 0 0 {name=p34 sig_type=std_logic lab=D2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 -380 0 0 {name=MPL
l=2u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -380 0 0 {name=p35 sig_type=std_logic lab=PBF}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 100 0 0 {name=MNC
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 100 0 0 {name=p36 sig_type=std_logic lab=D1}
C {lab_pin.sym} 3080 -120 0 0 {name=p37 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -200 0 0 {name=MPI1
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 -40 0 0 {name=MNI1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 -200 0 0 {name=MPI2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3580 -40 0 0 {name=MNI2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3440 -120 0 0 {name=p38 sig_type=std_logic lab=Z}
C {opin.sym} 3700 -120 0 0 {name=p39 lab=OUT}
C {iopin.sym} -160 -440 0 1 {name=p40 lab=VDD}
C {iopin.sym} -160 160 0 1 {name=p41 lab=VSS}
C {sg13g2_pr/rhigh.sym} 3180 0 0 0 {name=RY
w=0.5e-6
l=20e-6
model=rhigh
body=VSS
spiceprefix=X
b=36
m=1
}
C {lab_pin.sym} 3180 -60 0 0 {name=p42 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3180 60 0 0 {name=p43 sig_type=std_logic lab=VSS}
