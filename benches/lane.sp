lane: th_lanes block bench, ideal phases, 25 ohm source per side, R_on at +/-FS, held value
* Design-review finding R1: prints the on-resistance of the bottom, top and hold switches at
* +FS and -FS, the held value against -Vin_diff x Cs/(Cs+Ctop), and lane B's held values.
* Models, temperature, vdd and vdd33 come from signoff.
*
* R_on method: a known DC current (irr) is forced through each switch while it is on and the
* network has settled (the sampling caps carry no current then), R_on = V(across) / irr.
*   bottom: irr drawn out of bp (bn) in track; flows inp -> switch -> bp.   R = (V(inp) - V(bp)) / irr
*   top:    irr drawn out of topa_p (topa_n) in track; flows vcm -> switch. R = (V(vcm) - V(top)) / irr
*   hold:   irr pushed into bn and drawn out of bp in hold (bottom switches off); it flows
*           bn -> vbh -> bp through both hold switches, so ron_hold_ohm is the plate-to-plate
*           path (two units in series).                                 R = (V(bn) - V(bp)) / irr
* ron_bot_spread_ohm is half of (max - min) over both sides at +FS and -FS (0.4-0.8 V): the +/- figure.
* At t = 0 every switch is off and the plates float: at ss_cold the DC operating point fails and
* ngspice starts from its transient op; every figure is read from 4 ns on, after a full cycle.
* The currents stop >= 0.6 ns before the next edge; the held value is read in a clean cycle.
*
* Timeline (lane A samples at 2 + 4k ns, reads at 3.9 + 4k; lane B 2 ns later):
*   input +FS (inp 0.8 V, inn 0.4 V) until 12.2 ns, then -FS (0.4 / 0.8 V)
*   A track 4.1-6.0 ns: bottom and top currents, read at 5.3 ns   (+FS)
*   A hold  6.15-8.0 ns: hold current, read at 7.1 ns               (+FS)
*   A clean sample at 10 ns, held read at 11.9 ns                   (+FS)
*   A track 12.1-14.0 ns: bottom and top currents, read at 13.3 ns  (-FS)
*   A hold 14.15-16.0 ns: hold current, read at 15.1 ns              (-FS)
*   A clean sample at 18 ns, held read at 19.9 ns                   (-FS)
*   B clean samples at 8 ns (+FS, read 9.9 ns) and 16 ns (-FS, read 17.9 ns)
*   from 20 ns: -1 dBFS sine at fin = 64/67 x 250 MHz = 238.806 MHz (coherent, 67 samples,
*   bin 3 after aliasing); lane A's held values read at 23.9 + 4k ns, k = 0..66; SFDR from
*   a 67-point DFT of them (all bins but DC and the fundamental)

.param vcmv = 0.6
.param vfs  = 0.2
.param rsrc = 25
.param irr  = 0.5m
* Cs of one cap_cmim 18.2 um square at this corner (area term from the kit's cap_carea,
* perimeter 72.8 um x 40 aF/um), carried into .control as the voltage of Vcs
.param csv = {cap_carea * 331.24 + 40e-18 * 72.8}
Vcs  csv 0 {csv}
* -1 dBFS: 0.2 V x 10^(-1/20) per side
.param asig = 0.178250
.param fin  = 238.80597e6

Vdd  vdd12 0 {vdd}
Vcm  vcm   0 {vcmv}

* differential source with the buffer's output resistance (25 ohm per side)
Vsp  sp0 0 PWL(0 {vcmv+vfs} 12.2n {vcmv+vfs} 12.3n {vcmv-vfs} 19.95n {vcmv-vfs} 20n {vcmv})
Vsn  sn0 0 PWL(0 {vcmv-vfs} 12.2n {vcmv-vfs} 12.3n {vcmv+vfs} 19.95n {vcmv+vfs} 20n {vcmv})
Vssp sp sp0 SIN(0 {asig} {fin} 20n)
Vssn sn sn0 SIN(0 {-asig} {fin} 20n)
Rsp  sp inp {rsrc}
Rsn  sn inn {rsrc}

