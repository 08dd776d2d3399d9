* clkgen: non-overlapping two-phase clock generator with an early phase, one per lane (ullage-track)
* Lane A: ck = clkp, ckb = clkn; lane B: ck = clkn, ckb = clkp. ck, ckb: complementary 0/1.2 V, 250 MHz.
* Track while ck is low (phi1, phi1e high); hold while ck is high (phi2 high).
* The sampling instant is phi1eb's rise (review of the plan for extraction, D1): the lanes' top-plate
* switches (boost_sw, ck = phi1e, ckb = phi1eb) turn off when phi1eb rises, which drops their boost
* capacitor (XMcb1) and pulls their gate down (XMdn); phi1e's fall changes nothing there. So the
* phi1eb driver is the sharp, matched one, two stages from ck (ck -> ze -> phi1eb, no gate of any
* other phase in the path); phi1e, the light line (8 um of gate a lane against phi1eb's 67 um), is
* its mirror from ckb, non-critical: it falls 4-7 ps after phi1eb rises (bench clk, ff_hot and tt),
* and its path's mismatch moved the sampling instant by about 0.1 ps (design note
* clkgen-sampling-edge).
* At ck rising:  phi1eb rises (the sampling edge), phi1e falls; phi1 falls and phi1b rises later
*                (ck -> z -> a1 -> phi1, y -> c1 -> phi1b: the bottom-plate switches open after the
*                top-plate switches); phi2 rises an RC after c1 has fallen.
* At ck falling: phi2 falls (ckb -> nMOS of the phi2 NOR, one stage), then phi1 and phi1b (gated by
*                phi2 and phi2b): the bottom-plate switches close only after the hold switches opened.
*                phi1e and phi1eb, which only close the top-plate switches to vcm, follow ck at once:
*                the top switch's booster adds about 250 ps (tt) before its gate reaches vcm + Vth,
*                and waiting for phi2 as well cost the track window 1.5 ns at ss_hot (bench clk).
* Non-overlap (phi1 fall to phi2 rise) = poly-resistor RC + (phi2 NOR delay - phi1 driver delay): the two
* gate delays scale alike over the corners and mostly cancel, the RC (rppd into gate capacitance) moves
* little, so the window spreads about 1.5 x from ff_hot to ss_cold instead of the 1.9 x of a gate chain.
* Each complement is made by a mirror path of the same depth (a pMOS edge where its phase has an nMOS
* edge, and the other way round), so its edges land next to its phase's, not one stage later.
* Devices: sg13_lv_nmos / sg13_lv_pmos, L = 0.13 um (fastest, clock path), bulks at vss / vdd12.
* Sizes from the delay table sizing/tables/delay_lv_inv.csv (python3 -m sizing.delay): "table Wn X,
* C fF" cites the row (inverter of nMOS Wn, pMOS 2 Wn) that set the size.
* Loads: th_lanes a lane, about 1.5 fF a um of gate, plus 20 fF of wire to the lane (bench clk):
*   phi1eb 67 um (two boost_sw ckb: XMcbp1, XMcb1, XMd1p/n, XMdn), about 120 fF
*   phi1e   8 um (two boost_sw ck: XMx1, XMpx), about 30 fF
*   phi1   40 um (four bootstrap_sw ck: XMcbs, XMx1, XMpx), about 80 fF
*   phi1b  80 um (four bootstrap_sw ckb: XMcb, XMdn), about 140 fF
*   phi2    8 um and phi2b 67 um (two hold boost_sw), as phi1e and phi1eb
* The matched drivers of the sampling edge (XMzen, XMebp) are separate instances in each lane's
* clkgen, never m copies (copies made with m share one mismatch draw).
.subckt clkgen ck ckb phi1 phi1b phi1e phi1eb phi2 phi2b vdd12 vss

