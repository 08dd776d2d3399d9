* clkgen: non-overlapping two-phase clock generator with an early phase, one per lane (ullage-track)
* Lane A: ck = clkp, ckb = clkn; lane B: ck = clkn, ckb = clkp. ck, ckb: complementary 0/1.2 V, 250 MHz.
* Track while ck is low (phi1, phi1e high); hold while ck is high (phi2 high).
* At ck rising:  phi1e falls (sampling instant: ckb -> pMOS pull-up of y -> nMOS of the phi1e driver,
*                two stages), phi1 falls later (ck -> z -> a1 -> phi1, three stages, the middle one weak),
*                phi2 rises after phi1b has risen.
* At ck falling: phi2 falls (ck -> w -> driver, two stages), then phi1e and phi1 rise (gated by phi2b).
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
XMa1p a1 z vdd12 vdd12 sg13_lv_pmos w=3.6u l=0.13u     $ pMOS 2 x nMOS as in the table (this edge, rising, sets phi1's fall)
XM1n phi1 a1 vss vss sg13_lv_nmos w=8u l=0.13u       $ phi1 driver: table Wn 8 into 60 fF, tf about 22 ps tt; the sharp phi1 edge keeps the phi1 -> phi2 non-overlap from spreading over corners
XM1p phi1 a1 vdd12 vdd12 sg13_lv_pmos w=16u l=0.13u   $ pMOS 2 x nMOS: phi1 rise and fall alike

* ---- phi1b = y through two inversions: mirror of the phi1 path
XMc1n c1 y vss vss sg13_lv_nmos w=2.25u l=0.13u         $ twin of XMa1n, 1.25 x wider: y rises about 5 ps after z falls, this puts phi1b's rise on phi1's fall
XMc1p c1 y vdd12 vdd12 sg13_lv_pmos w=3.6u l=0.13u     $ same as XMa1p
XM1bn phi1b c1 vss vss sg13_lv_nmos w=8u l=0.13u     $ phi1b driver: same as XM1n
XM1bp phi1b c1 vdd12 vdd12 sg13_lv_pmos w=16u l=0.13u $ pMOS 2 x nMOS (its rise, gating phi2, is the non-overlap's start)

* ---- phi2 = NOT w, w = NAND(ck, phi1b): rises only after phi1b has risen (phi1 fallen)
XMwp1 w ck vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u     $ phi2 falls first at ck falling: pull-up alone, like table Wn 2 into the phi2 driver's ~18 fF
XMwp2 w phi1b vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u  $ only holds w high in track
XMwn1 w phi1b nw vss sg13_lv_nmos w=4.5u l=0.13u       $ the non-overlap: phi1b arrives last, at the output; 4.5 um from simulating 3-6 um (5.5 um: 49.6 ps at ff_hot, 3 um: 113 ps at ss_cold)
XMwn2 nw ck vss vss sg13_lv_nmos w=4.5u l=0.13u        $ stack twin of XMwn1
XM2p phi2 w vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u    $ phi2 driver: table Wn 3 (pMOS 6) into 30 fF, about 33 ps tt
XM2n phi2 w vss vss sg13_lv_nmos w=3u l=0.13u        $ nMOS 3 um: phi2 falls first at ck falling, table Wn 3 into 30 fF

* ---- phi2b = NOT v, v = NOR(ckb, phi1): mirror of the phi2 path
XMvn1 v ckb vss vss sg13_lv_nmos w=2u l=0.13u        $ twin of XMwp1
XMvn2 v phi1 vss vss sg13_lv_nmos w=1u l=0.13u       $ twin of XMwp2
XMvp1 v phi1 nv vdd12 sg13_lv_pmos w=12u l=0.13u     $ phi1 arrives last; 12 um (2.7 x XMwn1): with 9 um phi2b fell 14 ps (tt) after phi2 rose
XMvp2 nv ckb vdd12 vdd12 sg13_lv_pmos w=12u l=0.13u  $ stack twin of XMvp1
XM2bn phi2b v vss vss sg13_lv_nmos w=3u l=0.13u      $ phi2b driver: twin of XM2n, table Wn 3 into 30 fF
XM2bp phi2b v vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u  $ pMOS 2 x nMOS
.ends clkgen
