* ----------------------------------------------------------------------------
* sorfeed_bias.sp    Servo, supply regulator, VBIAS drive and power-down
* ----------------------------------------------------------------------------
* Resistances and capacitances below are at the typical corner.

.subckt sorfeed_bias vcc vcca gnd vbias e2 iref pd n1s

* ---- Reference mirror ------------------------------------------------------
* 3 kohm drops 0.6 V at 200 uA so that Vce(Qref) stays below 1.35 V while
* the pin sits at two Vbe above the reference
xrs    iref  rc    gnd   rppd          w=1u    l=11.27u
* Nx 10, 20 uA an emitter; the sense and copy devices run at the same
* density so that e2 settles at the reference drop. Its emitter resistor is
* a tenth of the sense resistors', which carry four instances of Qm or
* Qout at about 26 uA a side.
xqref  rc    line  sr    gnd  npn13G2  Nx=10
xrsr   sr    ref   gnd   rppd          w=10u   l=19u
* Rref, 277 ohm in six equal rsil strips, so that Rref/Re2 holds over
* process and temperature; about 330 uA (Qref, Qm and Qx) puts 13 mA in Re2, of
* which R2a brings 1.2 mA
xrref1 ref   rr1   gnd   rsil          w=2u    l=11.9u
xrref2 rr1   rr2   gnd   rsil          w=2u    l=11.9u
xrref3 rr2   rr3   gnd   rsil          w=2u    l=11.9u
xrref4 rr3   rr4   gnd   rsil          w=2u    l=11.9u
xrref5 rr4   rr5   gnd   rsil          w=2u    l=11.9u
xrref6 rr5   gnd   gnd   rsil          w=2u    l=11.9u

* ---- Beta helper -----------------------------------------------------------
* An NMOS follower from VCC, so that the line comes up with IREF before
* VCCA does and no helper HBT sits at Vbc above zero; the pin stays at or
* below 1.96 V, 0.41 V under VCC at slow_cold and 2.375 V
xmh    vcc   iref  line  gnd  sg13_hv_nmos  w=20u  l=0.5u  ng=2  as=3.4p  ad=6.8p  ps=21.36u pd=41.36u
* 54.7 kohm, about 15 uA in the helper, keeps the line pole above 500 MHz
xrh    line  gnd   gnd   rppd          w=0.5u  l=105u
* 2 pF holds the helper loop to 75 to 165 MHz with 77 degrees of margin
xcpin  iref  gnd   cap_cmim            w=36.5u l=36.5u

* ---- e2 sense and error node -----------------------------------------------
* Qout and Qm each as four instances, which average the Vbe mismatch that
* the kit draws once an instance whatever its emitter count; with one each,
* Q2b spread with a sigma of 0.6 mA in the mismatch samples. Each side
* carries about 26 uA. Qout's emitter sees e2 and compares it with ref. The
* 5 kohm in each emitter and the filter on e2's side keep the 90 mV dip of e2
* during an overload from pumping charge into the compensation, which left
* a 2 mV output offset for microseconds with bare emitters.
xqout1 oc    line  se    gnd  npn13G2  Nx=1
xqout2 oc    line  se    gnd  npn13G2  Nx=1
xqout3 oc    line  se    gnd  npn13G2  Nx=1
xqout4 oc    line  se    gnd  npn13G2  Nx=1
xrse   se    e2    gnd   rppd          w=1u    l=19u
xcse   se    gnd   cap_cmim            w=36.5u l=36.5u
xqm1   mc    line  sm    gnd  npn13G2  Nx=1
xqm2   mc    line  sm    gnd  npn13G2  Nx=1
xqm3   mc    line  sm    gnd  npn13G2  Nx=1
xqm4   mc    line  sm    gnd  npn13G2  Nx=1
xrsm   sm    ref   gnd   rppd          w=1u    l=19u
* Cascodes gated from VCCA; 40 um keeps their Vgs low enough that Qout and
* Qm sit at Vbc of -0.13 V or lower
xmco   sc    vcca  oc    gnd  sg13_hv_nmos  w=40u  l=0.5u  ng=4  as=6.8p  ad=6.8p  ps=47.36u pd=47.36u
xmcm   x     vcca  mc    gnd  sg13_hv_nmos  w=40u  l=0.5u  ng=4  as=6.8p  ad=6.8p  ps=47.36u pd=47.36u
* W/L 16 keeps Vsg low, so that sc stays above the mirror line; 2 um long
* for matching
xmp1   sc    sc    vcca  vcca  sg13_hv_pmos  w=32u  l=2u    ng=2  as=5.44p ad=10.88p ps=33.36u pd=66.72u
xmp2   x     sc    vcca  vcca  sg13_hv_pmos  w=32u  l=2u    ng=2  as=5.44p ad=10.88p ps=33.36u pd=66.72u
* Keeper, 0.4 to 0.8 uA. It parks x at VCCA, and so turns the VBIAS source
* off, when IREF is missing; 1.5 to 3 % of the Qm current costs under 1 mV
* at e2.
xmk    x     gnd   vcca  vcca  sg13_hv_pmos  w=0.5u l=40u   ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* ---- Servo compensation ----------------------------------------------------
* 5 pF on the error node, one pole, so the servo crosses at 0.4 to 1 MHz
* with no mid-band plateau and the photocurrent path falls as one
* first-order high-pass. Cz returns to VCCA so that x follows a supply step.
xcz1   x     vcca  cap_cmim            w=58u   l=58u

