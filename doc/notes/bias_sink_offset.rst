Quad current taken by the servo sink
====================================

XMsink's current comes out of rta, so the replica quads carry the XM3 units' current less the sink's. Once XMsink drew about two quad currents for the servo's margin, gm1 at code 4 read 93.9 uS instead of 99.5 uS at tt (vdtabias bench). Moving r4 to make up for it would have left the quads about 13% below the loop unit's current, and the ratio of gm to current between the two then moves with the inversion level over the corners.

Fix: two more XM3 units (XMsrc13 and XMsrc14) feed rta, and XMsink is a sixth of the W/L of the twelve quad diodes, so it draws about the current of those two units. The quads again carry the unit's current, and gm1 reads 99.52 uS with r4 at 12.94k.
