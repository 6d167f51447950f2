* optimise: ramp, supply, HBT voltages and crossing noise of one candidate in one short run

* The transient powers the cell up and runs six conversions. The second ramp runs with VIN above the window for the
* ramp's figures, and the next three cross at mid-window, B and A. The noise runs take their nodesets where the ramp
* crosses B, the latest crossing, whose ramp noise is the largest.
.param vdd=3.3 level=1.6 offset=0 hold=1t vin_ac=1 ramp_ac=0
.param comp_e=0 comp_x=0 comp_vg=0 comp_c1=0 comp_c2=0 comp_o1=0 comp_o2=0 comp_pbf=0 comp_t2=0 comp_d1=0 comp_d2=0 comp_y=0 ramp_pbr=0 ramp_pcr=0 ramp_pbb=0 ramp_pbg=0 ramp_pcg=0 ramp_src=0 ramp_nl=0 ramp_vr=0 ramp_vcl=0

* supplies come up with every node at 0 V, because the HBT self-heating model defeats a plain operating point
Vdd vdd 0 dc {vdd} pwl(0 0 0.2u 0 0.7u {vdd})
Ibias vdd ibias 5u
Vin vin 0 dc {level+offset} ac {vin_ac} pwl(0 0 0.2u 2.25 2.72u 2.25 2.74u 1.6 3.72u 1.6 3.74u 2.1 4.72u 2.1
+ 4.74u 1.1 5.72u 1.1 5.74u 1.6)
Vrst rst 0 dc 0 pulse(0 {vdd} 0.7u 2n 2n 548n 1u)
Vramp hold 0 dc {level} ac {ramp_ac}
Rhold hold ramp {hold} noisy=0
xdut vdd 0 ibias vin rst ramp out vtc
Cout out 0 50f

* current into the held RAMP as a voltage, for .noise
Hsense sense 0 Vramp 1

.nodeset v(xdut.xcomp.e)={comp_e} v(xdut.xcomp.x)={comp_x} v(xdut.xcomp.vg)={comp_vg}
+ v(xdut.xcomp.c1)={comp_c1} v(xdut.xcomp.c2)={comp_c2} v(xdut.xcomp.o1)={comp_o1} v(xdut.xcomp.o2)={comp_o2}
+ v(xdut.xcomp.pbf)={comp_pbf} v(xdut.xcomp.t2)={comp_t2} v(xdut.xcomp.d1)={comp_d1}
+ v(xdut.xcomp.d2)={comp_d2} v(xdut.xcomp.y)={comp_y} v(xdut.xramp.pbr)={ramp_pbr}
+ v(xdut.xramp.pcr)={ramp_pcr} v(xdut.xramp.pbb)={ramp_pbb} v(xdut.xramp.pbg)={ramp_pbg}
+ v(xdut.xramp.pcg)={ramp_pcg} v(xdut.xramp.src)={ramp_src} v(xdut.xramp.nl)={ramp_nl}
+ v(xdut.xramp.vr)={ramp_vr} v(xdut.xramp.vcl)={ramp_vcl}
.nodeset v(xdut.xcomp.xq1.t)=0 v(xdut.xcomp.xq2.t)=0 v(xdut.xcomp.xqd.t)=0

.control
set wr_singlescale
optran 1 1 1 0 1u 0
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2

* power-up and six conversions
tran 2n 6.7u uic
set conversions = $curplot

* ramp with VIN above the window, fitted by the optimiser
meas tran reset_level_v find v(ramp) at=2.249u
meas tran clamp_v find v(ramp) at=2.699u
echo "reset_level = $&reset_level_v" > noise_reset
wrdata ramp v(ramp)

* supply over one period from the middle of a reset, VIN mid-window
meas tran supply_avg avg i(vdd) from=2.975u to=3.975u
let current_ua = -supply_avg*1e6
print current_ua

* common-source stage and OUT over the last five conversions
meas tran stage_low_v min v(xdut.xcomp.y) from=2.25u to=6.7u
meas tran stage_high max v(xdut.xcomp.y) from=2.25u to=6.7u
let supply = v(vdd)
let top = supply[length(supply)-1]
let stage_high_drop_v = top - stage_high
print stage_high_drop_v
let out = v(out)
let counting = time ge 2.25u
let above = out gt top/2
let points = length(above)
let steps = (above[1,points-1] - above[0,points-2]) * counting[0,points-2]
let out_rises = mean(steps gt 0)*(points-1)
print out_rises

* HBT voltages, power-up included
let vce_q1 = v(xdut.xcomp.c1) - v(xdut.xcomp.e)
let vce_q2 = v(xdut.xcomp.c2) - v(xdut.xcomp.e)
let vce_max_v = vecmax(larger(larger(vce_q1, vce_q2), v(xdut.xcomp.e) - v(ramp)))
let vbe_reverse_max_v = vecmax(larger(larger(v(xdut.xcomp.e) - v(vin), v(xdut.xcomp.e) - v(ramp)),
+ v(ramp) - v(xdut.xcomp.e)))
print vce_max_v vbe_reverse_max_v
let ramp = v(ramp)
let window = (ramp ge 1.1) * (ramp le 2.1) * (v(rst) lt 1) * (time ge 2.25u)
let vce_window_min_v = vecmin(smaller(vce_q1, vce_q2)*window + 9*(1 - window))
print vce_window_min_v

