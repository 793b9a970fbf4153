* ------------------------------------------------------------
* reset_pins.spice   the sequencer's reset state on the rig's pin drivers
* ------------------------------------------------------------
* EN or PORN low: every select, BEN, the tap selects and LCLK low, DIS and
* DISR high. For decks that run the rig without the sequencer.
vdis  pdis  0 {vdd}
vdisr pdisr 0 {vdd}
vs0   ps0   0 0
vs1   ps1   0 0
vs2   ps2   0 0
vs3   ps3   0 0
vs4   ps4   0 0
vs5   ps5   0 0
vs6   ps6   0 0
vs7   ps7   0 0
vs8   ps8   0 0
vs9   ps9   0 0
vs10  ps10  0 0
vs11  ps11  0 0
vs12  ps12  0 0
vs13  ps13  0 0
vs14  ps14  0 0
vs15  ps15  0 0
vben  pben  0 0
vts1  pts1  0 0
vts2  pts2  0 0
vts5  pts5  0 0
vlclk plclk 0 0
