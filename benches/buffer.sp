buffer: DC transfer of the buffer over +/-FS + 0.5 dB (design review R2)
* fe_buffer and cmfb with the CMFB loop closed, 50 ohm sources, one lane's track-mode load (the
* capacitors are open at DC). The differential EMF is swept so that the pins go from -FS - 0.5 dB to
* +FS + 0.5 dB (+/-0.2119 V a pin, 0.6 V CM). Printed: the gain (slope of the end-point line,
* differential out over differential pin), the largest deviation of the output from that line, and
* the output's range (M3a must stay saturated at its lowest point). Anchor: a gain outside 0.7-1.0
* voids the run.
xbuf inp inn outp outn vcm ctl ibias vdd33 vdd12 0 fe_buffer
xcm outp outn vcm ctl ibias vdd12 0 cmfb
V33 vdd33 0 {vdd33}
V12 vdd12 0 {vdd}
Ibias vdd12 ibias 100u
Vd d 0 0
Vc c 0 0.6
Esp sp c d 0 2
Esn sn c d 0 -2
Rsp sp inp 50
Rsn sn inn 50
Rtp outp ltp 60
Ctp ltp 0 0.5p
Rtn outn ltn 60
Ctn ltn 0 0.5p
.control
dc vd -0.2119 0.2119 0.0019
let x = v(inp) - v(inn)
let y = v(outp) - v(outn)
let n = length(x) - 1
let slope = (y[n] - y[0]) / (x[n] - x[0])
let line = y[0] + slope * (x - x[0])
let dev = 1e3 * maximum(abs(y - line))
let omin = minimum(v(outp))
let omax = maximum(v(outp))
echo "gain = $&slope"
echo "dev_mV = $&dev"
echo "out_min_V = $&omin"
echo "out_max_V = $&omax"
if (slope < 0.7) | (slope > 1.0)
  echo "Error: buffer DC gain $&slope outside 0.7-1.0"
end
.endc
