clk: clock generators driving the lanes, timed on the switches' gates (ullage-track)
* Two clkgen instances, A on (ck = clkp, ckb = clkn), B on (ck = clkn, ckb = clkp), loaded by
* th_lanes itself (review findings C6, D1): once th_lanes has its layout key in the configuration,
* signoff simulates the extracted lanes here and the rows hold on the drawn loads. The models,
* temperature, {vdd} and {vdd33} come from signoff (signoff sim signoff/ullage.toml clk).
*
* The instants are the switches', not the phases' (review finding D1):
*   sampling instant  the top-plate switch (boost_sw XTp/XTn, ck = phi1e, ckb = phi1eb) turns off
*                     when its gate g falls through vcm + Vth; phi1eb's rise drives it (XMcb1 drops
*                     the boost cap, XMdn pulls g down), phi1e's fall changes nothing there
*   bottom switch     bootstrap_sw XSp1/2, XSn1/2 off (on): gate falls (rises) through V(in) + Vth,
*                     V(in) = 0.6 V here, so through vcm + Vth
*   hold switch       boost_sw XHp/XHn on (off): gate rises (falls) through V(vbh) + Vth
* Vth is that of the 36 um / 0.13 um lv nMOS these switches use (ng 12), at its operating point at
* the instant it turns off: source and drain at vcm (0.6 V), bulk at ground (VSB 0.6 V), read from
* the kit model's PSP "vth" of a replica (XMvt, mismatch off: mm_ok = 0) at this run's corner. The
* hold switch's source sits at vbh (vbh_V: 0.540-0.705 V over ss_cold to ff_hot in this bench), not
* 0.6 V: its Vth differs from the replica's by the body effect of that offset (the replica gives
* 0.446 V at VSB 0 and 0.503 V at VSB 0.6 V, tt), about 15 mV at most, a couple of ps on a hold gate
* that rises some 7 mV/ps through the level (tt), against a non-overlap of some 300 ps.
*
* Inputs at 0.6 V from ideal sources through 25 ohm (the buffer's output resistance budget), vcm an
* ideal 0.6 V, vdd12 from {vdd}. The lanes' top plates are left to themselves (the SAR DAC ports).
* Wire estimates outside th_lanes, clkgen to lane: 20 fF on each of the twelve phase lines, the
* estimate that ullage_top gives phi1, phi1e and phi2, here on the complements too (phi1eb, the
* sampling line, most of all); the lines inside the cell are th_lanes' own.
*
* Figures in ps (lane A; *_b for lane B), the track window in ns, the supply current in uA. Rows:
*   a_to_b_ps      lane A's sampling instant (later of its p and n top switches) before lane B's
*                  phi1 rises (vdd/2) at the same clock edge; b_to_a_ps the reverse
*   switch_nonoverlap_ps  the last bottom switch off to the first hold switch on (lane A), on the
*                  switches' gates: the hold switch's gate crosses vbh + Vth only once its booster lifts it
*   track_ns       the later of the top and bottom switches on (track start) to the next sampling
*                  instant (lane A)
*   bottom_after_sample_ps  the top switches off (sampling) to the first bottom switch off (lane A)
*   bottom_after_hold_ps    the last hold switch off to the first bottom switch on (lane A)
*   nonoverlap_ps  phi1 fall to phi2 rise at vdd/2, the phases' own window (architecture, Timing:
*                  50-100 ps), with the lanes' load

* the clock generators, the lanes and their set-up: benches/clocks_lanes.spice (shared with the skew bench)
.include benches/clocks_lanes.spice

.save v(clkp) v(clkn) v(p1a) v(p1ba) v(p1ea) v(p1eba) v(p2a) v(p2ba)
+ v(p1b) v(p1bb) v(p1eb) v(p1ebb) v(p2b) v(p2bb) i(Vdd) v(vdd12) v(vcm) v(inp) v(inn)
+ v(xl.xa.xtp.g) v(xl.xa.xtn.g) v(xl.xb.xtp.g) v(xl.xb.xtn.g)
+ v(xl.xa.xsp1.g) v(xl.xa.xsp2.g) v(xl.xa.xsn1.g) v(xl.xa.xsn2.g)
+ v(xl.xb.xsp1.g) v(xl.xb.xsp2.g) v(xl.xb.xsn1.g) v(xl.xb.xsn2.g)
+ v(xl.xa.xhp.g) v(xl.xa.xhn.g) v(xl.xb.xhp.g) v(xl.xb.xhn.g) v(xl.vbh)

