[vtc_ramp.MNB]
model = "sg13_hv_nmos"
w = 4.0
l = 2.0
ng = 1
m = 1

[vtc_ramp.MNL1]
w = 4.0
l = 2.0
ng = 1
m = 1