* ---- sampling edge: phi1eb = ck through two inverters (ze = NOT ck)
* XMzen1-6: 6 x 2 um = 12 um. Sampling, first stage: ze falls into the ~100 fF of XMebp/XMebn gates (table Wn 12
* into 100 fF, about 25 ps tt). Matched between lanes, and drawn as six devices: the kit draws one
* mismatch sample a device, and its channel-length term (2 nm on 0.13 um, whatever the width) is
* the largest; a single 12 um device put about 1 ps of sigma on each lane (bench skew, tt; design
* note clkgen-sampling-edge). Six independent devices average it by sqrt(6), as six fingers do.
XMzen1 ze ck vss vss sg13_lv_nmos w=2u l=0.13u
XMzen2 ze ck vss vss sg13_lv_nmos w=2u l=0.13u
XMzen3 ze ck vss vss sg13_lv_nmos w=2u l=0.13u
XMzen4 ze ck vss vss sg13_lv_nmos w=2u l=0.13u
XMzen5 ze ck vss vss sg13_lv_nmos w=2u l=0.13u
XMzen6 ze ck vss vss sg13_lv_nmos w=2u l=0.13u
XMzep ze ck vdd12 vdd12 sg13_lv_pmos w=16u l=0.13u   $ ze rise starts track (phi1eb fall): not the sampling edge, but the track window's; pMOS 1.3 x nMOS
* XMebp1-16: 16 x 4 um = 64 um. The sampling edge driver: phi1eb is about 250 fF to a pMOS edge (the lane
* line, 67 um of gate, and 20 fF of wire). Drawn as one finger, 40 um took 49 ps 20-80 % and 64 um
* 45 ps (bench clk, tt): the kit's pMOS gives 62 uA/um as a 64 um finger against 177 uA/um as 4 um
* fingers (VSD 0.7 V, tt; design note finger-width). As sixteen 4 um devices: 21 ps tt, 17 ps ff_hot.
* Matched between lanes, and sixteen devices for the same reason as XMzen.
XMebp1 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp2 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp3 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp4 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp5 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp6 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp7 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp8 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp9 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp10 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp11 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp12 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp13 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp14 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp15 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebp16 phi1eb ze vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
XMebn phi1eb ze vss vss sg13_lv_nmos w=12u l=0.13u   $ phi1eb fall closes the top switches at track start (track window): table Wn 12 into 120 fF, tf about 40 ps tt

* ---- early phase phi1e = ckb through two inverters (ye = NOT ckb): mirror of phi1eb, light line
XMyep ye ckb vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u   $ ye rises at ck rising into the ~12 um of the phi1e driver
XMyen ye ckb vss vss sg13_lv_nmos w=3u l=0.13u       $ ye falls at track start (phi1e rise): half the pMOS
XMen phi1e ye vss vss sg13_lv_nmos w=4u l=0.13u      $ phi1e fall: table Wn 4 into 30 fF, tf about 25 ps tt; not the sampling edge (D1), only x of the booster to VDD
XMep phi1e ye vdd12 vdd12 sg13_lv_pmos w=8u l=0.13u  $ phi1e rise at track start: table Wn 4 (pMOS 8) into 30 fF

* ---- y = NAND(ckb, phi2b): the phi1b path's interlock (c1 rises, phi1b falls, only once phi2b is high)
XMyp1 y ckb vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u    $ y rises at ck rising into c1's inverter (~7 um), starts phi1b's rise
XMyp2 y phi2b vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u  $ phi2b only holds y high in hold; small to keep y light
XMyn1 y phi2b ny vss sg13_lv_nmos w=4u l=0.13u       $ track start: phi2b arrives last, so it sits at the output
XMyn2 ny ckb vss vss sg13_lv_nmos w=4u l=0.13u       $ stack of two at 4 um each

