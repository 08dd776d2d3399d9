model buffer: fe_buffer and cmfb into the lanes' track-mode load: DC transfer and small-signal response
* A block run of the behavioural model (model/blocks.py). The buffer and its CMFB loop, 50 ohm sources
* (EMF twice the pin swing; the on-chip termination halves it), vcm decoupled as in the chain; each
* output carries the wire to the lanes (cwire) and one lane in track: the bottom and top switches'
* on-resistance (rlane) in series with the sampling capacitor and its top-plate parasitic (clane), with
* the trunk's own capacitance (ctrunk) on the output; the model sets them from the lanes' run and the
* extracted netlist. Two analyses:
*   dc   the pin differential swept over +/-FS + 0.5 dB: the static transfer (buffer_dc.raw)
*   ac   1 MHz to 20 GHz, differential: the small-signal response (buffer_ac.raw), and, on a second
*        copy with its inputs at rest and the same load, the output impedance: a differential 1 mA
*        into its outputs (outp2 - outn2 over 2 mA is one side's impedance)
.param rlane=36.5 clane=0.43p ctrunk=0.15p cwire=20f
xbuf inp inn outp outn vcm ctl ibias vdd33 vdd12 0 fe_buffer
xcm outp outn vcm ctl ibias vdd12 0 cmfb
V33 vdd33 0 {vdd33}
V12 vdd12 0 {vdd}
Ibias vdd12 ibias 100u
Vd d 0 0
Vc c 0 0.6
Esp spd c d 0 2
Esn snd c d 0 -2
Vsp sp spd dc 0 ac 0.5
Vsn sn snd dc 0 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
Cwp outp 0 {cwire+ctrunk}
Cwn outn 0 {cwire+ctrunk}
Rlp outp lp {rlane}
Clp lp 0 {clane}
Rln outn ln {rlane}
Cln ln 0 {clane}
* the second copy: inputs at rest through the sources' 50 ohm, the same load, 1 mA differential into its outputs
xbuf2 inp2 inn2 outp2 outn2 vcm2 ctl2 ibias2 vdd33 vdd12 0 fe_buffer
xcm2 outp2 outn2 vcm2 ctl2 ibias2 vdd12 0 cmfb
Ibias2 vdd12 ibias2 100u
Rsp2 c inp2 50
Rsn2 c inn2 50
Cwp2 outp2 0 {cwire+ctrunk}
Cwn2 outn2 0 {cwire+ctrunk}
Rlp2 outp2 lp2 {rlane}
Clp2 lp2 0 {clane}
Rln2 outn2 ln2 {rlane}
Cln2 ln2 0 {clane}
Izp 0 outp2 dc 0 ac 1m
Izn 0 outn2 dc 0 ac -1m
.control
dc vd -0.2119 0.2119 0.0019
write buffer_dc.raw v(inp) v(inn) v(outp) v(outn)
ac dec 20 1meg 20g
write buffer_ac.raw v(inp) v(inn) v(outp) v(outn) v(outp2) v(outn2)
.endc
.end
