# Waveforms of the flip and core benches and the routed sequencer at the select and latch clock edges

**Read.** Scratch copies of the flip bench (2k tap, F0 at 1940 and 2060 ohm,
from the discharge's release) and of the core bench (2k tap, 500 ohm and
10 kohm, from before the select edge), each printing BL, BLS or the column
node, Q, QB, LCLK, DIS and S0 every nanosecond at tt on the extracted core.
The offset and disturbance benches share the flip bench's timing and were not
printed; their waveforms are still unread.

**Seen.**
- The flip bench: DIS falls within 1 ns of the transient's start and BL rises
  to 31 mV (1940 ohm) or 33 mV (2060 ohm), within 0.1 mV of its end by 15 ns.
  The latch clock's rise at 20 ns kicks BL by +3.7 mV and BLS by +5 mV; both
  relax by the capture instant (29.5 ns).
- Q and QB stand at 0.65 V until the latch clock rises: the benches start
  from the operating point, which puts the NOR SR pair at its balanced point
  (notes/sr-latch-operating-point.md). At the clock's rise the SR pair falls
  to Q = 1 within 1 ns, before the StrongARM has decided; the StrongARM's
  decision then sets Q, 5.5 ns after the clock edge in the flip bench with
  1940 ohm (Q 1 to 0 at 25.5 ns) and 4 ns after it in the core bench with
  500 ohm. With 2060 ohm Q stays 1, with a 4 mV glitch on QB at 25 ns.
- Both benches read Q 9.5 ns after the clock edge, after the decision.

**Meaning.** In the product the SR pair holds the previous read's bit until
the StrongARM decides, so Q shows the old bit for the first nanoseconds after
the latch clock; the sequencer captures 10 ns after the edge. In the benches
the first value is the balanced point's fall to 1, not a decision: a latch
that never decides reads as 1 there. The offset bench checks both ends of its
window and prints +-1000 when the path never decides, and the latency bench
times the decision itself, so an undecided latch is not read as a 1 by the
rows that would be moved by it.

**The routed sequencer's run (read bench at tt).** A scratch copy of
read_gates.sp, stopped at 650 ns, printed the clock, S0, S1, DIS, DISR, LCLK
and the Q source every nanosecond through F0's read (a blown fuse). S0 rises
0.7 ns after the clock edge at 560 ns, DIS and DISR fall at 570.5 ns, LCLK
rises at 590.6 ns and the Q source 0.5 ns after it, DIS and DISR rise at the
capture edge (600.5 ns), S0 falls at 610.6 ns, LCLK and Q fall at 630.6 ns
and S1 rises at 640.7 ns: every edge within 0.7 ns of benches/timing.spice,
and Q valid across the capture edge.
