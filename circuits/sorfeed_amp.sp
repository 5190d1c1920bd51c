* ----------------------------------------------------------------------------
* sorfeed_amp.sp    Kukielka dual-feedback amplifier core
* ----------------------------------------------------------------------------
* Resistances below are at the typical corner, end resistance included
* (rsil 7 ohm/sq + 4.5 ohm*um/w per end, rppd 260 ohm/sq + 35 ohm*um/w per end).

.subckt sorfeed_amp vcc vcca in out e2 gnd vbias pd n1s

* ---- Input stage -----------------------------------------------------------
* Nx 5, 0.66 mA an emitter at the regulated 3.3 mA
xq1   q1c  in   e1   gnd  npn13G2  Nx=5
* Collector drop of Q1. A diode holds Vce(Q1) near Vbe + Ve2 - Ve1 at any
* current, where a resistor would pass the supply step on to Q1.
xq1d  n1   n1   q1c  gnd  npn13G2  Nx=5
* 1.7 ohm, kept low so that Gm1 gives the global loop enough gain for S11
xre1  e1   gnd  gnd  rsil      w=10u  l=1.2u
* 3.0 pF puts the emitter zero near 30 GHz and lifts the slow corners' edge
xcpk  e1   gnd  cap_cmim  w=45u  l=45u
* 80 ohm in rsil, matched to the regulator's Rx, so Q1 runs at 3.2 to
* 3.4 mA at every corner while the drop follows rsil's temperature
* coefficient: 0.21 V at fast_cold to 0.40 V at slow_hot, which keeps the
* first stage's gain (drop over kT/q) nearly flat over temperature
xrc1  vcca n1   gnd  rsil      w=4u   l=44.4u
* n1 sense of the supply regulator, 40 kohm into 5 pF at the error
* amplifier. The 200 ns filter keeps n1's 0.6 V dip during an overload out
* of the regulator, which would otherwise hold VCCA low for tens of ns.
xrsn  n1   n1s  gnd  rppd      w=0.5u l=76.7u

* ---- Resistive Darlington ------------------------------------------------
* Nx 2, because Rc1 feeds its base hard while Q1 is off after start-up or
* PD release
xq2a  q2ac n1   b2   gnd  npn13G2  Nx=2
* 50 ohm, 85 mV at 1.7 mA, so that Q2a's collector stays 0.13 to 0.30 V
* above n1 inside the 0.21 to 0.40 V left by the regulator
xrd2a vcca q2ac gnd  rppd      w=6u   l=0.88u
* 685 ohm, Q2a at about 1.7 mA with Rf1's DC
xr2a  b2   e2   gnd  rppd      w=2u   l=5u
* Nx 12, 12 mA from the servo, 1 mA an emitter. An overload cuts it off and
* cools it, and its self-heating then sets the recovery; twelve emitters
* spread the heat.
xq2b  out  b2   e2   gnd  npn13G2  Nx=12
* 7.0 ohm in rsil, the material of the servo reference, so the output stage
* current does not follow rsil's 3100 ppm/K; 93 mV at 13 mA
xre2  e2   gnd  gnd  rsil      w=20u  l=18.71u

* ---- Decoupling ------------------------------------------------------------
* 20 pF on VCCA, the load of the supply regulator, in four plates beside the
* Rc1 and Rcc risers
xcd1  vcca gnd  cap_cmim  w=58u  l=58u
xcd2  vcca gnd  cap_cmim  w=58u  l=58u
xcd3  vcca gnd  cap_cmim  w=58u  l=58u
xcd4  vcca gnd  cap_cmim  w=58u  l=58u

* ---- Local and global feedback ---------------------------------------------
* 1.5 kohm, local shunt feedback. It is DC-coupled, because a coupling
* capacitor here would store an overload's charge and hold the output off
* its baseline for several ns. Its 0.4 mA from n1 to OUT comes out of Rc1's
* regulated current. It damps the output stage, which a weaker local loop
* leaves overshooting at slow_hot.
xrf2  out  n1   gnd  rppd      w=2u   l=11.27u
* 71 ohm collector load. OUT sits at VCCA less Rcc x 12 mA, 1.27 to 1.33 V
* at every corner and supply, at least 0.40 V above Q2b's Vbe and with
* Vce(Q2b) at most 1.38 V through the 200 uA pulse; w 12u for 13 mA
xrcc  vcca out  gnd  rppd      w=12u  l=3.0u
* 250 ohm, global shunt-series loop, DC-coupled from the base of Q2b, which
* sits about 0.1 V above IN. The loop samples Q2b's current through
* Re2 + 1/gm. 250 ohm matches IN at the regulated Q1 current.
xrf1  in   b2   gnd  rppd      w=2u   l=1.65u

* ---- Base feed -------------------------------------------------------------
* RB, 900 ohm. Rf1's DC of about 0.5 mA leaves IN through it, so the VBIAS
* drive sits 0.2 to 0.4 V below IN. It sits beside Q1 so that IN stays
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
