Gate contacts of the generated devices
======================================

The first drawn core had each device with its top gate contact only, a via on every gate contact, and a 0.3 um Metal1 pad under each pin's via. The kit's DRC then reported pSD.i and pSD.j on 129 gates (the generator's pSD stops 0.22 um short of a PMOS gate end when the bottom contact is left out), M2.d on the small Metal2 pads of the gate vias, M2.b between the joined gate pads of multi-finger devices and their drain stripes, and M1.b between the square pads and the source and drain columns.

Fix: every device is generated with both gate contacts and no via on them (``topc 1 botc 1 viagate 0``). The pin of a gate lands on the Metal1 of its contact, grown to 0.21 um across the via, and a lone contact's Metal1 grows to 0.45 um for M1.d. A finger narrower than 0.8 um gets a Metal2 pad on its stripe, grown away from the gate. The DRC reads no error since.