.control
op
let vth = @n.xmvt.nsg13_lv_nmos[vth]
let vcm0 = v(vcm)
let lvl = vcm0 + vth
echo "vth_top_V = $&vth"
echo "lvl_V = $&lvl"
set vthv = "$&vth"
set lvlv = "$&lvl"
tran 2p 15.5n
let vh = v(vdd12)[0] / 2
let vth = $vthv
let lvl = $lvlv
let vtf = lvl
let tend = time[length(time) - 1]
* the hold switches' level, vbh + Vth, with vbh read in the hold before lane A samples
meas tran vbh0 find v(xl.vbh) at=8.9n
let lvh = vbh0 + vth
* anchors: both lanes' phi1eb and top-switch gates swing (boost above vcm + Vth + 0.3 V, off below 0.2 V)
meas tran a_eb_lo min v(p1eba) from=9n to=15n
meas tran a_eb_hi max v(p1eba) from=9n to=15n
meas tran b_eb_lo min v(p1ebb) from=9n to=15n
meas tran b_eb_hi max v(p1ebb) from=9n to=15n
meas tran a_tg_lo min v(xl.xa.xtp.g) from=9n to=15n
meas tran a_tg_hi max v(xl.xa.xtp.g) from=9n to=15n
meas tran b_tg_lo min v(xl.xb.xtp.g) from=9n to=15n
meas tran b_tg_hi max v(xl.xb.xtp.g) from=9n to=15n

* lane A: ck (clkp) rises at 9 ns (sampling), falls at 11 ns (track), rises again at 13 ns
meas tran a_ckr when v(clkp)=$&vh rise=1 td=8.5n
meas tran a_ckf when v(clkp)=$&vh fall=1 td=10.5n
meas tran a_ckr2 when v(clkp)=$&vh rise=1 td=12.5n
* sampling: top switches off; phases for reference
meas tran a_tpf when v(xl.xa.xtp.g)=$&vtf fall=1 td=$&a_ckr
meas tran a_tnf when v(xl.xa.xtn.g)=$&vtf fall=1 td=$&a_ckr
meas tran a_1ebr when v(p1eba)=$&vh rise=1 td=$&a_ckr
meas tran a_1ef when v(p1ea)=$&vh fall=1 td=$&a_ckr
meas tran a_1f when v(p1a)=$&vh fall=1 td=$&a_ckr
meas tran a_1br when v(p1ba)=$&vh rise=1 td=$&a_ckr
meas tran a_2r when v(p2a)=$&vh rise=1 td=$&a_ckr
meas tran a_2bf when v(p2ba)=$&vh fall=1 td=$&a_ckr
meas tran a_eb2 when v(p1eba)=0.24 rise=1 td=$&a_ckr
meas tran a_eb8 when v(p1eba)=0.96 rise=1 td=$&a_ckr
* bottom switches off, hold switches on
meas tran a_s1f when v(xl.xa.xsp1.g)=$&vtf fall=1 td=$&a_ckr
meas tran a_s2f when v(xl.xa.xsp2.g)=$&vtf fall=1 td=$&a_ckr
meas tran a_s3f when v(xl.xa.xsn1.g)=$&vtf fall=1 td=$&a_ckr
meas tran a_s4f when v(xl.xa.xsn2.g)=$&vtf fall=1 td=$&a_ckr
meas tran a_hpr when v(xl.xa.xhp.g)=$&lvh rise=1 td=$&a_ckr
meas tran a_hnr when v(xl.xa.xhn.g)=$&lvh rise=1 td=$&a_ckr
* track start: hold switches off, then bottom and top switches on
meas tran a_hpf when v(xl.xa.xhp.g)=$&lvh fall=1 td=$&a_ckf
meas tran a_hnf when v(xl.xa.xhn.g)=$&lvh fall=1 td=$&a_ckf
meas tran a_s1r when v(xl.xa.xsp1.g)=$&vtf rise=1 td=$&a_ckf
meas tran a_s2r when v(xl.xa.xsp2.g)=$&vtf rise=1 td=$&a_ckf
meas tran a_s3r when v(xl.xa.xsn1.g)=$&vtf rise=1 td=$&a_ckf
meas tran a_s4r when v(xl.xa.xsn2.g)=$&vtf rise=1 td=$&a_ckf
meas tran a_tpr when v(xl.xa.xtp.g)=$&vtf rise=1 td=$&a_ckf
meas tran a_tnr when v(xl.xa.xtn.g)=$&vtf rise=1 td=$&a_ckf
meas tran a_2f when v(p2a)=$&vh fall=1 td=$&a_ckf
meas tran a_1r when v(p1a)=$&vh rise=1 td=$&a_ckf
meas tran a_1er when v(p1ea)=$&vh rise=1 td=$&a_ckf
* next sampling instant
meas tran a_tpf2 when v(xl.xa.xtp.g)=$&vtf fall=1 td=$&a_ckr2
meas tran a_tnf2 when v(xl.xa.xtn.g)=$&vtf fall=1 td=$&a_ckr2

