# The layout build of a planted fault failed in CI

**What failed.** In the clean-clone CI run of commit fa984a3, signoff's faults check of signoff/reetia.toml built the
copy of the fault replica_on_vbp with `make layout` and the build stopped: the kit's PCell library raised
FileNotFoundError for /tmp/via_stack_code_pre.py while loading (its build log in
build/signoff/reetia/faults/replica_on_vbp/). A failed build is no catch, so the item erred. The run before it, on
commit 8d8f209, had built both copies.

**Cause.** The kit's PCell library (sg13g2_pycell_lib) preprocesses some PCell modules into a file of one fixed name
in the temp folder, loads it and deletes it. signoff builds the two faults that patch the layout at the same time, so
one build can delete the file that the other is about to load. Six parallel `make layout` runs in one tree did not
show it again: it depends on timing.

**Fix.** The layout script points Python's temp folder at a folder of its own, made with mkdtemp, while it loads the
kit's library, and removes it afterwards: the library asks tempfile for the folder, so each run's files are its own.
DRC, LVS and extraction of the core unchanged (`signoff run signoff/reetia_core.toml --only drc,lvs,pex`).
