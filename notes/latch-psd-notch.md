# Latch layout: pSD notches between PMOS

**Seen.** First cut of the latch layout: KLayout DRC gave 10 pSD.b errors
(pSD space 0.31 um) between neighbouring PMOS in the small PMOS row and in both
input-pair rows.

**Cause.** Each pmos PCell draws its own pSD, 0.18 um around its Activ. With
0.6 um (input pair) or 0.8 um (columns) between Activ, the boxes left gaps of
0.24 to 0.44 um, some under 0.31 um.

**Fix.** One pSD rectangle over each PMOS row (0.18 um beyond the outer Activ),
drawn in draw_latch. DRC clean after that; LVS was unchanged.