* lane B: ck (clkn) rises at 11 ns (sampling), falls at 13 ns, rises again at 15 ns
meas tran b_ckr when v(clkn)=$&vh rise=1 td=10.5n
meas tran b_ckf when v(clkn)=$&vh fall=1 td=12.5n
meas tran b_ckr2 when v(clkn)=$&vh rise=1 td=14.5n
meas tran b_tpf when v(xl.xb.xtp.g)=$&vtf fall=1 td=$&b_ckr
meas tran b_tnf when v(xl.xb.xtn.g)=$&vtf fall=1 td=$&b_ckr
meas tran b_1ebr when v(p1ebb)=$&vh rise=1 td=$&b_ckr
meas tran b_1f when v(p1b)=$&vh fall=1 td=$&b_ckr
meas tran b_s1f when v(xl.xb.xsp1.g)=$&vtf fall=1 td=$&b_ckr
meas tran b_s2f when v(xl.xb.xsp2.g)=$&vtf fall=1 td=$&b_ckr
meas tran b_s3f when v(xl.xb.xsn1.g)=$&vtf fall=1 td=$&b_ckr
meas tran b_s4f when v(xl.xb.xsn2.g)=$&vtf fall=1 td=$&b_ckr
meas tran b_hpr when v(xl.xb.xhp.g)=$&lvh rise=1 td=$&b_ckr
meas tran b_hnr when v(xl.xb.xhn.g)=$&lvh rise=1 td=$&b_ckr
meas tran b_hpf when v(xl.xb.xhp.g)=$&lvh fall=1 td=$&b_ckf
meas tran b_hnf when v(xl.xb.xhn.g)=$&lvh fall=1 td=$&b_ckf
meas tran b_s1r when v(xl.xb.xsp1.g)=$&vtf rise=1 td=$&b_ckf
meas tran b_s2r when v(xl.xb.xsp2.g)=$&vtf rise=1 td=$&b_ckf
meas tran b_s3r when v(xl.xb.xsn1.g)=$&vtf rise=1 td=$&b_ckf
meas tran b_s4r when v(xl.xb.xsn2.g)=$&vtf rise=1 td=$&b_ckf
meas tran b_tpr when v(xl.xb.xtp.g)=$&vtf rise=1 td=$&b_ckf
meas tran b_tnr when v(xl.xb.xtn.g)=$&vtf rise=1 td=$&b_ckf
meas tran b_tpf2 when v(xl.xb.xtp.g)=$&vtf fall=1 td=$&b_ckr2
meas tran b_tnf2 when v(xl.xb.xtn.g)=$&vtf fall=1 td=$&b_ckr2

* the closing lane's sampling instant before the opening lane's phi1 rises (same clock edge)
meas tran b_1r_at_a when v(p1b)=$&vh rise=1 td=$&a_ckr
meas tran a_1r_at_b when v(p1a)=$&vh rise=1 td=$&b_ckr
* 1.2 V supply current over two whole periods (7 ns to 15 ns), both lanes' clocks and boosters
meas tran idd avg i(Vdd) from=7n to=15n

let a_samp = max(a_tpf, a_tnf)
let a_samp2 = max(a_tpf2, a_tnf2)
let b_samp = max(b_tpf, b_tnf)
let b_samp2 = max(b_tpf2, b_tnf2)
let a_botoff = max(max(a_s1f, a_s2f), max(a_s3f, a_s4f))
let b_botoff = max(max(b_s1f, b_s2f), max(b_s3f, b_s4f))
let a_botoff1 = min(min(a_s1f, a_s2f), min(a_s3f, a_s4f))
let b_botoff1 = min(min(b_s1f, b_s2f), min(b_s3f, b_s4f))
let a_holdon = min(a_hpr, a_hnr)
let b_holdon = min(b_hpr, b_hnr)
let a_holdoff = max(a_hpf, a_hnf)
let b_holdoff = max(b_hpf, b_hnf)
let a_boton = min(min(a_s1r, a_s2r), min(a_s3r, a_s4r))
let b_boton = min(min(b_s1r, b_s2r), min(b_s3r, b_s4r))
let a_trk = max(max(max(a_s1r, a_s2r), max(a_s3r, a_s4r)), max(a_tpr, a_tnr))
let b_trk = max(max(max(b_s1r, b_s2r), max(b_s3r, b_s4r)), max(b_tpr, b_tnr))

