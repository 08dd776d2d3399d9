clk: clock generator timing, lanes A and B (ullage-track)
* Two clkgen instances: A on (ck = clkp, ckb = clkn), B on (ck = clkn, ckb = clkp).
* The models, temperature, {vdd} and {vdd33} come from signoff (signoff sim signoff/ullage.toml clk).
* Loads stand for the lane's bootstrap circuits until th_lanes exists: phi1, phi1b, phi1e, phi1eb
* 60 fF each; phi2, phi2b 30 fF each (per lane).
* Figures in ps (lane A; *_b for lane B), the track window in ns, the supply current in uA.

Vdd vdd12 0 {vdd}
* 250 MHz complementary clock, 0/vdd, 20 ps edges; clkp first rises at 1 ns
Vclkp clkp 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vclkn clkn 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)

XA clkp clkn p1a p1ba p1ea p1eba p2a p2ba vdd12 0 clkgen
XB clkn clkp p1b p1bb p1eb p1ebb p2b p2bb vdd12 0 clkgen

CA1 p1a 0 60f
CA1b p1ba 0 60f
CA1e p1ea 0 60f
CA1eb p1eba 0 60f
CA2 p2a 0 30f
CA2b p2ba 0 30f
CB1 p1b 0 60f
CB1b p1bb 0 60f
CB1e p1eb 0 60f
CB1eb p1ebb 0 60f
CB2 p2b 0 30f
CB2b p2bb 0 30f

.save v(clkp) v(clkn) v(p1a) v(p1ba) v(p1ea) v(p1eba) v(p2a) v(p2ba)
+ v(p1b) v(p1bb) v(p1eb) v(p1ebb) v(p2b) v(p2bb) i(Vdd) v(vdd12)

.control
tran 1p 13.2n
let vh = v(vdd12)[0] / 2
let v2 = v(vdd12)[0] * 0.2
let v8 = v(vdd12)[0] * 0.8
* anchors: the raw file reaches its stop time, both lanes swing rail to rail in the 3rd period
let tend = time[length(time) - 1]
meas tran a_lo min v(p1ea) from=9n to=13n
meas tran a_hi max v(p1ea) from=9n to=13n
meas tran b_lo min v(p1eb) from=9n to=13n
meas tran b_hi max v(p1eb) from=9n to=13n
* lane A: ck (clkp) rises at 5 ns (2nd period), falls at 7 ns, rises again at 9 ns
meas tran a_ckr when v(clkp)=$&vh rise=1 td=4.5n
meas tran a_ckf when v(clkp)=$&vh fall=1 td=6.5n
meas tran a_ckr2 when v(clkp)=$&vh rise=1 td=8.5n
meas tran a_1ef when v(p1ea)=$&vh fall=1 td=$&a_ckr
meas tran a_1ebr when v(p1eba)=$&vh rise=1 td=$&a_ckr
meas tran a_1f when v(p1a)=$&vh fall=1 td=$&a_ckr
meas tran a_1br when v(p1ba)=$&vh rise=1 td=$&a_ckr
meas tran a_2r when v(p2a)=$&vh rise=1 td=$&a_ckr
meas tran a_2bf when v(p2ba)=$&vh fall=1 td=$&a_ckr
meas tran a_2f when v(p2a)=$&vh fall=1 td=$&a_ckf
meas tran a_2br when v(p2ba)=$&vh rise=1 td=$&a_ckf
meas tran a_1r when v(p1a)=$&vh rise=1 td=$&a_ckf
meas tran a_1bf when v(p1ba)=$&vh fall=1 td=$&a_ckf
meas tran a_1er when v(p1ea)=$&vh rise=1 td=$&a_ckf
meas tran a_1ef2 when v(p1ea)=$&vh fall=1 td=$&a_ckr2
meas tran a_f8 when v(p1ea)=$&v8 fall=1 td=$&a_ckr
meas tran a_f2 when v(p1ea)=$&v2 fall=1 td=$&a_ckr
* lane B: ck (clkn) rises at 7 ns, falls at 9 ns, rises again at 11 ns
meas tran b_ckr when v(clkn)=$&vh rise=1 td=6.5n
meas tran b_ckf when v(clkn)=$&vh fall=1 td=8.5n
meas tran b_ckr2 when v(clkn)=$&vh rise=1 td=10.5n
meas tran b_1ef when v(p1eb)=$&vh fall=1 td=$&b_ckr
meas tran b_1ebr when v(p1ebb)=$&vh rise=1 td=$&b_ckr
meas tran b_1f when v(p1b)=$&vh fall=1 td=$&b_ckr
meas tran b_1br when v(p1bb)=$&vh rise=1 td=$&b_ckr
meas tran b_2r when v(p2b)=$&vh rise=1 td=$&b_ckr
meas tran b_2bf when v(p2bb)=$&vh fall=1 td=$&b_ckr
meas tran b_2f when v(p2b)=$&vh fall=1 td=$&b_ckf
meas tran b_2br when v(p2bb)=$&vh rise=1 td=$&b_ckf
meas tran b_1r when v(p1b)=$&vh rise=1 td=$&b_ckf
meas tran b_1bf when v(p1bb)=$&vh fall=1 td=$&b_ckf
meas tran b_1er when v(p1eb)=$&vh rise=1 td=$&b_ckf
meas tran b_1ef2 when v(p1eb)=$&vh fall=1 td=$&b_ckr2
meas tran b_f8 when v(p1eb)=$&v8 fall=1 td=$&b_ckr
meas tran b_f2 when v(p1eb)=$&v2 fall=1 td=$&b_ckr
* the closing lane's phi1e falls before the opening lane's phi1 rises (same clock instant)
meas tran b_1r_at_a when v(p1b)=$&vh rise=1 td=$&a_ckr
meas tran a_1r_at_b when v(p1a)=$&vh rise=1 td=$&b_ckr
* 1.2 V supply current over two whole periods (5 ns to 13 ns), both lanes
meas tran idd avg i(Vdd) from=5n to=13n

