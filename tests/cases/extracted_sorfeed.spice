* ----------------------------------------------------------------------------
* extracted_sorfeed.spice    Hand-written extraction-style netlist of both blocks
* ----------------------------------------------------------------------------
* Flat per cell with the schematic's ports and nets, devices renumbered,
* some resistor ends swapped, parameters continued on '+' lines and
* wiring capacitance between the nets that the loop bench cuts.

.subckt sorfeed_amp vcc vcca in out e2 gnd vbias pd
X0 q1c in e1 gnd npn13G2 Nx=5 le=0.96u
+ we=0.12u
X1 n1 n1 q1c gnd npn13G2 Nx=5
X2 e1 gnd gnd rsil w=10u l=1.2u
X3 e1 gnd cap_cmim w=45u l=45u
X4 n1 vcca gnd rppd w=12u l=3.4u
X5 n1 gnd cap_cmim w=3.6u l=3.6u
X6 q2ac n1 b2 gnd npn13G2 Nx=2
X7 vcca q2ac gnd rppd w=3u l=5.4u
X8 b2 e2 gnd rppd w=2u l=5u
X9 out b2 e2 gnd npn13G2 Nx=8
X10 e2 gnd gnd rsil w=20u l=20u
X11 n1 out gnd rppd
+ w=2u l=5.1u
X12 vcca out gnd rppd w=12u l=4.8u
X13 b2 in gnd rppd w=2u l=2.42u
X14 in vbias gnd rppd w=2u l=6.65u
X15 vcc in gnd diodevdd_2kv
X16 vcc in gnd diodevss_2kv
X17 n1 pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
C0 in b2 1.21f
C1 n1 out 0.84f
C2 in vbias 0.33f
C3 in gnd 9.5f
C4 xq1_sub gnd 2.1f
Rfloat0 net_4_2_101_46 0 1e15
.ends sorfeed_amp

.subckt sorfeed_bias vcc vcca gnd vbias e2 iref pd
X0 iref rc gnd rppd w=1u l=11.27u
X1 rc line sr gnd npn13G2 Nx=10
X2 sr ref gnd rppd w=10u l=19u
X3 ref rr1 gnd rsil w=2u l=19.23u
X4 rr1 rr2 gnd rsil w=2u l=19.23u
X5 rr2 rr3 gnd rsil w=2u l=19.23u
X6 rr3 rr4 gnd rsil w=2u l=19.23u
X7 rr4 rr5 gnd rsil w=2u l=19.23u
X8 hc iref line gnd npn13G2 Nx=1
X9 vcca hc gnd rppd w=1u l=44.9u
X10 hc gnd gnd rppd w=1u l=59.7u
X11 line gnd gnd rppd w=0.5u l=105u
X12 oc line se gnd npn13G2 Nx=1
X13 se e2 gnd rppd w=1u l=19u
X14 mc line sm gnd npn13G2 Nx=1
X15 sm ref gnd rppd w=1u l=19u
X16 rr5 gnd gnd rsil w=2u l=19.23u
C0 line iref 0.52f
C1 hc line 0.2f
.ends sorfeed_bias
