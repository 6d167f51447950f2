v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supplies and inputs} -640 200 0 0 0.4 0.4 {}
T {The supply ramps from 0 V to 3.3 V between 1 us and 2 us, since the HBT self-heating model
defeats a plain operating point.} -640 400 0 0 0.2 0.2 {}
N 0 -100 0 -70 {lab=VDD}
N 0 70 0 100 {lab=VSS}
N -120 -20 -80 -20 {lab=IBIAS}
N -120 0 -80 0 {lab=VIN}
N -120 20 -80 20 {lab=RST}
N 80 -20 120 -20 {lab=RAMP}
N 80 20 200 20 {lab=OUT}
N 200 20 240 20 {lab=OUT}
N 200 80 200 100 {lab=VSS}
N -600 250 -600 270 {lab=VDD}
N -600 330 -600 350 {lab=VSS}
N -450 250 -450 270 {lab=VSS}
N -450 330 -450 350 {lab=GND}
N -300 250 -300 270 {lab=VDD}
N -300 330 -300 350 {lab=IBIAS}
N -150 250 -150 270 {lab=VIN}
N -150 330 -150 350 {lab=VSS}
N 0 250 0 270 {lab=RST}
N 0 330 0 350 {lab=VSS}
C {vtc.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -100 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 100 0 1 {name=p2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -20 0 0 {name=p3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -120 0 0 0 {name=p4 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -120 20 0 0 {name=p5 sig_type=std_logic lab=RST}
C {lab_pin.sym} 120 -20 0 1 {name=p6 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 240 20 0 1 {name=p7 sig_type=std_logic lab=OUT}
C {capa.sym} 200 50 0 0 {name=Cout
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 100 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {vsource.sym} -600 300 0 0 {name=Vdd value="pwl(0 0 1u 0 2u 3.3)" savecurrent=false}
C {lab_pin.sym} -600 250 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 350 0 1 {name=p10 sig_type=std_logic lab=VSS}
C {vsource.sym} -450 300 0 0 {name=Vss value=0 savecurrent=false}
C {lab_pin.sym} -450 250 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {gnd.sym} -450 350 0 0 {name=l1 lab=GND}
C {isource.sym} -300 300 0 0 {name=Ibias value=5u}
C {lab_pin.sym} -300 250 0 1 {name=p12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 350 0 1 {name=p13 sig_type=std_logic lab=IBIAS}
C {vsource.sym} -150 300 0 0 {name=Vin value="pwl(0 0 1u 1.6)" savecurrent=false}
C {lab_pin.sym} -150 250 0 1 {name=p14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -150 350 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {vsource.sym} 0 300 0 0 {name=Vrst value="pulse(0 3.3 2u 2n 2n 548n 1u)" savecurrent=false}
C {lab_pin.sym} 0 250 0 1 {name=p16 sig_type=std_logic lab=RST}
C {lab_pin.sym} 0 350 0 1 {name=p17 sig_type=std_logic lab=VSS}
C {code_shown.sym} -640 -300 0 0 {name=MODELS
only_toplevel=true
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
"}
C {simulator_commands_shown.sym} 200 -300 0 0 {name=COMMANDS
simulator=ngspice
only_toplevel=false
value="
.temp 27
.options klu
.control
tran 2n 5u uic
write vtc_testbench.raw
.endc
"}
