[vtc_ramp.MNB]
model = "sg13_hv_nmos"
w = "4u"
l = 2.0
ng = 1
m = 1
