In-line comments in netgen
==========================

netgen matched the drawn core's topology but reported a property error on XMdp of biasmir: "Property l in circuit2 has no matching property in circuit1".

Cause: netgen reads an in-line comment after ';' as part of the device line, and the comment of XMdp holds "L=1u for the copies' output resistance", which it takes for a second length.

Fix: the own LVS check strips every in-line comment from its copy of the schematic.
