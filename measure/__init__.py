"""Measurements of the ullage-track benches.

raw       ngspice raw files (binary or ascii, real or complex), checked for truncation and garbling
spectrum  coherent-sampling SFDR of held samples, and the choice of a coherent bin
loop      phase margin, unity-gain frequency and DC gain of an AC loop gain; CLI for the cmfb bench
ratings   device-rating check (invariant 3) of a transient with every node saved; CLI for the soa bench
startup   start-up from power-up: bias levels at the clock's start and a held sample after it; CLI for the ramp bench
"""
