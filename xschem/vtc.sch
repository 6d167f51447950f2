v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp generator} -300 -230 0 0 0.4 0.4 {}
T {comparator} 200 -230 0 0 0.4 0.4 {}
N -520 -160 -200 -160 {lab=VDD}
N -200 -160 280 -160 {lab=VDD}
N -200 -160 -200 -70 {lab=VDD}
N 280 -160 280 -70 {lab=VDD}
N -520 160 -200 160 {lab=VSS}
N -200 160 280 160 {lab=VSS}
N -200 70 -200 160 {lab=VSS}
N 280 70 280 160 {lab=VSS}
N -480 -20 -280 -20 {lab=RST}
N -480 0 -280 0 {lab=IBIAS}
N 160 20 200 20 {lab=IBIAS}
N 120 0 200 0 {lab=VIN}
N -120 -20 200 -20 {lab=RAMP}
N 460 -60 520 -60 {lab=RAMP}
N 360 -20 520 -20 {lab=OUT}
C {iopin.sym} -520 -160 0 1 {name=p1 lab=VDD}
C {iopin.sym} -520 160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -480 0 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} 120 0 0 0 {name=p4 lab=VIN}
C {ipin.sym} -480 -20 0 0 {name=p5 lab=RST}
C {opin.sym} 520 -60 0 0 {name=p6 lab=RAMP}
C {opin.sym} 520 -20 0 0 {name=p7 lab=OUT}
C {vtc_ramp.sym} -200 0 0 0 {name=xramp}
C {vtc_comparator.sym} 280 0 0 0 {name=xcomp}
C {lab_pin.sym} 160 20 0 0 {name=p8 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 40 -20 0 0 {name=p9 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 460 -60 0 0 {name=p10 sig_type=std_logic lab=RAMP}
