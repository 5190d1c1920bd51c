* ----------------------------------------------------------------------------
* extracted_sorfeed.spice    Hand-written extraction-style netlist of both blocks
* ----------------------------------------------------------------------------
* Flat per cell with the schematic's ports and nets, devices renumbered,
* some resistor ends swapped, parameters continued on '+' lines and
* wiring capacitance between the nets that the loop bench cuts.

.subckt sorfeed_amp vcc vcca in out e2 gnd vbias pd n1s
X0 q1c in e1 gnd npn13G2 Nx=5 le=0.96u
+ we=0.12u
X1 n1 n1 q1c gnd npn13G2 Nx=5
X2 e1 gnd gnd rsil w=10u l=1.2u
X3 e1 gnd cap_cmim w=45u l=45u
X4 n1 vcca gnd rsil w=4u l=44.4u
X5 n1 gnd cap_cmim w=3.6u l=3.6u
X6 q2ac n1 b2 gnd npn13G2 Nx=2
X7 vcca q2ac gnd rppd w=6u l=0.88u
X8 b2 e2 gnd rppd w=2u l=5u
X9 out b2 e2 gnd npn13G2 Nx=8
X10 e2 gnd gnd rsil w=20u l=13u
X11 n1 out gnd rppd
+ w=2u l=22.8u
X12 vcca out gnd rppd w=12u l=3.0u
X13 b2 in gnd rppd w=2u l=1.65u
X14 in vbias gnd rppd w=2u l=6.65u
X15 vcc in gnd diodevdd_2kv
X16 vcc in gnd diodevss_2kv
X17 n1 pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
X18 n1s n1 gnd rppd w=1u l=38.3u
X19 vcca gnd cap_cmim w=58u l=58u
X20 vcca gnd cap_cmim w=58u l=58u
X21 vcca gnd cap_cmim w=58u l=58u
X22 vcca gnd cap_cmim w=58u l=58u
C0 in b2 1.21f
C1 n1 out 0.84f
C2 in vbias 0.33f
C3 in gnd 9.5f
C4 xq1_sub gnd 2.1f
Rfloat0 net_4_2_101_46 0 1e15
.ends sorfeed_amp

.subckt sorfeed_bias vcc vcca gnd vbias e2 iref pd n1s
X0 iref rc gnd rppd w=1u l=11.27u
X1 rc line sr gnd npn13G2 Nx=10
X2 sr ref gnd rppd w=10u l=19u
X3 ref rr1 gnd rsil w=2u l=8.36u
X4 rr1 rr2 gnd rsil w=2u l=8.36u
X5 rr2 rr3 gnd rsil w=2u l=8.36u
X6 rr3 rr4 gnd rsil w=2u l=8.36u
X7 rr4 rr5 gnd rsil w=2u l=8.36u
X8 xc line sx gnd npn13G2 Nx=5
X9 sx ref gnd rppd w=1u l=3.58u
X10 vcc iref line gnd sg13_hv_nmos w=20u l=0.5u ng=2
X11 line gnd gnd rppd w=0.5u l=105u
X12 oc line se gnd npn13G2 Nx=1
X13 se e2 gnd rppd w=1u l=19u
X14 mc line sm gnd npn13G2 Nx=1
X15 sm ref gnd rppd w=1u l=19u
X16 rr5 gnd gnd rsil w=2u l=8.36u
X17 rx vcca xc gnd sg13_hv_nmos w=100u l=0.5u ng=10
X18 vcca rx1 gnd rsil w=1u l=84u
X19 rx1 rx2 gnd rsil w=1u l=84u
X20 rx3 rx2 gnd rsil w=1u l=84u
X21 rx3 rx4 gnd rsil w=1u l=84u
X22 rx rx4 gnd rsil w=1u l=84u
X23 ra rx rt gnd sg13_hv_nmos w=10u l=1u ng=1
X24 hg n1s rt gnd sg13_hv_nmos w=10u l=1u ng=1
X25 ra ra vcc vcc sg13_hv_pmos w=10u l=1u ng=1
X26 hg ra vcc vcc sg13_hv_pmos w=10u l=1u ng=1
X27 vcca hg vcc vcc sg13_hv_pmos w=900u l=0.45u
+ ng=6
X28 vcca hg vcc vcc sg13_hv_pmos w=900u l=0.45u ng=6
X29 vcca hg vcc vcc sg13_hv_pmos w=900u l=0.45u ng=6
X30 vcca hg vcc vcc sg13_hv_pmos
+ w=900u l=0.45u ng=6
X31 vcca hg vcc vcc sg13_hv_pmos w=900u l=0.45u ng=6
X32 vcca hg vcc vcc sg13_hv_pmos w=900u l=0.45u ng=6
X33 vcca hg vcc vcc sg13_hv_pmos w=900u l=0.45u ng=6
X34 vcca hg vcc vcc sg13_hv_pmos w=900u l=0.45u ng=6
X35 hg gnd vcc vcc sg13_hv_pmos w=0.5u l=40u ng=1
X36 hg pdb vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1
C0 line iref 0.52f
C1 hg vcca 3.1f
C2 rx gnd 0.4f
.ends sorfeed_bias
