=====================
sorfeed design faults
=====================

Each entry is a design failure met while the circuit was built, with its
cause and the fix that was taken. Figures come from schematic runs at the
corner named.

1. Input match missed
=====================

The first core (Rc1 80 ohm, Rf2 350 ohm, Rf1 240 ohm) gave Zin near 110 ohm
and S11 of -9 dB at tt. Rc1 took more than half of the collector current of
Q1 away from the Darlington, so the global loop gain was near 1.3. Rf2 was
raised to 555 ohm and Rf1 lowered to 191 ohm, which brought Zin to 60 ohm
and S11 to -16 dB at tt with S21 still at 20 dB.

2. Q1 over the emitter current budget
=====================================

With Q1 at Nx 4, Rc1 passed 14 mA at fast_hot, where n1 sits lowest, and Q1
carried 3.5 mA an emitter. Q1 and Q1d were raised to Nx 6, and Rc1 was
widened to 12 um so that it stays within 1.2 mA/um.

3. Vce of Q2b at the limit at fast_cold
=======================================

OUT follows VCC through Rcc and Rf2 with a slope near 0.83, and rppd's
process spread adds to it, so OUT spans about 0.4 V between slow_cold and
fast_cold. With Rcc at 118 ohm Vce of Q2b reached 1.50 V at fast_cold. Rcc
was raised to 127 ohm, which leaves Vce near 1.43 V there and Vbc of Q2b
slightly negative at slow_cold.

4. Rd2a below its start-up limit
================================

Widening Rd2a from 2 to 3 um for current density left it at 369 ohm, under
the 450 ohm that keeps a saturated Q2a below 3.5 mA. Its length was raised
to 5.4 um (490 ohm).

5. Servo polarity
=================

A first scratch servo drove VBIAS down when e2 rose. With Q1 off, n1 rose,
the Darlington saturated and e2 rose further, so the loop latched with Q2b
saturated and S21 at -28 dB. The servo must raise VBIAS when e2 rises.
