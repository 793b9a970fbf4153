# DONE over a partial row at power-up

**Seen.** With EN high through power-up, an Icarus run with the sequencer
forced at time zero to the FUSE state, count 12, check passed, raised DONE
at 2 us after reading only fuses 12 to 15.

**Cause.** EN was the sequencer's only reset. Its synchroniser and every
flop power up in whatever state the supply leaves them, and with EN held
high nothing clears them, so the row runs on from where the logic woke up.

**Fix.** A second asynchronous reset, PORN, from the power-on reset (low
until VDD is up, and low again on a dip), clears the enable synchroniser
together with EN through their AND. The release stays synchronous to CLK
through the same two flops, so a row starts only from IDLE, two or three
rising edges after the later of EN and PORN rises. The logic bench gained
nine sequencers with EN high from time zero and PORN low until a release at
seven clock phases, two of them with the state above forced at time zero,
and reads with PORN falling mid-row and rising again. In the logic bench at
tt on commit 98af2c7 (`signoff sim signoff/efuse.toml logic --corner tt`)
every one of them read the full row right and raised DONE only at its end:
failures = 0 over 552 checks, and unknown_outputs = 0 in the reset test.
In a scratch run of the same bench with PORN left out of the clear, 91
checks failed; the two forced cases raised DONE at 630 ns, over fuses 12 to
15 only, where a full row takes 2080 ns from its start.
