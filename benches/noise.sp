* noise: input-referred noise at the crossing, at A, mid-window and B

.param vdd=3.3 hold=1 path=0 reset_hint=0.95
.param comp_e=0 comp_x=0 comp_vg=0 comp_c1=0 comp_c2=0 comp_o1=0 comp_o2=0 comp_pbf=0 comp_t2=0 comp_d1=0
+ comp_d2=0 comp_y=0 ramp_pbr=0 ramp_pcr=0 ramp_pbb=0 ramp_pbg=0 ramp_pcg=0 ramp_src=0 ramp_nl=0 ramp_vr=0
+ ramp_vcl=0 heat_q1=0 heat_q2=0 heat_qd=0

* supplies come up with every node at 0 V in the transient
Vdd vdd 0 dc {vdd} pwl(0 0 1u 0 2u {vdd})
Ibias vdd ibias 5u
Vup up 0 dc 1 pwl(0 0 1u 1)

* conditions along PATH
* One swept source carries every condition of the search, so that one DC sweep follows the solution from point to
* point, since each fresh operating point of the extracted cell needs gmin or source stepping. RST is asserted with
* RAMP held 20 mV either side of the transient's reset level (0 to 8), RST falls (8 to 48), RAMP moves to A (48 to
* 72), and VIN sweeps 60 mV either side of RAMP at A (72 to 132), mid-window (232 to 292) and B (392 to 452), RAMP
* moving between them in 5 mV steps. Coarser steps let Newton lose the solution between points.
Vpath path 0 dc {path}
Brst rst 0 v = v(vdd) * pwl(v(path), 0, 1, 8, 1, 48, 0, 452, 0)
* pwl takes literal points alone, so the reset part is a step about the transient's level blended into the levels
Blevel level 0 v = v(up) * ((1 - pwl(v(path), 0, 0, 48, 0, 72, 1, 452, 1)) *
+ ({reset_hint} + pwl(v(path), 0, -0.02, 8, 0.02, 452, 0.02)) + pwl(v(path), 0, 0, 48, 0, 72, 1, 452, 1) *
+ pwl(v(path), 0, 1.1, 132, 1.1, 232, 1.6, 292, 1.6, 392, 2.1, 452, 2.1))
Bbase base 0 v = v(up) * pwl(v(path), 0, 1.04, 72, 1.04, 132, 1.16, 232, 1.66, 292, 1.54, 392, 2.04, 452, 2.16)

* RAMP is held at the level through a noiseless 1 ohm, and left free in the reset transient. With 1 mohm, as the
* schematic's testbench had it, gmin stepping fails at several corners on the extracted cell.
Vin vin base dc 0 ac 1
Vramp hold level dc 0 ac 1
Rhold hold ramp {hold} noisy=0
xdut vdd 0 ibias vin rst ramp out vtc
Cout out 0 50f

* current into the held RAMP as a voltage, for .noise
Hsense sense 0 Vramp 1

* The thermal nodes inside the kit's HBT subcircuit start at ambient and the nets where the reset transient
* left them. From 0 V Newton's first steps heat the HBTs to nan, or to a false point with milliamperes in RAMP.
.nodeset v(xdut.xcomp.e)={comp_e} v(xdut.xcomp.x)={comp_x} v(xdut.xcomp.vg)={comp_vg}
+ v(xdut.xcomp.c1)={comp_c1} v(xdut.xcomp.c2)={comp_c2} v(xdut.xcomp.o1)={comp_o1} v(xdut.xcomp.o2)={comp_o2}
+ v(xdut.xcomp.pbf)={comp_pbf} v(xdut.xcomp.t2)={comp_t2} v(xdut.xcomp.d1)={comp_d1}
+ v(xdut.xcomp.d2)={comp_d2} v(xdut.xcomp.y)={comp_y} v(xdut.xramp.pbr)={ramp_pbr}
+ v(xdut.xramp.pcr)={ramp_pcr} v(xdut.xramp.pbb)={ramp_pbb} v(xdut.xramp.pbg)={ramp_pbg}
+ v(xdut.xramp.pcg)={ramp_pcg} v(xdut.xramp.src)={ramp_src} v(xdut.xramp.nl)={ramp_nl}
+ v(xdut.xramp.vr)={ramp_vr} v(xdut.xramp.vcl)={ramp_vcl}
+ v(xdut.xcomp.xq1.t)={heat_q1} v(xdut.xcomp.xq2.t)={heat_q2} v(xdut.xcomp.xqd.t)={heat_qd}

* keep the operating point of each .noise, for the null and the ramp current there
.option keepopinfo

.control
set num_threads=1

