Stability bench operating point
===============================

With the reference buffer's two loops and the bias servo at three trim codes in one deck, the operating point at ss_cold failed in gmin stepping, source stepping and the transient fallback, so neither margin was printed there. Each group converges on its own at once. The stab bench is now a command that runs the two decks benches/stab_refbuf.sp and benches/stab_servo.sp in turn and prints the figures of both.
