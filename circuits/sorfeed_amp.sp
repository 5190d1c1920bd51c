* ----------------------------------------------------------------------------
* sorfeed_amp.sp    Kukielka dual-feedback amplifier core
* ----------------------------------------------------------------------------
* Resistances below are at the typical corner, end resistance included
* (rsil 7 ohm/sq + 4.5 ohm*um/w per end, rppd 260 ohm/sq + 35 ohm*um/w per end).

.subckt sorfeed_amp vcca in out e2 n1 gnd vbias

* ---- Input stage -----------------------------------------------------------
* Nx 6 keeps Q1 at or below 2.5 mA an emitter at fast_hot, where Rc1 passes
* up to 14 mA.
xq1   q1c  in   e1   gnd  npn13G2  Nx=6
* Collector drop of Q1. A diode holds Vce(Q1) near Vbe + Ve2 - Ve1 at any
* current, where a resistor would pass the supply step on to Q1.
xq1d  n1   n1   q1c  gnd  npn13G2  Nx=6
* 1.7 ohm, kept low so that Gm1 gives the global loop enough gain for S11
xre1  e1   gnd  gnd  rsil      w=10u  l=1.2u
* 3.0 pF puts the emitter zero near 30 GHz and lifts the slow corners' edge
xcpk  e1   gnd  cap_cmim  w=45u  l=45u
* 80 ohm, sets Q1 at 3 to 12 mA from the 0.36 to 0.86 V left above n1; w 12u
* for 1.2 mA/um
xrc1  vcca n1   gnd  rppd      w=12u  l=3.4u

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
* 555 ohm, local shunt feedback, sets Zout and most of the gain
xrf2  f2   n1   gnd  rppd      w=2u   l=4u
* Cf2, 7.4 pF in one 70 um plate, corner at 39 MHz with Rf2. It keeps
* Rf2's DC out of Rc1, so that Q1 takes the whole Rc1 current at slow_cold.
* Its bottom plate loads OUT with about 40 fF, which is why it is no larger.
xcf2a f2   out  cap_cmim  w=70u  l=70u
* 110 ohm collector load. With Rf2 AC-coupled OUT follows VCCA less Rcc x
* 12 mA, so this puts Vce(Q2b) near 1.35 V at fast_cold and 2.625 V, where
* OUT sits highest; w 12u for 14 mA
xrcc  vcca out  gnd  rppd      w=12u  l=4.8u
* 230 ohm, global shunt-series loop, sets Zin near 50 ohm. Taken above the
* best match at slow_cold so that Vout/Ipd peaks by at most 1 dB at the fast
* corners, where the bond wire resonates with the input near 22 GHz.
xrf1  in   f1   gnd  rppd      w=2u   l=1.5u
* Cf1, 22 pF in three plates of 70 um (MIM.g allows 75 um), corner at
* 31 MHz with Rf1. It blocks DC because IN sits near 0.9 V and e2 near 0.1 V.
* Each bottom plate puts about 40 fF on e2, which lifts the pulse overshoot
* at the fast corners, so Cf1 is held to what S11 at 100 MHz needs.
xcf1a f1   e2   cap_cmim  w=70u  l=70u
xcf1b f1   e2   cap_cmim  w=70u  l=70u
xcf1c f1   e2   cap_cmim  w=70u  l=70u

* ---- Base feed -------------------------------------------------------------
* RB, 2 kohm, 40 times the 50 ohm input. It sits beside Q1 so that IN stays
* inside this block and only VBIAS crosses to the bias block.
xrb   vbias in   gnd  rppd      w=2u   l=15.1u

.ends sorfeed_amp