* An operating point that fails Newton, gmin and source stepping stops the run at once. The transient fallback
* of ngspice otherwise runs for minutes and may end on a false point.
set strict_errorhandling
optran 1 1 1 0 1u 0

* reset level, RAMP free
alterparam hold=1t
reset
tran 10n 3u uic
meas tran reset_level find v(ramp) at=2.99u
echo "reset_level = $&reset_level" > reset.txt

* every nodeset from the end of the reset transient
meas tran comp_e find v(xdut.xcomp.e) at=2.99u
alterparam comp_e=$&comp_e
meas tran comp_x find v(xdut.xcomp.x) at=2.99u
alterparam comp_x=$&comp_x
meas tran comp_vg find v(xdut.xcomp.vg) at=2.99u
alterparam comp_vg=$&comp_vg
meas tran comp_c1 find v(xdut.xcomp.c1) at=2.99u
alterparam comp_c1=$&comp_c1
meas tran comp_c2 find v(xdut.xcomp.c2) at=2.99u
alterparam comp_c2=$&comp_c2
meas tran comp_o1 find v(xdut.xcomp.o1) at=2.99u
alterparam comp_o1=$&comp_o1
meas tran comp_o2 find v(xdut.xcomp.o2) at=2.99u
alterparam comp_o2=$&comp_o2
meas tran comp_pbf find v(xdut.xcomp.pbf) at=2.99u
alterparam comp_pbf=$&comp_pbf
meas tran comp_t2 find v(xdut.xcomp.t2) at=2.99u
alterparam comp_t2=$&comp_t2
meas tran comp_d1 find v(xdut.xcomp.d1) at=2.99u
alterparam comp_d1=$&comp_d1
meas tran comp_d2 find v(xdut.xcomp.d2) at=2.99u
alterparam comp_d2=$&comp_d2
meas tran comp_y find v(xdut.xcomp.y) at=2.99u
alterparam comp_y=$&comp_y
meas tran ramp_pbr find v(xdut.xramp.pbr) at=2.99u
alterparam ramp_pbr=$&ramp_pbr
meas tran ramp_pcr find v(xdut.xramp.pcr) at=2.99u
alterparam ramp_pcr=$&ramp_pcr
meas tran ramp_pbb find v(xdut.xramp.pbb) at=2.99u
alterparam ramp_pbb=$&ramp_pbb
meas tran ramp_pbg find v(xdut.xramp.pbg) at=2.99u
alterparam ramp_pbg=$&ramp_pbg
meas tran ramp_pcg find v(xdut.xramp.pcg) at=2.99u
alterparam ramp_pcg=$&ramp_pcg
meas tran ramp_src find v(xdut.xramp.src) at=2.99u
alterparam ramp_src=$&ramp_src
meas tran ramp_nl find v(xdut.xramp.nl) at=2.99u
alterparam ramp_nl=$&ramp_nl
meas tran ramp_vr find v(xdut.xramp.vr) at=2.99u
alterparam ramp_vr=$&ramp_vr
meas tran ramp_vcl find v(xdut.xramp.vcl) at=2.99u
alterparam ramp_vcl=$&ramp_vcl
meas tran heat_q1 find v(xdut.xcomp.xq1.t) at=2.99u
alterparam heat_q1=$&heat_q1
meas tran heat_q2 find v(xdut.xcomp.xq2.t) at=2.99u
alterparam heat_q2=$&heat_q2
meas tran heat_qd find v(xdut.xcomp.xqd.t) at=2.99u
alterparam heat_qd=$&heat_qd

* the search, RAMP held, centred on the transient's reset level
alterparam reset_hint=$&reset_level
alterparam hold=1
reset
dc vpath 0 452 1
let difference = v(xdut.xcomp.o1) - v(xdut.xcomp.o2)
let current = i(vramp)
set wr_singlescale
set wr_vecnames
wrdata search.txt v(level) v(vin) v(ramp) v(rst) difference current
+ v(xdut.xcomp.e) v(xdut.xcomp.x) v(xdut.xcomp.vg) v(xdut.xcomp.c1) v(xdut.xcomp.c2) v(xdut.xcomp.o1)
+ v(xdut.xcomp.o2) v(xdut.xcomp.pbf) v(xdut.xcomp.t2) v(xdut.xcomp.d1) v(xdut.xcomp.d2) v(xdut.xcomp.y)
+ v(xdut.xramp.pbr) v(xdut.xramp.pcr) v(xdut.xramp.pbb) v(xdut.xramp.pbg) v(xdut.xramp.pcg) v(xdut.xramp.src)
+ v(xdut.xramp.nl) v(xdut.xramp.vr) v(xdut.xramp.vcl) v(xdut.xcomp.xq1.t) v(xdut.xcomp.xq2.t) v(xdut.xcomp.xqd.t)
.endc
.end
