* clkgen: non-overlapping two-phase clock generator with an early phase, one per lane (ullage-track)
* Lane A: ck = clkp, ckb = clkn; lane B: ck = clkn, ckb = clkp. ck, ckb: complementary 0/1.2 V, 250 MHz.
* Track while ck is low (phi1, phi1e high); hold while ck is high (phi2 high).
* The sampling instant is phi1eb's rise (review of the plan for extraction, D1): the lanes' top-plate
* switches (boost_sw, ck = phi1e, ckb = phi1eb) turn off when phi1eb rises, which drops their boost
* capacitor (XMcb1) and pulls their gate down (XMdn); phi1e's fall changes nothing there. So the
* phi1eb driver is the sharp, matched one, two stages from ck (ck -> ze -> phi1eb, no gate of any
* other phase in the path); phi1e, the light line (18 um of gate a lane against phi1eb's 73 um), is
* its mirror from ckb, non-critical: it falls 1-2 ps after phi1eb rises (bench clk, ff_hot and tt),
* and its path's mismatch moved the sampling instant by about 0.1 ps (design note
* clkgen-sampling-edge).
* At ck rising:  phi1eb rises (the sampling edge), phi1e falls; phi1 falls and phi1b rises later
*                (ck -> z -> a1 -> phi1, y -> c1 -> phi1b: the bottom-plate switches open after the
*                top-plate switches); phi2 rises an RC after phi1 itself has fallen, phi2b falls an
*                RC after phi1b itself has risen (each hold phase waits for the bottom phase it follows).
* At ck falling: phi2 falls (ckb -> nMOS of the phi2 NOR, one stage), then phi1 and phi1b (gated by
*                phi2 and phi2b): the bottom-plate switches close only after the hold switches opened.
*                phi1e and phi1eb, which only close the top-plate switches to vcm, follow ck at once:
*                the top switch's booster adds about 250 ps (tt) before its gate reaches vcm + Vth,
*                and waiting for phi2 as well cost the track window 1.5 ns at ss_hot (bench clk).
* Non-overlap (phi1 fall to phi2 rise) = the RC from phi1 to the phi2 NOR's gate + the NOR's rise: the
* RC (rppd into the NOR's gate capacitance) moves little over the corners, the NOR's rise scales as a
* gate does. Taken from phi1 itself (not from inside the phi1b chain, as first drawn), the window
* follows the extracted phi1 line's own edge. Without the resistor it spread 2.0 x from ff_hot to
* ss_cold (30-60 ps); with 280 ohm, 1.6 x: 55.3 / 70.0 / 89.7 / 90.8 ps at ff_hot / tt / ss_hot /
* ss_cold against the window of 50-100 (bench clk on the extracted lanes, 2026-12-20).
* Each complement is made by a mirror path of the same depth (a pMOS edge where its phase has an nMOS
* edge, and the other way round), so its edges land next to its phase's, not one stage later.
* Devices: sg13_lv_nmos / sg13_lv_pmos, L = 0.13 um (fastest, clock path), bulks at vss / vdd12.
* Sizes: first from the delay table sizing/tables/delay_lv_inv.csv (python3 -m sizing.delay) for the
* loads that were assumed before the lanes were drawn ("table Wn X, C fF" cites that row), then scaled
* for the drawn lanes' extracted loads (review of the first chain, C6; design note
* clkgen-extracted-loads): each driver by its line's load ratio, each pre-driver with its driver.
* Every device over 5 um is drawn in fingers of about 4 um (ng): the kit's pMOS gives 62 uA/um as a
* 64 um finger against 177 uA/um as 4 um fingers (design note finger-width); the first cut's single
* wide fingers left the phi2 NOR's rise 160 ps long at tt on the extracted line.
* Loads a lane: gate (about 1.5 fF a um), the wire inside th_lanes (its extraction, layout/th_lanes.py),
* and 20 fF of wire between clkgen and the lane (ullage_top's estimate):
*   phi1eb 73 um + 83 fF + 20 fF (two boost_sw ckb: XMcbp1, XMcb1, XMd1p/n, XMdn)
*   phi1e  18 um + 72 fF + 20 fF (two boost_sw ck: XMx1, XMpx)
*   phi1   60 um + 109 fF + 20 fF (four bootstrap_sw ck: XMcbs, XMx1, XMpx), and the phi2 NOR through XRw
*   phi1b  80 um + 92 fF + 20 fF (four bootstrap_sw ckb: XMcb, XMdn), and the phi2b NAND through XRv
*   phi2   18 um + 81 fF + 20 fF and phi2b 73 um + 87 fF + 20 fF (two hold boost_sw)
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
XMzep ze ck vdd12 vdd12 sg13_lv_pmos w=16u l=0.13u ng=4   $ ze rise starts track (phi1eb fall): not the sampling edge, but the track window's; pMOS 1.3 x nMOS
* XMebp1-16: 16 x 4 um = 64 um. The sampling edge driver: phi1eb is about 220 fF to a pMOS edge (73 um
* of gate, the lanes' 83 fF of wire and 20 fF between the blocks). Drawn as one finger, 64 um was slow:
* the kit's pMOS gives 62 uA/um as a 64 um finger against 177 uA/um as 4 um fingers (VSD 0.7 V, tt;
* design note finger-width). As sixteen 4 um devices: 27 ps tt, 21 ps ff_hot (0.24 to 0.96 V, bench clk).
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
XMebn phi1eb ze vss vss sg13_lv_nmos w=12u l=0.13u ng=3   $ phi1eb fall closes the top switches at track start (track window): table Wn 12 into 120 fF, tf about 40 ps tt

* ---- early phase phi1e = ckb through two inverters (ye = NOT ckb): mirror of phi1eb, light line
XMyep ye ckb vdd12 vdd12 sg13_lv_pmos w=17u l=0.13u ng=4   $ ye rises at ck rising into the 33 um of the phi1e driver
XMyen ye ckb vss vss sg13_lv_nmos w=8.4u l=0.13u ng=2       $ ye falls at track start (phi1e rise): half the pMOS
XMen phi1e ye vss vss sg13_lv_nmos w=11u l=0.13u ng=3      $ phi1e fall: table Wn 4 into 30 fF, scaled 2.8 x for the 130 fF line; not the sampling edge (D1), only x of the booster to VDD
XMep phi1e ye vdd12 vdd12 sg13_lv_pmos w=22u l=0.13u ng=6  $ phi1e rise at track start (the top switches' booster): pMOS 2 x nMOS

* ---- y = NAND(ckb, phi2b): the phi1b path's interlock (c1 rises, phi1b falls, only once phi2b is high)
XMyp1 y ckb vdd12 vdd12 sg13_lv_pmos w=10.4u l=0.13u ng=3    $ y rises at ck rising into c1's inverter (22 um), starts phi1b's rise
XMyp2 y phi2b vdd12 vdd12 sg13_lv_pmos w=5.2u l=0.13u  $ phi2b only holds y high in hold; small to keep y light
XMyn1 y phi2b ny vss sg13_lv_nmos w=10.4u l=0.13u ng=3       $ track start: phi2b arrives last, so it sits at the output
XMyn2 ny ckb vss vss sg13_lv_nmos w=10.4u l=0.13u ng=3       $ stack of two, as wide as the pull-up

* ---- z = NOR(ck, phi2): the phi1 path's interlock (a1 falls, phi1 rises, only once phi2 is low)
XMzn1 z ck vss vss sg13_lv_nmos w=7.5u l=0.13u ng=2         $ z falls at ck rising into a1's inverter (18 um), starts phi1's fall
XMzn2 z phi2 vss vss sg13_lv_nmos w=2.5u l=0.13u       $ phi2 only holds z low in hold
XMzp1 z phi2 nz vdd12 sg13_lv_pmos w=20u l=0.13u ng=5      $ track start: phi2 arrives last, at the output
XMzp2 nz ck vdd12 vdd12 sg13_lv_pmos w=20u l=0.13u ng=5    $ series pair, each 2.5 x the first cut's 8 um

* ---- phi1 = z through two inversions: phi1 falls after phi1eb has risen (bottom switches open after
*      the top switches); phi1 rises after z, i.e. after phi2 has fallen
XMa1n a1 z vss vss sg13_lv_nmos w=7.5u l=0.13u ng=2         $ a1 falls at track start (phi1 rise, bottom switches close): into the 60 um phi1 driver
XMa1p a1 z vdd12 vdd12 sg13_lv_pmos w=10u l=0.13u ng=2     $ delay stage, its rising edge sets phi1's fall behind phi1eb's rise
XM1n phi1 a1 vss vss sg13_lv_nmos w=20u l=0.13u ng=5       $ phi1 driver: table Wn 8 into 80 fF, 2.5 x for the extracted line (about 260 fF with the NOR behind XRw)
XM1p phi1 a1 vdd12 vdd12 sg13_lv_pmos w=40u l=0.13u ng=10  $ pMOS 2 x nMOS: phi1 rise and fall alike

* ---- phi1b = y through two inversions: mirror of the phi1 path
XMc1n c1 y vss vss sg13_lv_nmos w=6.7u l=0.13u ng=2       $ twin of XMa1p's edge
XMc1p c1 y vdd12 vdd12 sg13_lv_pmos w=15.6u l=0.13u ng=4     $ c1 rises at track start (phi1b fall, bottom switches close)
XM1bn phi1b c1 vss vss sg13_lv_nmos w=22u l=0.13u ng=6    $ phi1b fall at track start: releases the bottom switches' gate pull-down; table Wn 12 into 140 fF
XM1bp phi1b c1 vdd12 vdd12 sg13_lv_pmos w=29u l=0.13u ng=7 $ phi1b rise opens the bottom switches after the top ones, and starts the phi2b RC (XRv)

* ---- phi2 = NOR(ckb, p1d), p1d = phi1 through an RC: rises once phi1 has fallen
XRw phi1 p1d vss rppd w=1u l=0.8u                    $ the non-overlap RC: about 280 ohm (2 x 35 ohm of heads + 0.8 square) into the NOR's 76 um of gate
XMwp2 nw ckb vdd12 vdd12 sg13_lv_pmos w=72u l=0.13u ng=18 $ NOR pull-up stack into phi2's 170 fF line; ckb is low before p1d falls, so it sits at vdd12
XMwp1 phi2 p1d nw vdd12 sg13_lv_pmos w=72u l=0.13u ng=18  $ p1d arrives last, at the output: phi2 rises only once phi1 is down
XMwn1 phi2 ckb vss vss sg13_lv_nmos w=13u l=0.13u ng=3    $ phi2 falls first at ck falling (track start: z and then phi1 wait for it)
XMwn2 phi2 p1d vss vss sg13_lv_nmos w=4.3u l=0.13u    $ only holds phi2 low in track

* ---- phi2b = NAND(ck, p1bd), p1bd = phi1b through an RC: mirror of the phi2 path, on the heavy line
XRv phi1b p1bd vss rppd w=1u l=0.8u                  $ twin of XRw
XMvn1 phi2b p1bd nv vss sg13_lv_nmos w=15u l=0.13u ng=4    $ p1bd arrives last, at the output; phi2b's fall closes the hold switches with phi2's rise
XMvn2 nv ck vss vss sg13_lv_nmos w=15u l=0.13u ng=4       $ stack twin of XMvn1
XMvp1 phi2b ck vdd12 vdd12 sg13_lv_pmos w=29u l=0.13u ng=7 $ phi2b rises first at ck falling and opens the hold switches (their gate pull-down)
XMvp2 phi2b p1bd vdd12 vdd12 sg13_lv_pmos w=3.7u l=0.13u $ only holds phi2b high in track
.ends clkgen
