Operating point of the output follower bench when cold
======================================================

The outbuf bench's operating point failed to converge at ss MOS, 3.63 V, -40 C and at tt, -40 C. The follower's bias starts from a cold mirror whose devices are all off at the initial guess, and ngspice's gmin and source stepping ran out of iterations. The circuit itself starts in the filter's own power-up transient at both crossings.

The bench now sets itl1=1000 and a 1 Tohm rshunt, which the follower's nodes do not notice (1 pA at 1 V against microamps). It then converges at every corner and crossing.
