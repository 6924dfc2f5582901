# The first netlist put the inverting input on the X side of the pair

**What failed.** The first openloop run of the core at typical gave a "gain" of -68 dB and no unity-gain frequency:
the loop had latched with the output at a rail.

**Cause.** With a PMOS pair and an NMOS mirror load, the device on the mirror's diode side (M1, drain on Y) is the
inverting input of the two-stage amplifier: inn up, I1 down, the mirrored current down, X up, out down. The first
netlist put inn on M2 (the X side), so the feedback through Rf was positive. (The architecture's block table says
"M2 gate" where it sums the capacitance at iin; it means the input transistor on that node.)

**Fix.** inn drives M1 on the diode side, inp (vcm) drives M2 on the X side; the core's comment says why. With that,
the loop bench (Tian's injection) on the first cut printed a phase margin of 65.5 deg at typical (`signoff sim
signoff/reetia.toml loop --corner typ`); the figure of record is in the README's results.