let t_sample_ps = (a_1ef - a_ckr) * 1e12
let phi1_after_phi1e_ps = (a_1f - a_1ef) * 1e12
let nonoverlap_ps = (a_2r - a_1f) * 1e12
let phi1_after_phi2_ps = (a_1r - a_2f) * 1e12
let phi1e_after_phi2_ps = (a_1er - a_2f) * 1e12
let track_ns = (a_1ef2 - max(a_1r, a_1er)) * 1e9
let phi1e_fall_ps = (a_f2 - a_f8) * 1e12
let phi1eb_skew_ps = (a_1ebr - a_1ef) * 1e12
let phi1b_skew_ps = (a_1br - a_1f) * 1e12
let phi2b_skew_ps = (a_2bf - a_2r) * 1e12
let a_to_b_ps = (b_1r_at_a - a_1ef) * 1e12
let t_sample_b_ps = (b_1ef - b_ckr) * 1e12
let phi1_after_phi1e_b_ps = (b_1f - b_1ef) * 1e12
let nonoverlap_b_ps = (b_2r - b_1f) * 1e12
let phi1_after_phi2_b_ps = (b_1r - b_2f) * 1e12
let phi1e_after_phi2_b_ps = (b_1er - b_2f) * 1e12
let track_b_ns = (b_1ef2 - max(b_1r, b_1er)) * 1e9
let phi1e_fall_b_ps = (b_f2 - b_f8) * 1e12
let b_to_a_ps = (a_1r_at_b - b_1ef) * 1e12
let idd_uA = -idd * 1e6

echo "t_sample_ps = $&t_sample_ps"
echo "phi1_after_phi1e_ps = $&phi1_after_phi1e_ps"
echo "nonoverlap_ps = $&nonoverlap_ps"
echo "phi1_after_phi2_ps = $&phi1_after_phi2_ps"
echo "phi1e_after_phi2_ps = $&phi1e_after_phi2_ps"
echo "track_ns = $&track_ns"
echo "phi1e_fall_ps = $&phi1e_fall_ps"
echo "phi1eb_skew_ps = $&phi1eb_skew_ps"
echo "phi1b_skew_ps = $&phi1b_skew_ps"
echo "phi2b_skew_ps = $&phi2b_skew_ps"
echo "a_to_b_ps = $&a_to_b_ps"
echo "t_sample_b_ps = $&t_sample_b_ps"
echo "phi1_after_phi1e_b_ps = $&phi1_after_phi1e_b_ps"
echo "nonoverlap_b_ps = $&nonoverlap_b_ps"
echo "phi1_after_phi2_b_ps = $&phi1_after_phi2_b_ps"
echo "phi1e_after_phi2_b_ps = $&phi1e_after_phi2_b_ps"
echo "track_b_ns = $&track_b_ns"
echo "phi1e_fall_b_ps = $&phi1e_fall_b_ps"
echo "b_to_a_ps = $&b_to_a_ps"
echo "idd_uA = $&idd_uA"

* a required ordering that fails, or a lane that does not swing, voids the run
let vdd_now = v(vdd12)[0]
if tend < 13.1e-9
  echo "Error: transient stopped at $&tend s"
end
if (a_lo > 0.1 * vdd_now) | (a_hi < 0.9 * vdd_now) | (b_lo > 0.1 * vdd_now) | (b_hi < 0.9 * vdd_now)
  echo "Error: a lane's phi1e does not swing rail to rail"
end
if (phi1_after_phi1e_ps <= 0) | (phi1_after_phi1e_b_ps <= 0)
  echo "Error: phi1 does not fall after phi1e"
end
if (nonoverlap_ps <= 0) | (nonoverlap_b_ps <= 0)
  echo "Error: phi2 rises before phi1 falls"
end
if (phi1_after_phi2_ps <= 0) | (phi1_after_phi2_b_ps <= 0) | (phi1e_after_phi2_ps <= 0) | (phi1e_after_phi2_b_ps <= 0)
  echo "Error: phi1 or phi1e rises before phi2 falls"
end
if (a_to_b_ps <= 0) | (b_to_a_ps <= 0)
  echo "Error: the opening lane's phi1 rises before the closing lane's phi1e falls"
end
if (track_ns < 1.6) | (track_b_ns < 1.6)
  echo "Error: track window below 1.6 ns"
end
.endc
.end
