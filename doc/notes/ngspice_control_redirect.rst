Comparison in ngspice control blocks
====================================

In an ngspice .control block, ``<`` and ``>`` are taken as redirection, so a test written with them silently writes a file. The benches use ``lt``, ``gt`` and ``and`` instead.
