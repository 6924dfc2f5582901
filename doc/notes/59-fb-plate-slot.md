# A slot between the feedback caps' bottom plates

**What failed.** In reetia_fb's layout, Cf10's bottom plate (Metal5, iin) ended at x = 26.28 um and Cf20's began at
26.50 um, so the two plates stood 0.22 um apart along 18.5 um of Cf20's edge, joined by a 2 um bridge at y 44 to
46 um. Both plates are wider than 10 um. The slot broke M5.e (0.24 um beside a line wider than 0.39 um, run over
1 um) on both sides of the bridge, and M5.f (0.6 um where width and run pass 10 um) above it. signoff's DRC was
clean: the kit's deck, which it runs, measures M5.e and M5.f between two shapes, and plates joined by the bridge
are one shape.

**Cause.** Each cap's PCell draws its bottom plate 0.6 um around the MIM, and the caps were placed by their MIM
spacing (1.42 um between them, over MIM.b). Only the bridge was drawn between the plates. Nothing measured the
spacing beside wide metal within one shape.

**Fix.** Metal5 fills the slot along the whole of Cf20's left edge, so that the two plates are one plate on iin
(4 um2 more Metal5). tests/wide_line_space.py now measures M1.e to M5.f and TM2.bR within one shape as well as
between shapes. It runs on the four blocks in `make test`, and its Metal5 slot cases give their known answers. On
the layout of commit 10adec7 it found the three faults, at (26.39, 42.00) and (26.39, 52.25) um; on that of commit
14ce364, none. In the run of record (commit 14ce364, the README), signoff/reetia_fb.toml passes: DRC, LVS,
extraction, and a phase margin of 62.10 deg at fast_hot.
