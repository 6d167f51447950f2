* pnp: the clamp and VIN protection junctions as the kit's vertical PNP, beside the cell with the junction model

* make study-pnp writes this variant of the cell from the schematic's netlist and runs the deck once, outside CI.
* DCL and DV are pnpMPA there, with the collector on VSS and 0 V sources in the emitter and collector leads.
.include $ROOT/build/study/vtc_pnp.spice

* Run 1 holds VIN at 2.25 V as the ramp testbench does. Runs 2 and 3 are runs 1 and 3 of the vce testbench.
.param vdd=3.3 vin_start=2.25 vin_mid=2.25 vin_end=2.25 vin_slew=100n rst_delay=2u

* shared supply and reset
Vdd vdd 0 pwl(0 0 1u 0 2u {vdd})
Vrst rst 0 pulse(0 {vdd} {rst_delay} 2n 2n 548n 1u)

* cell with the substrate PNP
Ibias vdd ibias 5u
Vin vin 0 pwl(0 0 1u {vin_start} 5.2u {vin_start} {5.2u+vin_slew} {vin_mid} 7.2u {vin_mid}
+ {7.2u+vin_slew} {vin_end})
xdut vdd 0 ibias vin rst ramp out vtc_pnp
Cout out 0 50f

* cell with the junction model
Ijunction vdd junction_ibias 5u
Vjunction junction_vin 0 pwl(0 0 1u {vin_start} 5.2u {vin_start} {5.2u+vin_slew} {vin_mid} 7.2u {vin_mid}
+ {7.2u+vin_slew} {vin_end})
xjunction vdd 0 junction_ibias junction_vin rst junction_ramp junction_out vtc
Cjunction junction_out 0 50f

.control
set num_threads=1
define larger(a, b) (a + b + abs(a - b))/2
define hbt_vce(first, second, emitter, level) larger(larger(first - emitter, second - emitter), emitter - level)
define hbt_vbe_reverse(base, emitter, level) larger(larger(emitter - base, emitter - level), level - emitter)

* The junction's current is read from its three diodes, which only the schematic's netlist names, so the deck
* runs with --schematic.
save all @d.xjunction.xramp.xdcl.d1[id] @d.xjunction.xramp.xdcl.d2[id] @d.xjunction.xramp.xdcl.d3[id]

* run 1: VIN at 2.25 V, RAMP stopped at the clamp
tran 2n 5u 4u uic
meas tran pnp_clamp_v find v(ramp) at=4.999u
meas tran junction_clamp_v find v(junction_ramp) at=4.999u
meas tran pnp_vcl find v(xdut.xramp.vcl) at=4.999u
meas tran junction_vcl find v(xjunction.xramp.vcl) at=4.999u
meas tran clamp_emitter find i(v.xdut.xramp.vdcl_e) at=4.999u
meas tran clamp_collector find i(v.xdut.xramp.vdcl_c) at=4.999u
let pnp_clamp_drop_v = pnp_clamp_v - pnp_vcl
let junction_clamp_drop_v = junction_clamp_v - junction_vcl
let clamp_ua = clamp_emitter*1e6
let clamp_substrate_share = clamp_collector/clamp_emitter
print pnp_clamp_drop_v junction_clamp_drop_v clamp_ua clamp_substrate_share

* DCL current as RAMP passes A and B in the measured cycle. Both include the charging current of the junction's
* capacitance, which is all of it at A.
let junction_dcl = @d.xjunction.xramp.xdcl.d1[id] + @d.xjunction.xramp.xdcl.d2[id] + @d.xjunction.xramp.xdcl.d3[id]
meas tran pnp_dcl_at_a find i(v.xdut.xramp.vdcl_e) when v(ramp)=1.1 rise=1 td=4.56u
meas tran junction_dcl_at_a find junction_dcl when v(junction_ramp)=1.1 rise=1 td=4.56u
meas tran pnp_dcl_at_b find i(v.xdut.xramp.vdcl_e) when v(ramp)=2.1 rise=1 td=4.56u
meas tran junction_dcl_at_b find junction_dcl when v(junction_ramp)=2.1 rise=1 td=4.56u
let pnp_dcl_at_a_na = pnp_dcl_at_a*1e9
let junction_dcl_at_a_na = junction_dcl_at_a*1e9
let pnp_dcl_at_b_na = pnp_dcl_at_b*1e9
let junction_dcl_at_b_na = junction_dcl_at_b*1e9
print pnp_dcl_at_a_na junction_dcl_at_a_na pnp_dcl_at_b_na junction_dcl_at_b_na

* ramp of the cell with the substrate PNP, for the post script's straight-line fit
set wr_vecnames
set wr_singlescale
wrdata ramp.txt v(ramp)

* run 2: power-up at VIN = B, then ramps at B, at mid-window and at A
alterparam vin_start=2.1
alterparam vin_mid=1.6
alterparam vin_end=1.1
reset
tran 2n 10u uic

