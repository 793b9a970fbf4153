# Preamp layout: the two wells too close for the ntaps' nBuLay

**Seen.** First cut of draw_preamp: KLayout DRC gave NBL.c (nBuLay space,
different nets, 3.2 um) and NBL.d (nBuLay to NWell, different nets, 2.2 um)
between the VNW tap row of the tail well and the bottom bar of the NWIN ring.

**Cause.** The wells were placed 1.9 um apart for NW.b1 (1.8 um) alone. The
ntap1 PCell also draws nBuLay, 0.24 um around its Activ, so the two tap rows'
nBuLay stood only 2.0 um apart.

**Fix.** The NWIN ring now starts 4.7 um above the VNW tap row (nBuLay 3.2 um
apart), 1.2 um more block height. LVS was unchanged.
