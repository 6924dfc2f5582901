# The loop bench's spectra file name was read as a variable

**What failed.** Adding the loop gain's spectra to the loop bench for the datasheet's plot (`wrdata loop_$pt.txt`
inside its `foreach pt 0 20u` loop) voided the run: ngspice stopped with "pt.txt: no such variable" at typ
(`signoff sim signoff/reetia.toml loop --corner typ`, 2026-12-25, before commit 37e3ab6), and the phase_margin row
had no value.

**Cause.** ngspice's control language takes the whole `pt.txt` as the variable's name: a dot does not end it.

**Fix.** The bench writes loop_idle.txt and loop_read.txt by the loop's counter (`if n = 0`), with no variable in
the name; pm_deg and the other figures are unchanged (70.32 deg at typ).
