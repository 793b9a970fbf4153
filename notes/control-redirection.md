# Comparison in an ngspice control block

**Seen.** `let got = vbit > vmid` left got unchanged and wrote a file named
vmid in the run folder.

**Cause.** In a .control block, > and < are the shell's redirections.

**Fix.** The benches compare with gt, lt, eq and ne.
