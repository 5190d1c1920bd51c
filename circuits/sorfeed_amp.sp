* ----------------------------------------------------------------------------
* sorfeed_amp.sp    Kukielka dual-feedback amplifier core
* ----------------------------------------------------------------------------
* Resistances below are at the typical corner, end resistance included
* (rsil 7 ohm/sq + 4.5 ohm*um/w per end, rppd 260 ohm/sq + 35 ohm*um/w per end).

.subckt sorfeed_amp vcc vcca in out e2 gnd vbias pd

* ---- Input stage -----------------------------------------------------------
* Nx 5 keeps Q1 at or below 2.5 mA an emitter at fast_hot (11.4 mA) and
* puts less capacitance on IN than Nx 6, which the ESD diodes need.
xq1   q1c  in   e1   gnd  npn13G2  Nx=5
* Collector drop of Q1. A diode holds Vce(Q1) near Vbe + Ve2 - Ve1 at any
* current, where a resistor would pass the supply step on to Q1.
xq1d  n1   n1   q1c  gnd  npn13G2  Nx=5
* 1.7 ohm, kept low so that Gm1 gives the global loop enough gain for S11
xre1  e1   gnd  gnd  rsil      w=10u  l=1.2u
* 3.0 pF puts the emitter zero near 30 GHz and lifts the slow corners' edge
xcpk  e1   gnd  cap_cmim  w=45u  l=45u
* 80 ohm, passes the 0.36 to 0.86 V left above n1 as 4.5 to 11 mA, of
* which Rf2 takes 1 to 2 mA; w 12u for 1 mA/um
xrc1  vcca n1   gnd  rppd      w=12u  l=3.4u
* Cn1, 20 fF, brings n1 to about 50 fF with its wiring. The local loop's
* pole at n1 damps the bond-wire peak at the fast corners; below 40 fF
* Vout/Ipd peaks by 1.6 dB at fast_cold, above 80 fF the pulse overshoots.
xcn1  n1   gnd  cap_cmim  w=3.6u  l=3.6u

* ---- Resistive Darlington ------------------------------------------------
* Nx 2, because Rc1 feeds its base hard while Q1 is off after start-up or
* PD release, and 5 mA then flows in its emitter
xq2a  q2ac n1   b2   gnd  npn13G2  Nx=2
* 490 ohm limits the collector share of a saturated Q2a during start-up
xrd2a vcca q2ac gnd  rppd      w=3u   l=5.4u
* 685 ohm, Q2a at about 1.3 mA
xr2a  b2   e2   gnd  rppd      w=2u   l=5u
* Nx 8, 12 mA from the servo, 1.5 mA an emitter. Saturated through Rcc
* with IREF missing or during start-up it carries up to 23 mA, which Nx 8
* keeps below 3.5 mA an emitter.
xq2b  out  b2   e2   gnd  npn13G2  Nx=8
* 7.4 ohm in rsil, the material of the servo reference, so the output stage
* current does not follow rsil's 3100 ppm/K; w 20u for the contact current
xre2  e2   gnd  gnd  rsil      w=20u  l=20u

* ---- Local and global feedback ---------------------------------------------
* 700 ohm, local shunt feedback, sets Zout and most of the gain. It is
* DC-coupled, because a coupling capacitor here stored the charge of an
* overload and held the output off its baseline for 8 ns. The 1 to 2 mA it
* carries from n1 to OUT comes out of Rc1.
xrf2  out  n1   gnd  rppd      w=2u   l=5.1u
* 110 ohm collector load. OUT follows VCCA less Rcc x 12 mA, lifted by Rf2's
* current, so this puts Vce(Q2b) near 1.35 V at fast_cold and 2.625 V, where
* OUT sits highest; w 12u for 14 mA
xrcc  vcca out  gnd  rppd      w=12u  l=4.8u
* 350 ohm, global shunt-series loop, DC-coupled from the base of Q2b, which
* sits 50 to 170 mV above IN over the corners. The loop samples Q2b's
* current through Re2 + 1/gm, so it takes a larger Rf1 than from e2 for the
* same match. Taken above the best match at slow_cold to damp the bond-wire
* peak, which the ESD diodes on IN raise at the fast corners.
xrf1  in   b2   gnd  rppd      w=2u   l=2.42u

* ---- Base feed -------------------------------------------------------------
* RB, 900 ohm. Rf1's 0.2 to 0.6 mA of DC leaves IN through it, so the VBIAS
* drive sits 0.05 to 0.55 V below IN. It sits beside Q1 so that IN stays
* inside this block and only VBIAS crosses to the bias block.
xrb   vbias in   gnd  rppd      w=2u   l=6.65u

* ---- Protection and power-down -------------------------------------------
* The kit's 2 kV diodes, about 45 fF on IN at its bias. The rail clamp
* between VCC and GND belongs to the pad ring.
xdin1 vcc  in   gnd  diodevdd_2kv
xdin2 vcc  in   gnd  diodevss_2kv
* n1 clamp, kept small so that a rising VCCA overrides it on release
* instead of holding n1 low under the Darlington
xcln  n1   pd   gnd  gnd  sg13_hv_nmos  w=1u  l=0.45u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends sorfeed_amp
