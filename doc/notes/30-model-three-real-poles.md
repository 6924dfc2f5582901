# The model's amplifier as three real poles did not follow the open loop

**What failed.** The first cut of the model bench fitted A(s) = a0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)(1 + s/p3)),
all real, to the open-loop AC run (the openloop bench's circuit at the read point, extracted core, typical; 10 Hz to
2 GHz). The fit missed by 0.91 dB and 7.9 deg rms (5.6 deg from 1 MHz to 500 MHz), more than the bench's own check
of 1 dB and 5 deg, so the bench stopped with no figure. Its step settled in 62.3 ns against the transistors' 57.8 ns
(+7.8%): inside the row, but from a fit that does not follow the amplifier. p2 and p3 came out equal (139 MHz each),
the fit's sign that it wanted a pair it could not make. Run: the model bench at typ on the circuits of commit 56f0fd5.

**Cause.** The measured phase passes -180 deg at about 480 MHz and falls some 50 dB a decade from 300 MHz to 1 GHz:
the output pole and the Rz pole 1/(Rz C1) meet and split into a complex pair (Razavi, Design of Analog CMOS
Integrated Circuits, chapter "Stability and Frequency Compensation": the third pole of the nulling-resistor
compensation). Two real poles can't ring like that.

**Fix.** The non-dominant pair is one quadratic, 1 + 2 zeta s/wn + s^2/wn^2, which holds two real poles too
(zeta >= 1). Fitted from 10 Hz to 1 GHz (where the loop gain is some 40 dB under 0 dB): 0.20 dB and 1.2 deg rms,
wn 369 MHz, zeta 0.46, z 848 MHz at typical, and the model's step 58.16 ns against 57.79 ns (+0.65%). The band
moves the figure little: 10 Hz to 2 GHz gives 58.58 ns, 10 Hz to 500 MHz 58.62 ns.
