# Latch and preamp layout: unequal couplings on the two halves

Seen: simulated from the extracted core, the comparator had a +2.9 mV systematic
offset (schematic: -0.06 mV). couplings.py found the latch's and the preamp's
output halves loaded unequally:
OP/ON to CLKB 1.94 / 0.31 fF, DP/DN to TAIL 6.15 / 4.75 and to VDD 0.86 / 2.15,
OUTP/OUTN to CS 13.15 / 12.10 and to VSS 0.82 / 0.12.

Cause:
- Latch, channel B: CLKB's track lay right beside OP's and two tracks from ON's.
- Latch, input rows: both rows put DP beside TAIL and DN beside VDD. The TAIL
  riser ran 1.6 um from DP's riser, and the VDD riser ran 1.6 um from DN's.
- Latch, channels A and C: OP and ON were on stacked tracks, so OP was nearer
  VSS (and DP) than ON was.
- Latch: DP's diffusion strip was at the open left end of the column row, and
  DN's had b1's VSS strip beside it.
- Preamp: the risers were ordered CS, OUTP, OUTN, so only OUTP ran beside CS.
  The load's VSS link lay under OUTP's port track only.

Fix (wiring and placement only; the netlist, outline and ports are unchanged):
- Channel B, bottom up: OP, CLKB, ON. OP's track is drawn as long as ON's,
  less 0.5 um for rop's CLKB stub.
- Input rows: R2 is VDD, DP, DN, TAIL. DP is beside TAIL in R1 and beside VDD in
  R2, and DN is the reverse.
- TAIL's long riser is on the pair's axis. VDD's riser is at the row's left end.
  DP and DN rise in mirrored gaps, and both risers reach the same height.
- Each pair drain (cp1, cp2) has its own riser, mirrored about the axis. OP and
  ON now share one row in A and one in C.
- A VSS strip left of rdp mirrors b1's strip.
- Preamp risers are ordered OUTP, CS, OUTN, and both outputs start at R1's lower
  track. A second VSS link runs over OUTN as the mirror of the one under OUTP.

Result: after the fix, every coupling imbalance on OP/ON, DP/DN and OUTP/OUTN is
under 0.2 fF, except the one below.

Open: OP-ONB / ON-OPB is 0.00 / 0.25 fF. Column order is b1 b2 b3 b4, so ON's track
has to cross OPB's riser and b2's gate. Reordering the columns to b1 b3 b2 b4 and
moving the risers (OPB to the b3|b2 gap, ONB to the b2|b4 gap) should remove
this, but it needs new homes for the SET and RST risers. The smaller
SET/RST and Q/QB imbalances (0.2 to 0.46 fF) are also still open.

## Second pass: the buffer columns

Seen: OP-ONB / ON-OPB was 0.00 / 0.25 fF, SET-ONB / RST-OPB 0.44 / 0.00, Q-VSS /
QB-VSS 0.74 / 0.28, Q-CLKB / QB-CLKB 1.36 / 1.01.

Cause (OP/ON): the columns were b1 b2 b3 b4, so b3's gate (ON) stood beside b2's
gate (OPB) while b1's gate (OP) stood beside rdn (CLKB). The two gate lines run
side by side for about 8 um across channel B. ON's track also crossed OPB's riser.
Tried first, and dropped: the order b1 b3 b2 b4 with OPB and ONB on long local
rows side by side. It left ON beside b2's gate, and it put 3.6 fF between OPB and ONB.

Fix (wiring and placement only; the netlist, outline and ports are unchanged):
- Columns b2 b1 | b3 b4. OP's gate stands between b2 (OPB) and b3 (ON), and ON's
  between b1 (OP) and b4 (ONB). b1 and b3 face their drains outwards.
- OPB and ONB risers are split. Each goes from A to a local row 1.0 um below B,
  and from C to a local row 1.0 um above B. The b2 and b4 gate lines join the two
  rows. No track of B (OP, ON) crosses them.
- SET runs on A's and C's top rows, one row away from ONB. Its riser and RST's are
  0.62 um apart in the gap right of b4.

Result: every OP/ON pair is now within 0.14 fF (before: 0.25). Worst: VNW 0.78 / 0.92
and OP-OPB / ON-ONB 0.32 / 0.22. OP-ONB / ON-OPB is 0.01 / 0.08.

Open (not fixed):
- SET-ONB / RST-OPB is 0.70 / 0.00 (was 0.44). b2 now stands at the far
  end from the SR latch, so SET runs about 5 um across b1, b3 and b4 and crosses
  ONB's riser and strip. SET-VNW and SET-VSS are 0.29 and 0.28.
  SET-RST is 1.37 fF of self coupling: the risers are 0.62 um apart.
- Q-VSS 0.74 / 0.28 and Q-CLKB 1.36 / 1.01 are unchanged. Q's A track starts
  3.2 um left of QB's and crosses two more VSS strips. It also lies next to CLKB
  in A. A fix needs the SR columns mirrored (q13 q24 | qb24 qb13), and the SET and
  RST routes redone with them.
- After this pass the nominal offset of the extracted core was -0.92 mV at tt
  (offset bench, samples 0), against +2.9 mV before the first pass. With the
  preamplifier's pair at half width it was -0.33 mV at tt and ff_hot and
  -1.19 mV at ss_cold (scratch runs of the offset deck).
