* sparam.sp    S-parameters of sorfeed, 10 MHz to 56 GHz
* ----------------------------------------------------------------------------
.include ../circuits/sorfeed.sp

.param vdd=2.5

* ---- Supply and bias --------------------------------------------------------
vcc    vcc   0     {vdd}
iref   vcc   iref  200u
vpd    pd    0     0

* ---- Device under test -----------------------------------------------------
xdut   vcc   0     in   out  iref  pd   sorfeed

* ---- Bond pads ---------------------------------------------------------------
cpin   in    0     30f
cpout  out   0     30f
cpref  iref  0     30f
cppd   pd    0     30f
cpvcc  vcc   0     30f

* ---- Ports with DC blocks --------------------------------------------------
cbin   p1    in    1u
cbout  p2    out   1u
v1     p1    0     dc 0  ac 1  portnum 1  z0 50
v2     p2    0     dc 0  portnum 2  z0 50

.control
sp dec 40 10meg 56.3g
let Rbase = 50
wrs2p sparam.s2p
.endc

.end
