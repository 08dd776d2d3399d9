* clkgen: non-overlapping two-phase clock generator with an early phase, one per lane (ullage-track)
* Lane A: ck = clkp, ckb = clkn; lane B: ck = clkn, ckb = clkp. ck, ckb: complementary 0/1.2 V, 250 MHz.
* Track while ck is low (phi1, phi1e high); hold while ck is high (phi2 high).
* At ck rising:  phi1e falls (sampling instant: ckb -> pMOS pull-up of y -> nMOS of the phi1e driver,
*                two stages), phi1 falls later (ck -> z -> a1 -> phi1, three stages, the middle one weak),
*                phi2 rises an RC after c1 (the input of the phi1b driver) has fallen.
* At ck falling: phi2 falls (ckb -> nMOS of the phi2 NOR, one stage), then phi1e and phi1 rise (gated by phi2b).
* Non-overlap (phi1 fall to phi2 rise) = poly-resistor RC + (phi2 NOR delay - phi1 driver delay): the two
* gate delays scale alike over the corners and mostly cancel, the RC (rppd into gate capacitance) moves
* little, so the window spreads about 1.5 x from ff_hot to ss_cold instead of the 1.9 x of a gate chain.
* Each complement is made by a mirror path of the same depth (a pMOS edge where its phase has an nMOS
* edge, and the other way round), so its edges land next to its phase's, not one stage later.
* Devices: sg13_lv_nmos / sg13_lv_pmos, L = 0.13 um (fastest, clock path), bulks at vss / vdd12.
* Sizes from the delay table sizing/tables/delay_lv_inv.csv (python3 -m sizing.delay): "table Wn X,
* C fF" cites the row (inverter of nMOS Wn, pMOS 2 Wn) that set the size.
* Loads assumed until the lane exists: phi1, phi1b, phi1e, phi1eb 60 fF each; phi2, phi2b 30 fF each.
.subckt clkgen ck ckb phi1 phi1b phi1e phi1eb phi2 phi2b vdd12 vss

* ---- early phase phi1e = NOT y, y = NAND(ckb, phi2b): the sampling edge
XMyp1 y ckb vdd12 vdd12 sg13_lv_pmos w=8u l=0.13u    $ sampling pull-up, alone: like table Wn 4 into the ~35 fF of the phi1e driver and XMc1n/p, tplh about 30 ps tt
XMyp2 y phi2b vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u  $ phi2b only holds y high in hold; small to keep y light
XMyn1 y phi2b ny vss sg13_lv_nmos w=4u l=0.13u       $ track start: phi2b arrives last, so it sits at the output
XMyn2 ny ckb vss vss sg13_lv_nmos w=4u l=0.13u       $ stack of two at 4 um each: y falls in about 40 ps, not critical
XMen phi1e y vss vss sg13_lv_nmos w=8u l=0.13u       $ sampling edge driver: table Wn 8 into 60 fF, tf about 22 ps tt, 28 ps ss_cold; matched between lanes (separate identical instance per lane)
XMep phi1e y vdd12 vdd12 sg13_lv_pmos w=8u l=0.13u   $ phi1e rise (track start) is not critical: half the table's pMOS, halves the load on y

* ---- early complement phi1eb = NOT z, z = NOR(ck, phi2): mirror path (nMOS then pMOS edge)
XMzn1 z ck vss vss sg13_lv_nmos w=5u l=0.13u         $ pull-down alone at ck rising: the nMOS twin of XMyp1 (pMOS 8 um), a little more for the heavier z
XMzn2 z phi2 vss vss sg13_lv_nmos w=1u l=0.13u       $ phi2 only holds z low in hold
XMzp1 z phi2 nz vdd12 sg13_lv_pmos w=8u l=0.13u      $ track start: phi2 arrives last, at the output
XMzp2 nz ck vdd12 vdd12 sg13_lv_pmos w=8u l=0.13u    $ series pair of 8 um: z rises like y falls
XMebp phi1eb z vdd12 vdd12 sg13_lv_pmos w=16u l=0.13u $ rising with phi1e's fall: table Wn 8 (pMOS 16) into 60 fF, tr about 25 ps tt
XMebn phi1eb z vss vss sg13_lv_nmos w=4u l=0.13u     $ falling edge at track start not critical: half the table's nMOS

