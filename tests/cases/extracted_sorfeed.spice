* ----------------------------------------------------------------------------
* extracted_sorfeed.spice    Hand-written extraction-style netlist of both blocks
* ----------------------------------------------------------------------------
* Flat per cell with the schematic's ports and nets, devices renumbered,
* some resistor ends swapped, parameters continued on '+' lines and
* wiring capacitance between the nets that the loop bench cuts.

.subckt sorfeed_amp vcca in out e2 n1 gnd vbias
X0 q1c in e1 gnd npn13G2 Nx=6 le=0.96u
+ we=0.12u
X1 n1 n1 q1c gnd npn13G2 Nx=6
X2 e1 gnd gnd rsil w=10u l=1.2u
X3 e1 gnd cap_cmim w=45u l=45u
X4 n1 vcca gnd rppd w=12u l=3.4u
X5 q2ac n1 b2 gnd npn13G2 Nx=1
X6 vcca q2ac gnd rppd w=3u l=5.4u
X7 b2 e2 gnd rppd w=2u l=5u
X8 out b2 e2 gnd npn13G2 Nx=8
X9 e2 gnd gnd rsil w=20u l=20u
X10 n1 f2 gnd rppd
+ w=2u l=4u
X11 f2 out cap_cmim w=70u l=70u
X12 f2 out cap_cmim w=70u l=70u
X13 f2 out cap_cmim w=70u l=70u
X14 vcca out gnd rppd w=12u l=4.8u
X15 f1 in gnd rppd w=2u l=1.2u
X16 f1 e2 cap_cmim w=70u l=70u
X17 f1 e2 cap_cmim w=70u l=70u
X18 f1 e2 cap_cmim w=70u l=70u
X19 f1 e2 cap_cmim w=70u l=70u
X20 f1 e2 cap_cmim w=70u l=70u
X21 in vbias gnd rppd w=2u l=15.1u
C0 in f1 1.21f
C1 n1 f2 0.84f
C2 in vbias 0.33f
C3 in gnd 9.5f
C4 xq1_sub gnd 2.1f
Rfloat0 net_4_2_101_46 0 1e15
.ends sorfeed_amp

.subckt sorfeed_bias vcc vcca gnd vbias e2 n1 iref pd
X0 iref rc gnd rppd w=1u l=11.27u
X1 rc line ref gnd npn13G2 Nx=10
X2 ref rr1 gnd rsil w=2u l=20.2u
X3 rr1 rr2 gnd rsil w=2u l=20.2u
X4 rr2 rr3 gnd rsil w=2u l=20.2u
X5 rr3 rr4 gnd rsil w=2u l=20.2u
X6 rr4 rr5 gnd rsil w=2u l=20.2u
X7 rr5 gnd gnd rsil w=2u l=20.2u
X8 hc iref line gnd npn13G2 Nx=1
X9 vcca hc gnd rppd w=1u l=44.9u
X10 hc gnd gnd rppd w=1u l=59.7u
X11 line gnd gnd rppd w=0.5u l=105u
X12 oc line e2 gnd npn13G2 Nx=1
X13 mc line ref gnd npn13G2 Nx=1
X14 vbias line qse gnd npn13G2 Nx=5
X15 qse gnd gnd rppd w=1u l=3.7u
C0 line iref 0.52f
C1 hc line 0.2f
.ends sorfeed_bias
