Output follower bandwidth
=========================

At the 150 uA of the power budget a 40u follower gave 68 MHz into the 2 pF ADC load at tt, and width alone reached only 86 MHz at ss_cold before the input capacitance passed 30 fF. The follower is now 140u/0.4u. Its current source was first a 1:22 copy of the bias (230 uA), which broke the power budget of the whole filter, so it is now 1:12: the outbuf bench reads 130 uA and 96 MHz at tt and 84 uA and 72 MHz at ss_cold. The pole sits outside the ladder and costs under 0.1 dB at 7 MHz.