* ---- phi1 = z through two inversions: z falls at ck rising with y, so phi1 falls two stages after
*      phi1e's one (phi1 falls 50-100 ps after phi1e); phi1 rises after z, i.e. after phi2 has fallen
XMa1n a1 z vss vss sg13_lv_nmos w=1.8u l=0.13u         $ delay stage, deliberately weak: sets phi1 50-100 ps after phi1e (table Wn 2 into 48 fF about 70 ps tt); 1.8 um chosen by simulating 1.5-2.2 um at tt/ss_cold/ff_hot (bench clk)
XMa1p a1 z vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u       $ this edge, rising, sets phi1's fall; 4 um (was 3.6) offsets the phi2b RC on a1: bench clk phi1 after phi1e 54.6 (ff_hot) to 93.8 ps (ss_hot)
XM1n phi1 a1 vss vss sg13_lv_nmos w=8u l=0.13u       $ phi1 driver: table Wn 8 into 60 fF, tf about 22 ps tt; the sharp phi1 edge keeps the phi1 -> phi2 non-overlap from spreading over corners
XM1p phi1 a1 vdd12 vdd12 sg13_lv_pmos w=16u l=0.13u   $ pMOS 2 x nMOS: phi1 rise and fall alike

* ---- phi1b = y through two inversions: mirror of the phi1 path
XMc1n c1 y vss vss sg13_lv_nmos w=2.6u l=0.13u        $ twin of XMa1p's edge; 2.6 um (was 2.25) for the phi2 RC and NOR on c1: phi1b rise within 3.4 ps of phi1 fall (bench clk, four corners)
XMc1p c1 y vdd12 vdd12 sg13_lv_pmos w=3.6u l=0.13u     $ c1 rises at track start, not timed: left at 3.6 um
XM1bn phi1b c1 vss vss sg13_lv_nmos w=8u l=0.13u     $ phi1b driver: same as XM1n
XM1bp phi1b c1 vdd12 vdd12 sg13_lv_pmos w=16u l=0.13u $ pMOS 2 x nMOS; its input c1 also starts the phi2 RC (XRw)

* ---- phi2 = NOR(ckb, c1d), c1d = c1 through an RC: rises once the phi1b chain has switched (c1 low)
XRw c1 c1d vss rppd w=0.5u l=4.6u                   $ non-overlap RC: 2.48 kOhm (typ) into the ~13 um of NOR gate at c1d, at 4 um c1 -> c1d took 32-35 ps at all four corners; 4.6 um puts the non-overlap at 59.6-88.5 ps (ff_hot..ss_cold); trials with XMa1p 3.6 um, XMc1n 2.25 um: 4 um 54-78 ps, 5 um 64-94 ps
XMwp2 nw ckb vdd12 vdd12 sg13_lv_pmos w=12u l=0.13u $ NOR pull-up stack: table Wn 3 (pMOS 6) into 30 fF, doubled for the series pair; ckb is low before c1d falls, so it sits at vdd12
XMwp1 phi2 c1d nw vdd12 sg13_lv_pmos w=12u l=0.13u  $ c1d arrives last, at the output; its delay matches the phi1 driver's, which it cancels in the non-overlap
XMwn1 phi2 ckb vss vss sg13_lv_nmos w=3u l=0.13u    $ phi2 falls first at ck falling: table Wn 3 into 30 fF
XMwn2 phi2 c1d vss vss sg13_lv_nmos w=1u l=0.13u    $ only holds phi2 low in track

* ---- phi2b = NAND(ck, a1d), a1d = a1 through an RC: mirror of the phi2 path
XRv a1 a1d vss rppd w=0.5u l=4.6u                   $ twin of XRw
XMvn1 phi2b a1d nv vss sg13_lv_nmos w=3u l=0.13u    $ a1d arrives last, at the output; 3 um puts phi2b's fall within 2.3 ps of phi2's rise (bench clk; 4 um: 8-16 ps early)
XMvn2 nv ck vss vss sg13_lv_nmos w=3u l=0.13u       $ stack twin of XMvn1
XMvp1 phi2b ck vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u $ phi2b rises first at ck falling: twin of XMwn1, pMOS 2 x nMOS
XMvp2 phi2b a1d vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u $ only holds phi2b high in track; a little above XMwn2 for the pMOS
.ends clkgen
