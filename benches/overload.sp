* overload.sp    Overload recovery and compression of sorfeed
* ----------------------------------------------------------------------------
.include ../circuits/sorfeed.sp

.param vdd=2.5

* ---- Supply and bias -------------------------------------------------------
vcc    vcc   0     {vdd}
iref   vcc   iref  200u
vpd    pd    0     0

* ---- Photodiode and double bond wire ---------------------------------------
* Pulses of 200 ps between the 50 % points with 30 ps edges, one each; the
* control section sets their amplitudes run by run.
ipd    0     pdn   dc 0  pulse(0 20u 100p 30p 30p 170p 1)
iecho  0     pdn   dc 0  pulse(0 0 3.1n 30p 30p 170p 1)
cpd    pdn   0     100f
lbond  pdn   in    0.5n

* ---- Device under test and load --------------------------------------------
xdut   vcc   0     in   out  iref  pd   sorfeed
cbout  out   load  1u
rload  load  0     50

* ---- Bond pads -------------------------------------------------------------
cpin   in    0     30f
cpout  out   0     30f
cpref  iref  0     30f
cppd   pd    0     30f
cpvcc  vcc   0     30f

* ---- HBT vectors -----------------------------------------------------------
* Written by python3 benches/hbts.py from the circuit files
.save
+ v(xdut.xamp.q1c) v(xdut.xamp.e1) v(xdut.xamp.n1) v(xdut.xamp.q2ac) v(xdut.xamp.b2) v(out)
+ v(xdut.e2) v(xdut.xbias.rc) v(xdut.xbias.sr) v(xdut.xbias.oc) v(xdut.xbias.se) v(xdut.xbias.mc)
+ v(xdut.xbias.sm) v(xdut.xbias.xc) v(xdut.xbias.sx)

.control
set num_threads=1
save v(load)

* ---- Peak against amplitude, the first run also the lone 20 uA pulse -------
foreach amplitude 20u 100u 200u 300u 400u 500u 550u 600u 700u 800u 1000u 2000u
  alter @ipd[pulse] = [ 0 $amplitude 100p 30p 30p 170p 1 ]
  tran 0.5p 600p
  wrdata amplitude_{$amplitude}.dat v(load)
end

* ---- 2 mA pulse, watched for 300 ns after it -------------------------------
* The HBTs saturate here, so the early tail moves with the maximum step and
* had not converged at 0.1 ps: at 3.1 ns the output read 15.4, 15.1, 14.5
* and 13.0 mV at 20, 2, 0.5 and 0.1 ps. The recovery read 276.03 ns at 40 ps,
* 276.03 ns at 20 ps and 274.86 ns at 2 ps (slow_hot, extracted, 2026-12-23).
* The largest Vce, Q2b's, read 1.6309 V at 40 ps and 1.6316 V at 20 ps
* (fast_cold, schematic).
alter @ipd[pulse] = [ 0 2m 100p 30p 30p 170p 1 ]
tran 1p 300.5n 0 40p
wrdata overload.dat v(load)
set wr_vecnames
set wr_singlescale
wrdata overload_hbts.dat all
unset wr_vecnames
unset wr_singlescale

* ---- 2 mA pulse and a 20 uA echo 3 ns later --------------------------------
alter @iecho[pulse] = [ 0 20u 3.1n 30p 30p 170p 1 ]
tran 1p 10n 0 20p
wrdata echo.dat v(load)
.endc

.end