let t_sample_ps = (a_samp - a_ckr) * 1e12
let t_sample_b_ps = (b_samp - b_ckr) * 1e12
let top_pn_ps = (a_tpf - a_tnf) * 1e12
let sample_after_phi1eb_ps = (a_samp - a_1ebr) * 1e12
let bottom_after_sample_ps = (a_botoff1 - a_samp) * 1e12
let bottom_after_sample_b_ps = (b_botoff1 - b_samp) * 1e12
let switch_nonoverlap_ps = (a_holdon - a_botoff) * 1e12
let switch_nonoverlap_b_ps = (b_holdon - b_botoff) * 1e12
let track_ns = (a_samp2 - a_trk) * 1e9
let track_b_ns = (b_samp2 - b_trk) * 1e9
let bottom_after_hold_ps = (a_boton - a_holdoff) * 1e12
let bottom_after_hold_b_ps = (b_boton - b_holdoff) * 1e12
let a_to_b_ps = (b_1r_at_a - a_samp) * 1e12
let b_to_a_ps = (a_1r_at_b - b_samp) * 1e12
let phi1eb_rise_ps = (a_eb8 - a_eb2) * 1e12
let nonoverlap_ps = (a_2r - a_1f) * 1e12
let phi1_after_phi1eb_ps = (a_1f - a_1ebr) * 1e12
let phi1b_skew_ps = (a_1br - a_1f) * 1e12
let phi2b_skew_ps = (a_2bf - a_2r) * 1e12
let phi1eb_skew_ps = (a_1ebr - a_1ef) * 1e12
let idd_uA = -idd * 1e6
let vbh_V = vbh0

echo "t_sample_ps = $&t_sample_ps"
echo "t_sample_b_ps = $&t_sample_b_ps"
echo "sample_after_phi1eb_ps = $&sample_after_phi1eb_ps"
echo "top_pn_ps = $&top_pn_ps"
echo "a_to_b_ps = $&a_to_b_ps"
echo "b_to_a_ps = $&b_to_a_ps"
echo "bottom_after_sample_ps = $&bottom_after_sample_ps"
echo "bottom_after_sample_b_ps = $&bottom_after_sample_b_ps"
echo "switch_nonoverlap_ps = $&switch_nonoverlap_ps"
echo "switch_nonoverlap_b_ps = $&switch_nonoverlap_b_ps"
echo "bottom_after_hold_ps = $&bottom_after_hold_ps"
echo "bottom_after_hold_b_ps = $&bottom_after_hold_b_ps"
echo "track_ns = $&track_ns"
echo "track_b_ns = $&track_b_ns"
echo "phi1eb_rise_ps = $&phi1eb_rise_ps"
echo "nonoverlap_ps = $&nonoverlap_ps"
echo "phi1_after_phi1eb_ps = $&phi1_after_phi1eb_ps"
echo "phi1b_skew_ps = $&phi1b_skew_ps"
echo "phi2b_skew_ps = $&phi2b_skew_ps"
echo "phi1eb_skew_ps = $&phi1eb_skew_ps"
echo "vbh_V = $&vbh_V"
echo "idd_uA = $&idd_uA"

* a run that stopped early, an implausible Vth or a lane that does not switch voids the run; the
* orderings (sample_order, bottom_after_sample, switch_nonoverlap, bottom_after_hold) and the track window
* are figures of rows, judged there: voided, a fault that breaks one would be a crash, not a catch
* (review of the first chain, C3)
let vdd_now = v(vdd12)[0]
if tend < 15.4e-9
  echo "Error: transient stopped at $&tend s"
end
if (vth < 0.3) | (vth > 0.8)
  echo "Error: the replica's Vth $&vth V is not a plausible lv nMOS threshold"
end
if (a_eb_lo > 0.1 * vdd_now) | (a_eb_hi < 0.9 * vdd_now) | (b_eb_lo > 0.1 * vdd_now) | (b_eb_hi < 0.9 * vdd_now)
  echo "Error: a lane's phi1eb does not swing rail to rail"
end
if (a_tg_lo > 0.2) | (a_tg_hi < lvl + 0.3) | (b_tg_lo > 0.2) | (b_tg_hi < lvl + 0.3)
  echo "Error: a lane's top-switch gate is not boosted above vcm + Vth + 0.3 V or not pulled below 0.2 V"
end
.endc
.end
