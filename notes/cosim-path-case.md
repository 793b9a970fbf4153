# The read bench's sequencer path in a folder with capitals

**Seen.** `.ci/run` in a clone under a mktemp folder (/tmp/tmp.2F2Di4jdEz)
gave 48 wrong bits in the read bench at tt, with no fuse current and no DONE,
and the read bench hung at ss_cold and ff_hot. The log said
"/tmp/tmp.2f2di4jdez/main/build/efuse_seq.vvp: Unable to open input file".

**Cause.** read.tcl wrote the sequencer's absolute path into d_cosim's
sim_args, and ngspice lowercases the deck's strings, so a path with
capitals names no file. The earlier clean-clone runs were in folders with
lowercase names (/tmp/ci5, /tmp/ci7). signoff's own deck runs link the
program into the run folder under a lowercase name, which is why the read
bench passed while it was a deck.

**Fix.** read.tcl links build/efuse_seq.vvp into the run folder as
efuse_seq.vvp and gives d_cosim ./efuse_seq.vvp; it fails if read_rig.spice
names any other project path.
