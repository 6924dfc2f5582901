# A reading column beside a neighbour that wakes

**What failed.** On the neighbour bench, two columns on one bias block, park, vcm and vpc, the reading column left its
0.1% band each time its neighbour changed state: 0.742 to 1.175% of its step at the neighbour's wake and 0.266 to
0.348% at its entry, out of the band for 38 to 40 ns after the wake (rows reader_wake and reader_entry, the run of
record of commit a819cfa).

**Cause.** What the columns share moves. At the neighbour's wake vcm jumps 7.4 to 15.0 mV through the bench's
100 ohm, as 0.044 to 0.050 pC of M2's gate charge follows the waking column's common source when its tail switches,
and the reader's non-inverting input takes that step. vbp moves 1.2 to 2.7 mV as the waking column releases its
sources' line, and the reader's own sources follow vbp. These are the design review's R30 and R31, seen here on the
extracted blocks.

**Fix.** Not built yet: the rows stand on signoff/pending until the shared lines are quiet, that is until each column
event moves no more than about 5 fC through vcm (M2's gate held on vpc until Cc's release, or a dummy that cancels
its charge) and vbp's fast excursion at a reading column stays under about 0.3 mV an event.