* ---- VBIAS drive -----------------------------------------------------------
* Sources 0.3 to 1 mA into the bleed. 24 fingers of 10 um keep x, and with
* it Qm's collector, above the line at the fast corners, and carry the
* current at the kit's Metal1 density.
xmsrc  vbias x     vcca  vcca  sg13_hv_pmos  w=240u l=0.5u  ng=24 as=42.5p ad=40.8p ps=292.08u pd=264.48u
* Bleed, 500 ohm. It takes Rf1's DC out of RB at slow_hot, where VBIAS
* falls to 0.38 V, with the source still conducting.
xrdn   vbias gnd   gnd   rppd          w=4u    l=7.42u

* ---- Supply regulator ------------------------------------------------------
* The header holds VCCA at n1 plus IREF/2 x Rx, so Rc1 carries IREF/2 x
* Rx/Rc1 at every corner. Qx copies the line at Qref's density, 100 uA in
* five instances, and returns to ref like Qm. Rx is rsil like Rc1, 3.0 kohm
* in five strips.
xqx1   xc    line  sx    gnd  npn13G2  Nx=1
xqx2   xc    line  sx    gnd  npn13G2  Nx=1
xqx3   xc    line  sx    gnd  npn13G2  Nx=1
xqx4   xc    line  sx    gnd  npn13G2  Nx=1
xqx5   xc    line  sx    gnd  npn13G2  Nx=1
xrsx   sx    ref   gnd   rppd          w=1u    l=3.58u
xmcx   rx    vcca  xc    gnd  sg13_hv_nmos  w=100u l=0.5u  ng=10 as=20.4p ad=17p   ps=122.04u pd=101.7u
xrx1   vcca  rx1   gnd   rsil          w=1u    l=84u
xrx2   rx1   rx2   gnd   rsil          w=1u    l=84u
xrx3   rx2   rx3   gnd   rsil          w=1u    l=84u
xrx4   rx3   rx4   gnd   rsil          w=1u    l=84u
xrx5   rx4   rx    gnd   rsil          w=1u    l=84u
* Error amplifier, 25 uA. hg falls when the drop across Rc1 is below the
* reference drop. The header gate is the dominant pole, and the 20 pF on
* VCCA the second, near 300 MHz.
xmna   ra    rx    rt    gnd  sg13_hv_nmos  w=10u  l=1u    ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmnb   hg    n1s   rt    gnd  sg13_hv_nmos  w=10u  l=1u    ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmpa   ra    ra    vcc   vcc  sg13_hv_pmos  w=10u  l=1u    ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmpb   hg    ra    vcc   vcc  sg13_hv_pmos  w=10u  l=1u    ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xrt    rt    tl    gnd   rppd          w=1u    l=160u
* n1 sense filter, with Rsn in the amplifier block
xcsn   n1s   gnd   cap_cmim            w=58u   l=58u
* Start-up: while n1 is below about 0.7 V, xmdt is off, su sits at VCC and
* xmsu pulls hg down, so the header turns on. The tail and xmsu return
* through xmsw, gated from the line, so the header stays off when IREF is
* missing or PD is high.
xmsu   hg    su    tl    gnd  sg13_hv_nmos  w=4u   l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmdt   su    n1s   gnd   gnd  sg13_hv_nmos  w=2u   l=1u    ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmsp   su    gnd   vcc   vcc  sg13_hv_pmos  w=0.5u l=40u   ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmsw   tl    line  gnd   gnd  sg13_hv_nmos  w=10u  l=0.5u  ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
* Keeper, parks hg at VCC with the error amplifier switched off
xmku   hg    gnd   vcc   vcc  sg13_hv_pmos  w=0.5u l=40u   ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
* PD pulls hg to VCC
xmip   pdb   pd    vcc   vcc  sg13_hv_pmos  w=2u   l=0.45u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmin   pdb   pd    gnd   gnd  sg13_hv_nmos  w=1u   l=0.45u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmpu   hg    pdb   vcc   vcc  sg13_hv_pmos  w=10u  l=0.45u ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* ---- Header and power-down ------------------------------------------------
* Header, 7.2 mm in eight instances of six 150 um fingers, with Vsg of
* 0.99 V or less at 17 mA and 0.17 V across it at slow_cold and 2.375 V.
* Few fingers keep the extracted netlist small for the transient benches.
xhd1   vcca  hg    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd2   vcca  hg    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd3   vcca  hg    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd4   vcca  hg    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd5   vcca  hg    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd6   vcca  hg    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd7   vcca  hg    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
xhd8   vcca  hg    vcc   vcc   sg13_hv_pmos  w=900u l=0.45u ng=6  as=216p  ad=171p  ps=1202.9u pd=902.3u
* VCCA clamp, 10 um; it discharges the decoupling after PD rises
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
