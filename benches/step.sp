* step.sp    Servo steps of IREF and VCC, Q2b current
* ----------------------------------------------------------------------------
.include ../circuits/sorfeed.sp

.param vdd=2.5

* ---- Supply, IREF and PD -----------------------------------------------------
* VCC ramps in 1 us and steps up by 50 mV at 15 us. IREF steps from 200 to
* 220 uA at 5 us and back to 200 uA at 10 us, so each step is 10 % of the
* nominal current. Every edge takes 10 ns, far faster than the servo.
vcca   vcca  0     pwl(0 0 1u {vdd} 15u {vdd} 15.01u {vdd + 0.05})
irefa  vcca  irefa pwl(0 200u 5u 200u 5.01u 220u 10u 220u 10.01u 200u)
vpd    pd    0     0

* ---- Device under test, photodiode and load --------------------------------
xa     vcca  0     ina   outa  irefa  pd  sorfeed
cpd    pdn   0     100f
lbond  pdn   ina   0.5n
* 100 pF coupling, so that OUT reaches its level within the run
cboa   outa  loada 100p
rloa   loada 0     50

* ---- Bond pads ---------------------------------------------------------------
cpina  ina   0     30f
cpoua  outa  0     30f
cpra   irefa 0     30f
cppd   pd    0     30f

* ---- Saved vectors ---------------------------------------------------------
.save @q.xa.xamp.xq2b.qnpn13g2[ie]

.control
tran 2n 20u
set wr_vecnames
set wr_singlescale
wrdata step.dat @q.xa.xamp.xq2b.qnpn13g2[ie]
.endc

.end
