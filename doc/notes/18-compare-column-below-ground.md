# The comparison bench's column pulled the plain circuit below ground

**What failed.** The first run of the compare bench (reetia beside reetia_plain, the usual power-down; `signoff sim
signoff/reetia.toml compare --corner typ`, 2026-12-25, before commit 37e3ab6) gave the plain circuit's out at -0.55 V
for its first microsecond after en, and a wake-up of 1385 ns.

**Cause.** The bench's column was the wake bench's ideal current sink. With the hold block the column node is held
at vcm from the first clock edge, but the plain circuit has no amplifier running until its bias line has come back
down from vdd, so the ideal sink pulled its column node, and out through Rf, down until the junctions to the
substrate stopped them. A transistor sink loses its current as its node nears ground.

**Fix.** Both columns of the compare bench are the same sink with a compliance, I tanh(v / 50 mV) (a factor of 1 to
within 1e-6 at vcm, so reetia's figure is the wake bench's: 76.99 against 77.01 ns at typ). The plain circuit's out
now stays near ground until its bias returns; its wake-up is 1372 ns at typ (the run of record).