* DV near the top of each ramp at A
meas tran dv_emitter_1 find i(v.xdut.xcomp.vdv_e) at=7.99u
meas tran dv_collector_1 find i(v.xdut.xcomp.vdv_c) at=7.99u
meas tran dv_emitter_2 find i(v.xdut.xcomp.vdv_e) at=8.99u
meas tran dv_collector_2 find i(v.xdut.xcomp.vdv_c) at=8.99u
meas tran dv_emitter_3 find i(v.xdut.xcomp.vdv_e) at=9.99u
meas tran dv_collector_3 find i(v.xdut.xcomp.vdv_c) at=9.99u
let dv_ramps_ua = dv_emitter_3*1e6
let dv_ramps_substrate_share_1 = dv_collector_1/dv_emitter_1
let dv_ramps_substrate_share_2 = dv_collector_2/dv_emitter_2
let dv_ramps_substrate_share_3 = dv_collector_3/dv_emitter_3
print dv_ramps_ua dv_ramps_substrate_share_1 dv_ramps_substrate_share_2 dv_ramps_substrate_share_3

* Each figure is the greatest over Q1, Q2 and QD, with the vce testbench's functions. Q1's reverse VBE,
* E - VIN, is also printed alone as the VIN side, which DV holds.
let pnp_ramps_vce_max_v = vecmax(hbt_vce(v(xdut.xcomp.c1), v(xdut.xcomp.c2), v(xdut.xcomp.e), v(ramp)))
let pnp_ramps_vbe_reverse_max_v = vecmax(hbt_vbe_reverse(v(vin), v(xdut.xcomp.e), v(ramp)))
let pnp_ramps_vin_side_vbe_reverse_v = vecmax(v(xdut.xcomp.e) - v(vin))
let junction_ramps_vce_max_v = vecmax(hbt_vce(v(xjunction.xcomp.c1), v(xjunction.xcomp.c2), v(xjunction.xcomp.e), v(junction_ramp)))
let junction_ramps_vbe_reverse_max_v = vecmax(hbt_vbe_reverse(v(junction_vin), v(xjunction.xcomp.e), v(junction_ramp)))
let junction_ramps_vin_side_vbe_reverse_v = vecmax(v(xjunction.xcomp.e) - v(junction_vin))
print pnp_ramps_vce_max_v junction_ramps_vce_max_v pnp_ramps_vbe_reverse_max_v junction_ramps_vbe_reverse_max_v
print pnp_ramps_vin_side_vbe_reverse_v junction_ramps_vin_side_vbe_reverse_v

* run 3: power-up with VIN at 0 V and RST low until the ramp is at its top, then VIN to 0.9 V and ramps
alterparam vin_start=0
alterparam vin_mid=0.9
alterparam vin_end=0.9
alterparam vin_slew=1u
alterparam rst_delay=7u
reset
tran 2n 10u uic

* DV and the VIN driver with VIN at 0.9 V and RAMP at its top
meas tran dv_emitter_low find i(v.xdut.xcomp.vdv_e) at=6.9u
meas tran dv_collector_low find i(v.xdut.xcomp.vdv_c) at=6.9u
meas tran pnp_vin_sink find i(vin) at=6.9u
meas tran junction_vin_sink find i(vjunction) at=6.9u
let dv_low_ua = dv_emitter_low*1e6
let dv_low_substrate_share = dv_collector_low/dv_emitter_low
let pnp_vin_sink_ua = pnp_vin_sink*1e6
let junction_vin_sink_ua = junction_vin_sink*1e6
print dv_low_ua dv_low_substrate_share pnp_vin_sink_ua junction_vin_sink_ua

* greatest over Q1, Q2 and QD, as in run 2
let pnp_low_vce_max_v = vecmax(hbt_vce(v(xdut.xcomp.c1), v(xdut.xcomp.c2), v(xdut.xcomp.e), v(ramp)))
let pnp_low_vbe_reverse_max_v = vecmax(hbt_vbe_reverse(v(vin), v(xdut.xcomp.e), v(ramp)))
let pnp_low_vin_side_vbe_reverse_v = vecmax(v(xdut.xcomp.e) - v(vin))
let junction_low_vce_max_v = vecmax(hbt_vce(v(xjunction.xcomp.c1), v(xjunction.xcomp.c2), v(xjunction.xcomp.e), v(junction_ramp)))
let junction_low_vbe_reverse_max_v = vecmax(hbt_vbe_reverse(v(junction_vin), v(xjunction.xcomp.e), v(junction_ramp)))
let junction_low_vin_side_vbe_reverse_v = vecmax(v(xjunction.xcomp.e) - v(junction_vin))
print pnp_low_vce_max_v junction_low_vce_max_v pnp_low_vbe_reverse_max_v junction_low_vbe_reverse_max_v
print pnp_low_vin_side_vbe_reverse_v junction_low_vin_side_vbe_reverse_v
.endc
.end
