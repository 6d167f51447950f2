* kit devices of the voltage-to-time cell, alone at their bias

* supply and the bias unit
Vdd vdd 0 {vdd}
Ibias vdd nb {bias}
XMNB nb nb 0 0 sg13_hv_nmos w={ramp_mnb_w} l={ramp_mnb_l} ng=1 m={ramp_mnb_m}

* input pair device at the pair current, collector near X
* Each emitter takes its current through a resistor from a far supply rather than from a current source,
* with which the operating point does not converge at every corner.
Vfar far 0 -100
Rpair qe far {far_pair_ohm}
Vpair_base qb 0 {window_mid}
Vpair_collector qc 0 {collector_v}
XQ qc qb qe 0 npn13G2 Nx={comparator_q1_nx}

* cascode replica at the sink current, body on source
Vreplica_source rx 0 {collector_v}
XMPRC rg rg rx rx sg13_hv_pmos w={comparator_mpr_w} l={comparator_mpr_l} ng=1 m={comparator_mpr_m}
Ireplica rg 0 {sink_current}

* bootstrap resistor, body on its low end
Vbootstrap rsx 0 0.6
XRS rsx 0 0 rppd w={comparator_rs_w} l={comparator_rs_l} m=1 b={comparator_rs_b}

* folding source with its bias diode
Ifold_bias pb 0 {bias}
XMPBC pb pb vdd vdd sg13_hv_pmos w={comparator_mpb_w} l={comparator_mpb_l} ng=1 m={comparator_mpb_m}
* The copy's gate sits behind a noiseless low-pass, so the diode's noise, which is common to both sides in the
* cell, stays out of the copy's noise.
Efold_gate pbe 0 pb 0 1
Rfold_gate pbe pbn 1meg noisy=0
Cfold_gate pbn 0 1u
Vfold fd 0 {collector_v}
XMPF fd pbn vdd vdd sg13_hv_pmos w={comparator_mpf1_w} l={comparator_mpf1_l} ng=1 m={comparator_mpf1_m}
Hfold fold_noise 0 Vfold 1

* cascode diode at its balance current, body on source
Vcascode_source ks 0 {collector_v}
XMPK kd kd ks ks sg13_hv_pmos w={comparator_mpk1_w} l={comparator_mpk1_l} ng=1 m={comparator_mpk1_m}
Icascode kd 0 {cascode_current}

* load resistor
Vload ld 0 0.3
XRL ld 0 0 rppd w={comparator_rl1_w} l={comparator_rl1_l} m=1 b={comparator_rl1_b}

* reset level diode at the reset current
Ireset vdd rv {reset_current}
XMNV rv rv 0 0 sg13_hv_nmos w={ramp_mnv_w} l={ramp_mnv_l} ng=1 m={ramp_mnv_m}

* ramp source chain as drawn, with its gate filters
XMNL1 pbr nb 0 0 sg13_hv_nmos w={ramp_mnl1_w} l={ramp_mnl1_l} ng=1 m={ramp_mnl1_m}
XMNL2 pcr nb 0 0 sg13_hv_nmos w={ramp_mnl2_w} l={ramp_mnl2_l} ng=1 m={ramp_mnl2_m}
XMPR pbr pbr vdd vdd sg13_hv_pmos w={ramp_mpr_w} l={ramp_mpr_l} ng=1 m={ramp_mpr_m}
XMPC pcr pcr vdd vdd sg13_hv_pmos w={ramp_mpc_w} l={ramp_mpc_l} ng=1 m={ramp_mpc_m}
XRF1 pbr pbg 0 rhigh w={ramp_rf1_w} l={ramp_rf1_l} m=1 b={ramp_rf1_b}
XCF1 pbg vdd cap_cmim w={ramp_cf1_w} l={ramp_cf1_l} m=1
XRF2 pcr pcg 0 rhigh w={ramp_rf2_w} l={ramp_rf2_l} m=1 b={ramp_rf2_b}
XCF2 pcg vdd cap_cmim w={ramp_cf2_w} l={ramp_cf2_l} m=1

* ramp source and cascode at mid-window, the one copy on the filtered gates as in the cell
XMPS_mid sm pbg vdd vdd sg13_hv_pmos w={ramp_mps_w} l={ramp_mps_l} ng=1 m={ramp_mps_m}
XMPK_mid rm pcg sm vdd sg13_hv_pmos w={ramp_mpk_w} l={ramp_mpk_l} ng=1 m={ramp_mpk_m}
Vramp_mid rm 0 {window_mid}
Hramp ramp_noise 0 Vramp_mid 1

