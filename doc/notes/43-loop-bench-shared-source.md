# The loop bench read 86 deg through a shared 100 ohm

**What failed.** Once every bench fed vcm and vpc through 100 ohm, the loop bench at fast_hot read a phase margin of
85.7 deg at a crossover of 57.7 MHz (`signoff sim signoff/reetia.toml loop --corner fast_hot`), against 62.2 deg at
33 MHz before; no circuit had changed that much.

**Cause.** The bench holds two copies of the loop, one for each of Tian's injections, and both hung on one vcm node
behind one 100 ohm. The voltage injection's copy moved that node through M2's gate capacitance, and the current
injection's copy amplified it as input: the two runs no longer saw the same loop. With the resistors at 1 mohm the
same deck read 62.2 deg at 32.7 MHz.

**Fix.** Each copy has its own 0.4 V source for vcm and vpc, each through its own 100 ohm, as one circuit has in
every other bench: 62.0 deg at 32.7 MHz at fast_hot (the same command, with the pair's well junction added).
