* ----------------------------------------------------------------------------
* sorfeed_bias.sp    Output-stage servo, VBIAS drive and power-down
* ----------------------------------------------------------------------------
* Resistances and capacitances below are at the typical corner.

.subckt sorfeed_bias vcc vcca gnd vbias e2 iref pd

* ---- Reference mirror ------------------------------------------------------
* 3 kohm drops 0.6 V at 200 uA so that Vce(Qref) stays below 1.35 V while
* the pin sits at two Vbe above the reference
xrs    iref  rc    gnd   rppd          w=1u    l=11.27u
* Nx 10, 20 uA an emitter; the sense and copy devices run at the same
* density so that e2 settles at the reference drop. Its emitter resistor is
* a tenth of the sense pair's, so all three drop 0.1 V.
xqref  rc    line  sr    gnd  npn13G2  Nx=10
xrsr   sr    ref   gnd   rppd          w=10u   l=19u
* Rref, 431 ohm in six equal rsil strips, so that Rref/Re2 holds over
* process and temperature; 220 uA (Qref and Qm) puts 13 mA in Re2, of
* which R2a brings 1.2 mA
xrref1 ref   rr1   gnd   rsil          w=2u    l=19.23u
xrref2 rr1   rr2   gnd   rsil          w=2u    l=19.23u
xrref3 rr2   rr3   gnd   rsil          w=2u    l=19.23u
xrref4 rr3   rr4   gnd   rsil          w=2u    l=19.23u
xrref5 rr4   rr5   gnd   rsil          w=2u    l=19.23u
xrref6 rr5   gnd   gnd   rsil          w=2u    l=19.23u

* ---- Beta helper -----------------------------------------------------------
xqh    hc    iref  line  gnd  npn13G2  Nx=1
* 11.7k over 15.6k holds the helper collector at 0.57 VCCA, which keeps
* Vce(Qh) at or below 1.5 V when IREF is missing and above 0.3 V at slow_cold
xrch   vcca  hc    gnd   rppd          w=1u    l=44.9u
xrcl   hc    gnd   gnd   rppd          w=1u    l=59.7u
* 54.7 kohm, about 15 uA in the helper, keeps the line pole above 500 MHz
xrh    line  gnd   gnd   rppd          w=0.5u  l=105u
* 2 pF holds the helper loop to 75 to 165 MHz with 77 degrees of margin
xcpin  iref  gnd   cap_cmim            w=36.5u l=36.5u

* ---- e2 sense and error node -----------------------------------------------
* 20 uA, matched to Qm; its emitter sees e2 and compares it with ref. The
* 5 kohm in each emitter and the filter on e2's side keep the 90 mV dip of e2
* during an overload from pumping charge into the compensation, which left
* a 2 mV output offset for microseconds with bare emitters.
xqout  oc    line  se    gnd  npn13G2  Nx=1
xrse   se    e2    gnd   rppd          w=1u    l=19u
xcse   se    gnd   cap_cmim            w=36.5u l=36.5u
xqm    mc    line  sm    gnd  npn13G2  Nx=1
xrsm   sm    ref   gnd   rppd          w=1u    l=19u
* Cascodes gated from the pin keep Vce of Qout and Qm at 0.4 to 0.7 V, and
* shut both collectors off when IREF is missing
xmco   sc    iref  oc    gnd  sg13_hv_nmos  w=5u   l=0.5u  ng=1  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xmcm   x     iref  mc    gnd  sg13_hv_nmos  w=5u   l=0.5u  ng=1  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
* W/L 4 keeps Vsg near 1.2 V at 20 uA, so the mirror stays in saturation
* at 2.375 V
xmp1   sc    sc    vcca  vcca  sg13_hv_pmos  w=4u   l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmp2   x     sc    vcca  vcca  sg13_hv_pmos  w=4u   l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* Keeper, 0.4 to 0.8 uA. It parks x at VCCA, and so turns the VBIAS source
* off, when IREF is missing; 2 to 4 % of the Qm current costs about 1 mV at e2.
xmk    x     gnd   vcca  vcca  sg13_hv_pmos  w=0.5u l=40u   ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* ---- Servo compensation ----------------------------------------------------
* 5 pF on the error node, one pole, so the servo crosses at 0.4 to 1 MHz
* with no mid-band plateau and the photocurrent path falls as one
* first-order high-pass. Cz returns to VCCA so that x follows a supply step.
xcz1   x     vcca  cap_cmim            w=58u   l=58u

* ---- VBIAS drive -----------------------------------------------------------
* Sources 0.2 to 2 mA into the bleed; the range is set by the fast corners,
* where VBIAS sits highest
xmsrc  vbias x     vcca  vcca  sg13_hv_pmos  w=60u  l=0.5u  ng=1  as=20.4p ad=20.4p ps=120.68u pd=120.68u
* Bleed, 400 ohm. It takes Rf1's DC out of RB at the slow corners, where
* VBIAS falls to 0.33 V, with the source still conducting, and parks VBIAS
* at that current alone when IREF is missing.
xrdn   vbias gnd   gnd   rppd          w=4u    l=5.88u

* ---- Power-down ------------------------------------------------------------
* Header, 7.2 mm in eight instances of six 150 um fingers, 15 to 22 mV at
* 16 to 25 mA. PD is static, so the long gate fingers cost nothing, and few
* fingers keep the extracted netlist small for the transient benches.
xhd1   vcca  pd    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd2   vcca  pd    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd3   vcca  pd    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd4   vcca  pd    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd5   vcca  pd    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd6   vcca  pd    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd7   vcca  pd    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd8   vcca  pd    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
* VCCA clamp, 10 um. The output coupling capacitor discharges through Rcc
* into it, so it sets how fast VCCA falls after PD rises.
xcla   vcca  pd    gnd   gnd   sg13_hv_nmos  w=10u  l=0.45u ng=2  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
* VBIAS clamp, kept small like the n1 clamp beside Q2a
xclb   vbias pd    gnd   gnd   sg13_hv_nmos  w=1u   l=0.45u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* IREF keeps flowing in power-down; this clamp takes it at about 0.2 V so
* that it cannot lift the reference HBTs through the helper
xcli   iref  pd    gnd   gnd   sg13_hv_nmos  w=2u   l=0.45u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ---- Protection --------------------------------------------------------------
* The kit's 2 kV diodes on both pins; the rail clamp belongs to the pad ring
xdr1   vcc   iref  gnd   diodevdd_2kv
xdr2   vcc   iref  gnd   diodevss_2kv
xdp1   vcc   pd    gnd   diodevdd_2kv
xdp2   vcc   pd    gnd   diodevss_2kv

.ends sorfeed_bias