* lane A phases (track while phi1 is high; sampling at 2 ns + 4k) and lane B's, 2 ns later
* (benches/phases_ideal.spice, shared with the model's lane tone run)
.include benches/phases_ideal.spice

Xdut inp inn topa_p topa_n topb_p topb_n vcm phia1 phia1b phia1e phia1eb phia2 phia2b
+ phib1 phib1b phib1e phib1eb phib2 phib2b vdd12 0 th_lanes

* forced currents for R_on (lane A only)
Ibp  xdut.xa.bp 0 PWL(0 0 4.5n 0 4.55n {irr} 5.4n {irr} 5.45n 0 12.6n 0 12.65n {irr} 13.4n {irr} 13.45n 0)
Ibn  xdut.xa.bn 0 PWL(0 0 4.5n 0 4.55n {irr} 5.4n {irr} 5.45n 0 12.6n 0 12.65n {irr} 13.4n {irr} 13.45n 0)
Itp  topa_p 0 PWL(0 0 4.5n 0 4.55n {irr} 5.4n {irr} 5.45n 0 12.6n 0 12.65n {irr} 13.4n {irr} 13.45n 0)
Itn  topa_n 0 PWL(0 0 4.5n 0 4.55n {irr} 5.4n {irr} 5.45n 0 12.6n 0 12.65n {irr} 13.4n {irr} 13.45n 0)
Ih   xdut.xa.bp xdut.xa.bn PWL(0 0 6.4n 0 6.45n {irr} 7.2n {irr} 7.25n 0 14.4n 0 14.45n {irr} 15.2n {irr} 15.25n 0)

.save v(sp) v(sn) v(inp) v(inn) v(vcm) v(topa_p) v(topa_n) v(topb_p) v(topb_n)
+ v(phia1e) v(phia1) v(phia2) v(phib1e) v(phib2) v(csv)
+ v(xdut.xa.bp) v(xdut.xa.bn) v(xdut.xb.bp) v(xdut.xb.bn)
+ v(xdut.xa.xsp1.g) v(xdut.xa.xsp1.ct) v(xdut.xa.xsp1.cb) v(xdut.xa.xsp1.x)
+ v(xdut.xa.xtp.g) v(xdut.xa.xtp.ct) v(xdut.xa.xhp.g) v(xdut.xa.xhp.ct) v(xdut.xa.xhp.cb) v(xdut.xa.xhp.x) v(xdut.xb.xsp1.g)

.control
tran 2p 288n 0 20p
write lane.raw

let hda = v(topa_p) - v(topa_n)
let hdb = v(topb_p) - v(topb_n)
let bda = v(xdut.xa.bp) - v(xdut.xa.bn)

* R_on, bottom (p at 0.8 V and n at 0.4 V at +FS; swapped at -FS)
meas tran dbp1 find v(inp) at=5.3n
meas tran dbp2 find v(xdut.xa.bp) at=5.3n
meas tran dbn1 find v(inn) at=5.3n
meas tran dbn2 find v(xdut.xa.bn) at=5.3n
meas tran ebp1 find v(inp) at=13.3n
meas tran ebp2 find v(xdut.xa.bp) at=13.3n
meas tran ebn1 find v(inn) at=13.3n
meas tran ebn2 find v(xdut.xa.bn) at=13.3n
let rb_p_hi = (dbp1 - dbp2) / 0.5m
let rb_n_lo = (dbn1 - dbn2) / 0.5m
let rb_p_lo = (ebp1 - ebp2) / 0.5m
let rb_n_hi = (ebn1 - ebn2) / 0.5m
let rbmax = max(max(rb_p_hi, rb_n_lo), max(rb_p_lo, rb_n_hi))
let rbmin = min(min(rb_p_hi, rb_n_lo), min(rb_p_lo, rb_n_hi))
* R_on, top (both sides at vcm; at +FS and -FS)
meas tran dtp find v(topa_p) at=5.3n
meas tran dtn find v(topa_n) at=5.3n
meas tran etp find v(topa_p) at=13.3n
meas tran etn find v(topa_n) at=13.3n
let rt1 = (0.6 - dtp) / 0.5m
let rt2 = (0.6 - dtn) / 0.5m
let rt3 = (0.6 - etp) / 0.5m
let rt4 = (0.6 - etn) / 0.5m
let rtmax = max(max(rt1, rt2), max(rt3, rt4))
* R_on, hold
meas tran dh find bda at=7.1n
meas tran eh find bda at=15.1n
let rh1 = -dh / 0.5m
let rh2 = -eh / 0.5m
let rhmax = max(rh1, rh2)

* held values (clean cycles), the bottom-plate residual at the read, and the gain
* Cs/(Cs+Ctop) from the hold transition: top-plate step over bottom-plate step
meas tran hap find hda at=11.9n
meas tran han find hda at=19.9n
meas tran hbp find hdb at=9.9n
meas tran hbn find hdb at=17.9n
meas tran sap find bda at=11.9n
meas tran san find bda at=19.9n
meas tran t0p find hda at=10.14n
meas tran b0p find bda at=10.14n
meas tran t0n find hda at=18.14n
meas tran b0n find bda at=18.14n
let gp = (hap - t0p) / (sap - b0p)
let gn = (han - t0n) / (san - b0n)
let gain = (gp + gn) / 2
let ctop = v(csv)[0] * (1 / gain - 1)
* expected held: -Vin_diff x gain, Vin_diff = +/-0.4 V (source EMF)
let errap = hap + 0.4 * gain
let erran = han - 0.4 * gain
let errbp = hbp + 0.4 * gain
let errbn = hbn - 0.4 * gain
let herr = max(abs(errap), abs(erran))
let herrb = max(abs(errbp), abs(errbn))
let hsettle = max(abs(sap), abs(san))
* first-order track time constant from the measured R_on: (Rsrc + R_bot + R_top) x Cs
let tau = (25 + rbmax + rtmax) * v(csv)[0]

echo "ron_bot_p_posfs_ohm = $&rb_p_hi"
echo "ron_bot_n_posfs_ohm = $&rb_n_lo"
echo "ron_bot_p_negfs_ohm = $&rb_p_lo"
echo "ron_bot_n_negfs_ohm = $&rb_n_hi"
let v1 = rbmax
echo "ron_bot_max_ohm = $&v1"
let v1 = (rbmax - rbmin) / 2
echo "ron_bot_spread_ohm = $&v1"
echo "ron_top_ohm = $&rtmax"
echo "ron_hold_ohm = $&rhmax"
let v1 = tau * 1e12
echo "tau_track_ps = $&v1"
let v1 = hsettle * 1e3
echo "hold_settle_mV = $&v1"
echo "gain = $&gain"
let v1 = ctop * 1e15
echo "ctop_fF = $&v1"
let v1 = hap * 1e3
echo "held_a_posfs_mV = $&v1"
let v1 = han * 1e3
echo "held_a_negfs_mV = $&v1"
let v1 = hbp * 1e3
echo "held_b_posfs_mV = $&v1"
let v1 = hbn * 1e3
echo "held_b_negfs_mV = $&v1"
let v1 = herr * 1e3
echo "held_err_mV = $&v1"
let v1 = herrb * 1e3
echo "held_err_b_mV = $&v1"

* anchors: a dead lane, an uncharged bootstrap or a stuck switch voids the run. The gain window is
* centred on the drawn top plate's 0.855-0.878 over the corners
if (gain < 0.82) | (gain > 0.92)
  echo "Error: lane A gain Cs/(Cs+Ctop) = $&gain is outside 0.82..0.92"
end
if herr > 2m
  echo "Error: lane A held value is off -Vin_diff x gain by more than 2 mV"
end
if herrb > 2m
  echo "Error: lane B held value is off -Vin_diff x gain by more than 2 mV (lane B not switching)"
end
* SFDR of lane A's held values (67 samples)
set gainv = "$&gain"
linearize v(topa_p) v(topa_n)
let hl = v(topa_p) - v(topa_n)
let hs = vector(67)
let kk = vector(67)
let k = 0
while k < 67
  let idx = floor((23.9e-9 + 4e-9 * k) / 2e-12 + 0.5)
  let hs[k] = hl[idx]
  let k = k + 1
end
let x = hs - mean(hs)
let pfund = 0
let pspur = 0
let m = 1
while m <= 33
  let c = mean(x * cos(2 * pi * m * kk / 67))
  let s = mean(x * sin(2 * pi * m * kk / 67))
  let p = c * c + s * s
  if m = 3
    let pfund = p
  else
    if p > pspur
      let pspur = p
    end
  end
  let m = m + 1
end
let afund = 2 * sqrt(pfund)
let sfdr = 10 * log10(pfund / pspur)
echo "sfdr240_dBc = $&sfdr"
let v1 = afund * 1e3
echo "held_fund_mV = $&v1"

if abs(afund / (2 * 0.17825 * $gainv) - 1) > 0.03
  echo "Error: lane A held 240 MHz fundamental $&afund V is not within 3 % of -1 dBFS x gain"
end
.endc
.end
