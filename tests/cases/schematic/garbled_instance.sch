v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 70 20 50 {lab=IBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 {name=MNB
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 50 0 0 {name=p1 sig_type=std_logic lab=IBIAS}
