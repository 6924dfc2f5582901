# bias_phase_out read on the pin behind the load switch

**What failed.** With the range switches in, row bias_phase_out read -64.9 mV at slow_cold (at most 50 mV either
way), and both planted faults that it guards (replica_on_vbp, x_park_on_vxa) could no longer be caught
(`signoff run signoff/reetia.toml` on these circuits, extracted core).

**Cause.** The wake bench read the pin out, which is now behind the range's load switch. At slow_cold the
amplifier's output q is still moving at about 0.1 V/ns at the end of the bias phase, and the pin follows it through
the load switch and its 1 pF, 0.5 ns behind near 0.4 V (a wake bench run with q, the branch node and X saved): q
was at -16.7 mV and the pin at -65.2 mV, 0.5 ns before cc_en rose.

**Fix.** R13 asks where Cc's out plate meets the amplifier at its release, and that plate joins q, not the pin. So
the wake bench saves q, and out_pre_mv is q less 0.4 V. The pin's figure is still printed as out_pre_pin_mv. The
load switch stays at 8 / 16 um: the wake rows judge the pin, and they hold. bias_phase_out then reads -16.3 to
+19.8 mV over the corners. The planted fault replica_on_vbp, which the row caught at the pin at slow_cold, moves q by
+12 to +16 mV only and is a listed miss on signoff/pending again; x_park_on_vxa is still caught.
