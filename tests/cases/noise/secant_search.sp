* noise testbench of the schematic before the sweep: the secant search for the null that the sweep's is held to

* RAMP is held at each crossing level through a noiseless resistor while the comparator and the ramp source are
* measured, and left free with RST high for the reset level.
.param vdd=3.3 level=1.6 offset=0 hold=1m reset=0 vin_ac=1 ramp_ac=0
.param comp_e=0 comp_x=0 comp_vg=0 comp_c1=0 comp_c2=0 comp_o1=0 comp_o2=0 comp_pbf=0 comp_t2=0 comp_d1=0 comp_d2=0 comp_y=0 ramp_pbr=0 ramp_pcr=0 ramp_pbb=0 ramp_pbg=0 ramp_pcg=0 ramp_src=0 ramp_nl=0 ramp_vr=0 ramp_vcl=0

* supplies come up with every node at 0 V in the transients, which find each operating point
Vdd vdd 0 dc {vdd} pwl(0 0 1u 0 2u {vdd})
Ibias vdd ibias 5u
Vin vin 0 dc {level+offset} ac {vin_ac} pwl(0 0 1u {level+offset})
Vrst rst 0 dc {reset*vdd} pwl(0 0 1u 0 2u {reset*vdd})
Vramp hold 0 dc {level} ac {ramp_ac} pwl(0 0 1u {level})
Rhold hold ramp {hold} noisy=0
xdut vdd 0 ibias vin rst ramp out vtc
Cout out 0 50f

* current into the held RAMP as a voltage, for .noise
Hsense sense 0 Vramp 1

* Each operating point starts from the nets' voltages at the end of a power-up transient at its level, and the
* HBTs' thermal nodes at ambient. From 0 V Newton's first steps heat the HBTs to nan, or to a false point with
* milliamperes in RAMP.
.nodeset v(xdut.xcomp.e)={comp_e} v(xdut.xcomp.x)={comp_x} v(xdut.xcomp.vg)={comp_vg}
+ v(xdut.xcomp.c1)={comp_c1} v(xdut.xcomp.c2)={comp_c2} v(xdut.xcomp.o1)={comp_o1} v(xdut.xcomp.o2)={comp_o2}
+ v(xdut.xcomp.pbf)={comp_pbf} v(xdut.xcomp.t2)={comp_t2} v(xdut.xcomp.d1)={comp_d1}
+ v(xdut.xcomp.d2)={comp_d2} v(xdut.xcomp.y)={comp_y} v(xdut.xramp.pbr)={ramp_pbr}
+ v(xdut.xramp.pcr)={ramp_pcr} v(xdut.xramp.pbb)={ramp_pbb} v(xdut.xramp.pbg)={ramp_pbg}
+ v(xdut.xramp.pcg)={ramp_pcg} v(xdut.xramp.src)={ramp_src} v(xdut.xramp.nl)={ramp_nl}
+ v(xdut.xramp.vr)={ramp_vr} v(xdut.xramp.vcl)={ramp_vcl}

* The thermal nodes are inside the kit's HBT subcircuit, by their names on the schematic.
.nodeset v(xdut.xcomp.xq1.t)=0 v(xdut.xcomp.xq2.t)=0 v(xdut.xcomp.xqd.t)=0

.control
set num_threads=1
set wr_singlescale

* An operating point that fails Newton, gmin and source stepping fails the run at once. The transient fallback
* of ngspice otherwise runs for minutes and may end on a false point.
optran 1 1 1 0 1u 0

* reset level, RAMP free
alterparam reset=1
alterparam hold=1t
reset
tran 10n 3u uic
meas tran reset_level find v(ramp) at=2.99u
echo "reset_level = $&reset_level" > noise_reset
alterparam reset=0
alterparam hold=1m

set index = 0
foreach level 1.1 1.6 2.1
  let index = $index + 1
  set index = "$&index"
  alterparam level=$level
  alterparam offset=0
  alterparam vin_ac=1
  alterparam ramp_ac=0
  reset

  * power-up at the level, whose last point is where each operating point starts
  tran 10n 3u uic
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
  reset

  * VIN that nulls the first stage, by secant steps of at most 10 mV in its offset from the crossing level
  * The offset is carried as text of six digits, fine enough near zero. The post script fails the run when the
  * null lies over 60 mV from the level or the search ends off it.
  op
  let difference = v(xdut.xcomp.o1) - v(xdut.xcomp.o2)
  set offset_before = 0
  set difference_before = "$&difference"
  set offset_now = 1m
  alterparam offset=$offset_now
  reset
  repeat 12
    op
    let difference = v(xdut.xcomp.o1) - v(xdut.xcomp.o2)
    set difference_now = "$&difference"
    if abs(difference) < 1u
      break
    end
    let step = -$difference_now * ($offset_now - $offset_before) / ($difference_now - $difference_before)
    if step > 10m
      let step = 10m
    end
    if step < -10m
      let step = -10m
    end
    let trial = $offset_now + step
    set offset_before = "$offset_now"
    set difference_before = "$difference_now"
    set offset_now = "$&trial"
    alterparam offset=$offset_now
    reset
  end

  * operating point, gain and ramp current at the null
  op
  let residual = v(xdut.xcomp.o1) - v(xdut.xcomp.o2)
  let current = i(vramp)
  set residual_v = "$&residual"
  set current_v = "$&current"
  ac lin 1 1k 1k
  let gain = mag(v(xdut.xcomp.o1) - v(xdut.xcomp.o2))
  set gain_v = "$&gain"

  * comparator output noise over the first stage
  noise v(xdut.xcomp.o1, xdut.xcomp.o2) vin dec 20 1k 2g
  setplot previous
  wrdata comparator_$index onoise_spectrum

  * current noise into RAMP, and the node's capacitance
  noise v(sense) vin dec 20 1k 2g
  setplot previous
  wrdata ramp_$index onoise_spectrum
  alterparam vin_ac=0
  alterparam ramp_ac=1
  reset
  ac lin 1 10meg 10meg
  let capacitance = -imag(i(vramp)) / (2*pi*10meg)
  set capacitance_v = "$&capacitance"

  echo "level = $level" > noise_$index
  echo "offset = $offset_now" >> noise_$index
  echo "residual = $residual_v" >> noise_$index
  echo "gain = $gain_v" >> noise_$index
  echo "current = $current_v" >> noise_$index
  echo "capacitance = $capacitance_v" >> noise_$index
  destroy all
end
.endc
.end
