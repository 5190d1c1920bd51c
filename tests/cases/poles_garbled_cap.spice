* Node capacitance case for tests/test_poles.py, hand-written, C3 has a comma
.subckt sorfeed_amp vcca in out e2 n1 gnd vbias
C0 in gnd 12.5f
C3 n1 gnd 2,0e-14
c5 out gnd 7.25e-15
.ends
