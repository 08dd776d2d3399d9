* phases_ideal: ideal phases for both lanes of th_lanes (not a block): lane A samples at 2 ns + 4k (phi1e
* falls, phi1eb rises), lane B 2 ns later; 25 ps edges. Shared by the lane bench and the model's tone
* runs (model/decks/lanetone.sp, model/decks/bufsw.sp). Nodes phia1 .. phib2b, vdd from the corner.
*   phi1e falls 2.000 ns (sampling instant), phi1 falls 2.075 ns, phi2 rises 2.150 ns,
*   phi2 falls 4.000 ns, phi1 and phi1e rise 4.100 ns
Va1e  phia1e  0 PULSE(0 {vdd} 0.1n 25p 25p 1.875n 4n)
Va1eb phia1eb 0 PULSE({vdd} 0 0.1n 25p 25p 1.875n 4n)
Va1   phia1   0 PULSE(0 {vdd} 0.1n 25p 25p 1.950n 4n)
Va1b  phia1b  0 PULSE({vdd} 0 0.1n 25p 25p 1.950n 4n)
Va2   phia2   0 PULSE(0 {vdd} 2.15n 25p 25p 1.825n 4n)
Va2b  phia2b  0 PULSE({vdd} 0 2.15n 25p 25p 1.825n 4n)
* lane B: the same on the other clock edge (2 ns later)
Vb1e  phib1e  0 PULSE(0 {vdd} 2.1n 25p 25p 1.875n 4n)
Vb1eb phib1eb 0 PULSE({vdd} 0 2.1n 25p 25p 1.875n 4n)
Vb1   phib1   0 PULSE(0 {vdd} 2.1n 25p 25p 1.950n 4n)
Vb1b  phib1b  0 PULSE({vdd} 0 2.1n 25p 25p 1.950n 4n)
Vb2   phib2   0 PULSE(0 {vdd} 4.15n 25p 25p 1.825n 4n)
Vb2b  phib2b  0 PULSE({vdd} 0 4.15n 25p 25p 1.825n 4n)
