# ngspice vlnggen reports success when Verilator fails

**What failed.** The first build of the sequencer's d_cosim library found neither of the SystemVerilog files that
the wrapper reetia_seq_cosim.v includes (Verilator searches the current directory, not the wrapper's), wrote no
library, and `ngspice vlnggen` still exited with status 0. A Makefile rule that trusted the exit status would
have left a stale library, or none, for the benches to load.

**Cause.** vlnggen is an ngspice script: on a Verilator error it runs `quit`, and ngspice exits 0.

**Fix.** The rule for build/cosim/reetia_seq_cosim.so passes `-I` with the rtl folder to Verilator (through
`ngspice vlnggen -- ...`), removes the old library first, and checks that the library exists afterwards; if not,
it prints vlnggen's log and exits 1.
