"""Sizing tables for ullage-track: gm/ID tables (sizing.gmid) and clock-path delay tables (sizing.delay),
both built from ngspice sweeps of the IHP SG13G2 models."""
