* pulse.sp    Photodiode pulse into sorfeed, transient and transimpedance
* ----------------------------------------------------------------------------
.include ../circuits/sorfeed.sp

.param vdd=2.5

* ---- Supply and bias --------------------------------------------------------
vcc    vcc   0     {vdd}
iref   vcc   iref  200u
vpd    pd    0     0

* ---- Photodiode and double bond wire ------------------------------------
* 200 uA for 200 ps between the 50 % points, 30 ps edges, starting at 100 ps;
* one pulse only, because the tail run watches the output for 50 ns after it
ipd    0     pdn   dc 0  ac 1  pulse(0 200u 100p 30p 30p 170p 1)
cpd    pdn   0     100f
lbond  pdn   in    0.5n

* ---- Device under test and load ---------------------------------------------
xdut   vcc   0     in   out  iref  pd   sorfeed
cbout  out   load  1u
rload  load  0     50

* ---- Bond pads ---------------------------------------------------------------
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

* ---- Edge and overshoot ----------------------------------------------------
tran 0.5p 600p
wrdata pulse.dat v(load)

* ---- Transimpedance --------------------------------------------------------
ac dec 40 100k 56.3g
let ztrans = v(load)
wrdata ztrans.dat ztrans

* ---- Tail, to 50 ns after the pulse ----------------------------------------
* The tail at 10 ps of maximum step is within 0.1 % of the one at 5 ps
* (extracted, tt, 2026-12-23).
tran 0.5p 50.5n 0 10p
wrdata tail.dat v(load)

* ---- HBT voltages through both transients ----------------------------------
set wr_vecnames
set wr_singlescale
setplot tran1
wrdata pulse_hbts.dat all
setplot tran2
wrdata tail_hbts.dat all
.endc

.end
