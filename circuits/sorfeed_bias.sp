* ----------------------------------------------------------------------------
* sorfeed_bias.sp    Output-stage servo, VBIAS drive and power-down
* ----------------------------------------------------------------------------
* Resistances and capacitances below are at the typical corner.

.subckt sorfeed_bias vcc vcca gnd vbias e2 n1 iref pd

* ---- Reference mirror ------------------------------------------------------
* 3 kohm drops 0.6 V at 200 uA so that Vce(Qref) stays below 1.35 V while
* the pin sits at two Vbe above the reference
xrs    iref  rc    gnd   rppd          w=1u    l=11.27u
* Nx 10, 20 uA an emitter; the sense, copy and sink devices run at the same
* density so that e2 settles at the reference drop
xqref  rc    line  ref   gnd  npn13G2  Nx=10
* Rref, 449 ohm in six equal rsil strips, so
* that Rref/Re2 holds over process and temperature; 220 uA (Qref and Qm) puts
* 13.5 mA in Re2
xrref1 ref   rr1   gnd   rsil          w=2u    l=20.2u
xrref2 rr1   rr2   gnd   rsil          w=2u    l=20.2u
xrref3 rr2   rr3   gnd   rsil          w=2u    l=20.2u
xrref4 rr3   rr4   gnd   rsil          w=2u    l=20.2u
xrref5 rr4   rr5   gnd   rsil          w=2u    l=20.2u
xrref6 rr5   gnd   gnd   rsil          w=2u    l=20.2u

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
* 20 uA, matched to Qm; its emitter sits on e2 and compares it with ref
xqout  oc    line  e2    gnd  npn13G2  Nx=1
xqm    mc    line  ref   gnd  npn13G2  Nx=1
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
* Lag network: 7.8 kohm and 10 pF give a zero near 2 MHz and a mid-band
* servo loop gain near 3, so the loop crosses at 2 to 4 MHz on the RB-Cf1
* pole and stays below -8 dB from 10 MHz up. Cz returns to VCCA so that x
* follows a supply step.
xrz    x     z     gnd   rppd          w=1u    l=29.7u
xcz1   z     vcca  cap_cmim            w=58u   l=58u
xcz2   z     vcca  cap_cmim            w=58u   l=58u

* ---- VBIAS drive -----------------------------------------------------------
* W/L 20 sources up to 160 uA with Vsg near 1.2 V
xmsrc  vbias x     vcca  vcca  sg13_hv_pmos  w=20u  l=1u    ng=1  as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
* Nx 5, fixed 100 uA sink copied from IREF; it vanishes with IREF, leaving
* VBIAS on the divider alone. Its emitter has its own 1 kohm, because its
* current mismatch moved the reference drop by up to 19 % when it shared Rref.
xqs    vbias lineq qse   gnd  npn13G2  Nx=5
* 50 kohm and 8.4 pF, 0.42 us. A step of IREF reached VBIAS at once through
* the sink and overshot the Q2b current by 41 % at fast_hot before the servo
* caught it; filtered, the servo leads. The capacitor returns to ground,
* because returned to VCCA it passed a supply step straight to the sink.
xrqsf  line  lineq gnd   rppd          w=0.5u  l=96u
xcqsf  lineq gnd   cap_cmim            w=74u   l=74u
xrqs   qse   gnd   gnd   rppd          w=1u    l=3.7u
* Divider and bleed, 0.349 VCCA from 1.8 kohm. It holds VBIAS where the
* Darlington stays below 3.5 mA an emitter and 1.5 V when IREF is missing,
* and bleeds over 280 uA, far above 20 uA of photocurrent.
xrup   vcca  vbias gnd   rppd          w=2u    l=39.9u
xrdn   vbias gnd   gnd   rppd          w=2u    l=21.27u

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
* n1 and VBIAS clamps are kept small so that a rising VCCA overrides them
* on release instead of holding n1 low under the Darlington
xcln   n1    pd    gnd   gnd   sg13_hv_nmos  w=1u   l=0.45u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xclb   vbias pd    gnd   gnd   sg13_hv_nmos  w=1u   l=0.45u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* IREF keeps flowing in power-down; this clamp takes it at about 0.2 V so
* that it cannot lift the reference HBTs through the helper
xcli   iref  pd    gnd   gnd   sg13_hv_nmos  w=2u   l=0.45u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

.ends sorfeed_bias