* noiseless copies of the two gates for every other copy
* The other copies' gate capacitance would otherwise add to the filters and lower the chain's noise.
Esource_gate pbge 0 pbg 0 1
Rsource_gate pbge pbgn 1meg noisy=0
Csource_gate pbgn 0 1u
Ecascode_gate pcge 0 pcg 0 1
Rcascode_gate pcge pcgn 1meg noisy=0
Ccascode_gate pcgn 0 1u

* ramp source and cascode at B
XMPS_high sh pbgn vdd vdd sg13_hv_pmos w={ramp_mps_w} l={ramp_mps_l} ng=1 m={ramp_mps_m}
XMPK_high rh pcgn sh vdd sg13_hv_pmos w={ramp_mpk_w} l={ramp_mpk_l} ng=1 m={ramp_mpk_m}
Vramp_high rh 0 {window_high}

* ramp source alone, for its own noise
XMPS_alone sa pbgn vdd vdd sg13_hv_pmos w={ramp_mps_w} l={ramp_mps_l} ng=1 m={ramp_mps_m}
Vsource_alone sa 0 {window_mid}
Hsource source_noise 0 Vsource_alone 1

* hv-PMOS in place of an input device, at the pair current, for the MOS form
Vmos_source ms 0 {vdd}
XMPMR mr mr ms ms sg13_hv_pmos w={comparator_mpa1_w} l={comparator_mpa1_l} ng=1 m={comparator_mpa1_m}
Imos_replica mr 0 {pair_current}
Emos_gate mge 0 mr 0 1
Rmos_gate mge mg 1meg noisy=0
Cmos_gate mg 0 1u
XMPM md mg ms ms sg13_hv_pmos w={comparator_mpa1_w} l={comparator_mpa1_l} ng=1 m={comparator_mpa1_m}
Vmos_drain md 0 {collector_v}
Hmos mos_noise 0 Vmos_drain 1

* ramp source without its cascode, RAMP at A and B
XMPS_bare_low nl pbgn vdd vdd sg13_hv_pmos w={ramp_mps_w} l={ramp_mps_l} ng=1 m={ramp_mps_m}
Vbare_low nl 0 {window_low}
XMPS_bare_high nh pbgn vdd vdd sg13_hv_pmos w={ramp_mps_w} l={ramp_mps_l} ng=1 m={ramp_mps_m}
Vbare_high nh 0 {window_high}

* clamp reference follower and junction at the ramp current
Iclamp_pull vdd vcl {bias}
XMPFL 0 nb vcl vcl sg13_hv_pmos w={ramp_mpf_w} l={ramp_mpf_l} ng=1 m={ramp_mpf_m}
Iclamp vdd cl {ramp_current}
XDCL cl vcl dpantenna w={ramp_dcl_w} l={ramp_dcl_l}

* ramp capacitor
Vcap cr 0 dc 0 ac 1
XCR cr 0 cap_cmim w={ramp_cr_w} l={ramp_cr_l} m=1

* second-stage pair device and tail
Isecond vdd t2 {second_pair_current}
Vsecond_gate sg 0 {second_gate_v}
XMPA d1 sg t2 t2 sg13_hv_pmos w={comparator_mpa1_w} l={comparator_mpa1_l} ng=1 m={comparator_mpa1_m}
Vsecond_drain d1 0 0.9
Vsecond_tail td2 0 {second_tail_drain_v}
XMPT td2 pb vdd vdd sg13_hv_pmos w={comparator_mpt_w} l={comparator_mpt_l} ng=1 m={comparator_mpt_m}

* first-stage half circuit for its bandwidth
* The emitter sits on a large capacitor, so the half circuit's gain is that of the differential stage.
Vhalf_base hb 0 dc {window_mid} ac 1
XQH hc hb he 0 npn13G2 Nx={comparator_q1_nx}
Rhalf_emitter he far {far_half_ohm}
Chalf_emitter he 0 1