* ---- z = NOR(ck, phi2): the phi1 path's interlock (a1 falls, phi1 rises, only once phi2 is low)
XMzn1 z ck vss vss sg13_lv_nmos w=3u l=0.13u         $ z falls at ck rising into a1's inverter (~6 um), starts phi1's fall
XMzn2 z phi2 vss vss sg13_lv_nmos w=1u l=0.13u       $ phi2 only holds z low in hold
XMzp1 z phi2 nz vdd12 sg13_lv_pmos w=8u l=0.13u      $ track start: phi2 arrives last, at the output
XMzp2 nz ck vdd12 vdd12 sg13_lv_pmos w=8u l=0.13u    $ series pair of 8 um

* ---- phi1 = z through two inversions: phi1 falls after phi1eb has risen (bottom switches open after
*      the top switches); phi1 rises after z, i.e. after phi2 has fallen
XMa1n a1 z vss vss sg13_lv_nmos w=3u l=0.13u         $ a1 falls at track start (phi1 rise, bottom switches close): 3 um
XMa1p a1 z vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u     $ delay stage, its rising edge sets phi1's fall behind phi1eb's rise
XM1n phi1 a1 vss vss sg13_lv_nmos w=8u l=0.13u       $ phi1 driver: table Wn 8 into 80 fF, tf about 26 ps tt; the sharp phi1 edge keeps the phi1 -> phi2 non-overlap from spreading over corners
XM1p phi1 a1 vdd12 vdd12 sg13_lv_pmos w=16u l=0.13u  $ pMOS 2 x nMOS: phi1 rise and fall alike

* ---- phi1b = y through two inversions: mirror of the phi1 path
XMc1n c1 y vss vss sg13_lv_nmos w=2.6u l=0.13u       $ twin of XMa1p's edge
XMc1p c1 y vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u     $ c1 rises at track start (phi1b fall, bottom switches close)
XM1bn phi1b c1 vss vss sg13_lv_nmos w=12u l=0.13u    $ phi1b fall at track start: releases the bottom switches' gate pull-down; table Wn 12 into 140 fF
XM1bp phi1b c1 vdd12 vdd12 sg13_lv_pmos w=16u l=0.13u $ phi1b rise opens the bottom switches after the top ones; its input c1 also starts the phi2 RC (XRw)

* ---- phi2 = NOR(ckb, c1d), c1d = c1 through an RC: rises once the phi1b chain has switched (c1 low)
XRw c1 c1d vss rppd w=0.5u l=4.6u                   $ non-overlap RC: 2.48 kOhm (typ) into the ~13 um of NOR gate at c1d
XMwp2 nw ckb vdd12 vdd12 sg13_lv_pmos w=12u l=0.13u $ NOR pull-up stack: table Wn 3 (pMOS 6) into 30 fF, doubled for the series pair; ckb is low before c1d falls, so it sits at vdd12
XMwp1 phi2 c1d nw vdd12 sg13_lv_pmos w=12u l=0.13u  $ c1d arrives last, at the output; its delay matches the phi1 driver's, which it cancels in the non-overlap
XMwn1 phi2 ckb vss vss sg13_lv_nmos w=3u l=0.13u    $ phi2 falls first at ck falling: table Wn 3 into 30 fF
XMwn2 phi2 c1d vss vss sg13_lv_nmos w=1u l=0.13u    $ only holds phi2 low in track

* ---- phi2b = NAND(ck, a1d), a1d = a1 through an RC: mirror of the phi2 path, on the heavy line
XRv a1 a1d vss rppd w=0.5u l=4.6u                   $ twin of XRw
XMvn1 phi2b a1d nv vss sg13_lv_nmos w=8u l=0.13u    $ a1d arrives last, at the output; phi2b's fall closes the hold switches with phi2's rise: stack of 8 um into 120 fF
XMvn2 nv ck vss vss sg13_lv_nmos w=8u l=0.13u       $ stack twin of XMvn1
XMvp1 phi2b ck vdd12 vdd12 sg13_lv_pmos w=16u l=0.13u $ phi2b rises first at ck falling and opens the hold switches (their gate pull-down): table Wn 8 (pMOS 16) into 120 fF
XMvp2 phi2b a1d vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u $ only holds phi2b high in track
.ends clkgen
