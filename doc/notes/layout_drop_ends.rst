Ends of the channel drops
=========================

The first DRC of the compact core reported M2.c1 and V2.c1 at 296 and 490 places and M2.b and V2.b at a few. Each Metal2 drop ended 0.1 um past the centre of its via, 0.005 um past the via's edge, where the end-of-line enclosure asks 0.05 um. Where a drop from the row above and a drop from the row below shared an x, their ends met 0.2 um apart on adjacent tracks at the 0.5 um pitch. Two drops of one net closer than a via space (the gate pin and a drain column of a diode) put two vias 0.19 um apart.

Fix: every drop runs 0.15 um past both of its vias, the track pitch is 0.56 um, which leaves 0.26 um between the ends of two facing drops, and drops of one net closer than 0.41 um are joined on Metal2 at their track with a single via. The kit's DRC reads no error since.