* crossing noise at B, from the nets' voltages where the fourth ramp crossed VIN
alterparam hold=1m
set index = 1
foreach level 2.1
  setplot $conversions
  meas tran crossing when v(ramp)=$level rise=1 td=4.25u
  meas tran comp_e find v(xdut.xcomp.e) at=$&crossing
  alterparam comp_e=$&comp_e
  meas tran comp_x find v(xdut.xcomp.x) at=$&crossing
  alterparam comp_x=$&comp_x
  meas tran comp_vg find v(xdut.xcomp.vg) at=$&crossing
  alterparam comp_vg=$&comp_vg
  meas tran comp_c1 find v(xdut.xcomp.c1) at=$&crossing
  alterparam comp_c1=$&comp_c1
  meas tran comp_c2 find v(xdut.xcomp.c2) at=$&crossing
  alterparam comp_c2=$&comp_c2
  meas tran comp_o1 find v(xdut.xcomp.o1) at=$&crossing
  alterparam comp_o1=$&comp_o1
  meas tran comp_o2 find v(xdut.xcomp.o2) at=$&crossing
  alterparam comp_o2=$&comp_o2
  meas tran comp_pbf find v(xdut.xcomp.pbf) at=$&crossing
  alterparam comp_pbf=$&comp_pbf
  meas tran comp_t2 find v(xdut.xcomp.t2) at=$&crossing
  alterparam comp_t2=$&comp_t2
  meas tran comp_d1 find v(xdut.xcomp.d1) at=$&crossing
  alterparam comp_d1=$&comp_d1
  meas tran comp_d2 find v(xdut.xcomp.d2) at=$&crossing
  alterparam comp_d2=$&comp_d2
  meas tran comp_y find v(xdut.xcomp.y) at=$&crossing
  alterparam comp_y=$&comp_y
  meas tran ramp_pbr find v(xdut.xramp.pbr) at=$&crossing
  alterparam ramp_pbr=$&ramp_pbr
  meas tran ramp_pcr find v(xdut.xramp.pcr) at=$&crossing
  alterparam ramp_pcr=$&ramp_pcr
  meas tran ramp_pbb find v(xdut.xramp.pbb) at=$&crossing
  alterparam ramp_pbb=$&ramp_pbb
  meas tran ramp_pbg find v(xdut.xramp.pbg) at=$&crossing
  alterparam ramp_pbg=$&ramp_pbg
  meas tran ramp_pcg find v(xdut.xramp.pcg) at=$&crossing
  alterparam ramp_pcg=$&ramp_pcg
  meas tran ramp_src find v(xdut.xramp.src) at=$&crossing
  alterparam ramp_src=$&ramp_src
  meas tran ramp_nl find v(xdut.xramp.nl) at=$&crossing
  alterparam ramp_nl=$&ramp_nl
  meas tran ramp_vr find v(xdut.xramp.vr) at=$&crossing
  alterparam ramp_vr=$&ramp_vr
  meas tran ramp_vcl find v(xdut.xramp.vcl) at=$&crossing
  alterparam ramp_vcl=$&ramp_vcl
  alterparam level=$level
  alterparam offset=0
  alterparam vin_ac=1
  alterparam ramp_ac=0
  reset

  * VIN that nulls the first stage, by the noise testbench's secant steps
  * Each operating point here costs a gmin stepping, so the search stops as soon as the null holds, and the
  * last point's values are kept rather than solved again.
  op
  let difference = v(xdut.xcomp.o1) - v(xdut.xcomp.o2)
  let current = i(vramp)
  set offset_now = 0
  set offset_before = 0
  set difference_now = "$&difference"
  set current_v = "$&current"
  set trial_offset = 1m
  repeat 12
    if abs(difference) < 1u
      break
    end
    set offset_before = "$offset_now"
    set difference_before = "$difference_now"
    set offset_now = "$trial_offset"
    alterparam offset=$offset_now
    reset
    op
    let difference = v(xdut.xcomp.o1) - v(xdut.xcomp.o2)
    let current = i(vramp)
    set difference_now = "$&difference"
    set current_v = "$&current"
    let step = -$difference_now * ($offset_now - $offset_before) / ($difference_now - $difference_before)
    if step > 10m
      let step = 10m
    end
    if step < -10m
      let step = -10m
    end
    let trial = $offset_now + step
    set trial_offset = "$&trial"
  end
  set residual_v = "$difference_now"

  * gain at the null
  ac lin 1 1k 1k
  let gain = mag(v(xdut.xcomp.o1) - v(xdut.xcomp.o2))
  set gain_v = "$&gain"

  * comparator output noise over the first stage, and current noise into RAMP
  noise v(xdut.xcomp.o1, xdut.xcomp.o2) vin dec 10 1k 2g
  setplot previous
  wrdata comparator_$index onoise_spectrum
  noise v(sense) vin dec 10 1k 2g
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
end
.endc
.end
