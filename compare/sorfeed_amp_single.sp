* ----------------------------------------------------------------------------
* sorfeed_amp_single.sp    Core variant with one output transistor
* ----------------------------------------------------------------------------
* The core of sorfeed_amp.sp with Q2a, R2a, Rd2a and Q1d taken out, kept only
* to answer whether the Darlington pays off. n1 drops to one Vbe above e2,
* so the regulator senses a diode above it and VCCA stays near the main
* design's. Rc1 is lengthened for the wider headroom and Rcc shortened to
* keep OUT near 1.3 V. Rf1, Re2, RB and the protection follow sorfeed_amp.sp.

.subckt sorfeed_amp vcc vcca in out e2 gnd vbias pd n1s

* ---- Input stage -----------------------------------------------------------
xq1   n1   in   e1   gnd  npn13G2  Nx=6
* 1.7 ohm, kept low so that Gm1 gives the global loop enough gain for S11
xre1  e1   gnd  gnd  rsil      w=10u  l=1.2u
* 3.0 pF puts the emitter zero near 30 GHz and lifts the slow corners' edge
xcpk  e1   gnd  cap_cmim  w=45u  l=45u
* 281 ohm across the 1.1 V left above n1
xrc1  vcca n1   gnd  rppd      w=12u  l=12.7u

* ---- Regulator sense -------------------------------------------------------
* One Vbe above n1 at 0.1 mA, in place of the Darlington's second Vbe
xqs   n1h  n1h  n1   gnd  npn13G2  Nx=1
xrsh  vcca n1h  gnd  rppd      w=1u   l=11.3u
xrsn  n1h  n1s  gnd  rppd      w=1u   l=38.3u

* ---- Output transistor ---------------------------------------------------
* Nx 6, 12 mA from the servo, 2 mA an emitter
xq2b  out  n1   e2   gnd  npn13G2  Nx=6
* 5.0 ohm in rsil, as in sorfeed_amp.sp
xre2  e2   gnd  gnd  rsil      w=20u  l=13u

* ---- Local and global feedback ---------------------------------------------
* 555 ohm, local shunt feedback, sets Zout and most of the gain
xrf2  out  n1   gnd  rppd      w=2u   l=4u
* 64 ohm, OUT near 1.3 V at tt
xrcc  vcca out  gnd  rppd      w=12u  l=2.7u
* 250 ohm, global shunt-series loop, DC-coupled from the output
* transistor's base as from b2 in sorfeed_amp.sp
xrf1  in   n1   gnd  rppd      w=2u   l=1.65u

* ---- Decoupling ------------------------------------------------------------
xcd1  vcca gnd  cap_cmim  w=58u  l=58u
xcd2  vcca gnd  cap_cmim  w=58u  l=58u
xcd3  vcca gnd  cap_cmim  w=58u  l=58u
xcd4  vcca gnd  cap_cmim  w=58u  l=58u

* ---- Base feed -------------------------------------------------------------
xrb   vbias in   gnd  rppd      w=2u   l=6.65u

xdin1 vcc  in   gnd  diodevdd_2kv
xdin2 vcc  in   gnd  diodevss_2kv
xcln  n1   pd   gnd  gnd  sg13_hv_nmos  w=1u  l=0.45u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends sorfeed_amp