* Both emitters start one VBE below their bases. From 0 V the operating point of some sizes ends in nan at ff_cold,
* since the HBT's self-heating node runs away while the emitters swing up from the far supply.
.nodeset v(qe)={emitter_guess_v} v(he)={emitter_guess_v}
Ihalf_bootstrap vdd hx {bootstrap_current}
XRSH hx he he rppd w={comparator_rs_w} l={comparator_rs_l} m=1 b={comparator_rs_b}
XMPRH hg hg hx hx sg13_hv_pmos w={comparator_mpr_w} l={comparator_mpr_l} ng=1 m={comparator_mpr_m}
Ihalf_sink hg 0 {sink_current}
Chalf_gate hg he 1
XMPFH hc pb vdd vdd sg13_hv_pmos w={comparator_mpf1_w} l={comparator_mpf1_l} ng=1 m={comparator_mpf1_m}
XMPKH ho hg hc hc sg13_hv_pmos w={comparator_mpk1_w} l={comparator_mpk1_l} ng=1 m={comparator_mpk1_m}
XRLH ho 0 0 rppd w={comparator_rl1_w} l={comparator_rl1_l} m=1 b={comparator_rl1_b}
Ihalf_second vdd ht2 {second_pair_current}
XMPAH hd1 ho ht2 ht2 sg13_hv_pmos w={comparator_mpa1_w} l={comparator_mpa1_l} ng=1 m={comparator_mpa1_m}
Vhalf_drain hd1 0 0.9

.control
set num_threads=1
set filetype=ascii
op

* device voltages
let vbe_v = v(qb) - v(qe)
let pair_gm_s = @q.xq.qnpn13g2[gm]
let rb_ohm = @xq:npn13g2_nx_vbic[rbx] + @xq:npn13g2_nx_vbic[rbi]
let replica_vsg_v = v(rx) - v(rg)
let rs_ohm = -0.6 / i(vbootstrap)
let fold_current_a = i(vfold)
let fold_gm_s = @n.xmpf.nsg13_hv_pmos[gm]
let cascode_vth_v = abs(@n.xmpk.nsg13_hv_pmos[vth])
let load_ohm = -0.3 / i(vload)
let reset_level_v = v(rv)
let ramp_mid_a = i(vramp_mid)
let bare_low_a = i(vbare_low)
let bare_high_a = i(vbare_high)
let source_gm_s = @n.xmps_mid.nsg13_hv_pmos[gm]
let source_alone_gm_s = @n.xmps_alone.nsg13_hv_pmos[gm]
let mos_gm_s = @n.xmpm.nsg13_hv_pmos[gm]
let source_vdsat_v = @n.xmps_high.nsg13_hv_pmos[vdss]
let ramp_cascode_vdsat_v = @n.xmpk_high.nsg13_hv_pmos[vdss]
let clamp_v = v(cl)
let second_vsg_v = v(t2) - v(sg)
let second_tail_vdsat_v = @n.xmpt.nsg13_hv_pmos[vdss]
print vbe_v pair_gm_s rb_ohm replica_vsg_v rs_ohm fold_current_a fold_gm_s
print cascode_vth_v load_ohm reset_level_v
print ramp_mid_a bare_low_a bare_high_a source_gm_s source_alone_gm_s mos_gm_s
print source_vdsat_v ramp_cascode_vdsat_v
print clamp_v second_vsg_v second_tail_vdsat_v

* ramp capacitor and first-stage gain
ac dec 20 {band_low} {band_high}
let cap_f = real(imag(i(vcap))[0] / (-2 * pi * frequency[0]))
print cap_f
let stage_gain = mag(v(ho))
wrdata stage_gain.txt stage_gain

* ramp source current noise at mid-window
noise v(ramp_noise) vhalf_base dec 20 {band_low} {ramp_noise_high}
setplot noise1
let ramp_density = onoise_spectrum * onoise_spectrum
wrdata ramp_noise.txt ramp_density

* white noise of single devices
* A noise run at one frequency leaves one plot, its spectrum, as the current plot.
noise v(fold_noise) vhalf_base lin 1 {white_hz} {white_hz}
let fold_density = onoise_spectrum * onoise_spectrum
print fold_density
noise v(source_noise) vhalf_base lin 1 {white_hz} {white_hz}
let source_density = onoise_spectrum * onoise_spectrum
print source_density
noise v(mos_noise) vhalf_base lin 1 {white_hz} {white_hz}
let mos_density = onoise_spectrum * onoise_spectrum
print mos_density
.endc
