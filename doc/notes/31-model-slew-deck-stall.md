# The model bench's slew run stalled at its first step

**What failed.** The model bench's large-step run (the openloop bench's circuit, inn stepped 0.3 V down) stopped at
0.1 ps: "Timestep too small ... trouble with node xdut.vbp", and the bench exited with no figure (typical, the
circuits of commit 56f0fd5).

**Cause.** The openloop bench closes the loop at DC through a 1 GH inductor and drives inn through a 1 F capacitor.
An AC analysis takes them as admittances and is happy; a transient integrates them, and their companion models at
sub-picosecond steps are far out of scale with the rest of the circuit.

**Fix.** The slew run holds inn at fbn's DC level through a 1 s low-pass (1 Mohm, 1 uF) and a unity buffer, and
steps it from there with a series source: the operating point is the closed loop's (the capacitor is open), and
over the run's 120 ns the low-pass does not move. The AC runs keep the openloop bench's inductor and capacitor.
