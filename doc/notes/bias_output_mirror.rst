Bias output compliance
======================

With L = 2u the bias outputs moved 4.9% between 1.0 V and 2.8 V at their drains. Fix: 8u/4u output mirrors, which move 2.4% over that range at every corner.
