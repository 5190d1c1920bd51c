* Node capacitance case for tests/test_poles.py, hand-written
.subckt sorfeed_amp vcc vcca in out e2 gnd vbias pd
C0 in gnd 12.5f
C1 in pad_in 3f
C2 pad_in gnd 0.5fF
C3 N1 GND 2.0e-14
C4 n1 out 4f
c5 out gnd 7.25e-15
C6 e2 gnd 9f
* C7 n1 gnd 1p
R0 in n1 100
X1 n1 gnd cap_cmim l=3.6u w=3.6u
.ends

.subckt sorfeed_bias vcca vbias e2 gnd
C8 vbias gnd 100f
.ends
