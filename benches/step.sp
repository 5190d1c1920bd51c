* step.sp    Servo and supply regulator steps, Q2b and Q1 currents
* ----------------------------------------------------------------------------

.param vdd=2.5

* ---- Supply, IREF and PD -----------------------------------------------------
* VCC ramps in 1 us and steps up by 50 mV at 20 us. IREF steps from 200 to
* 220 uA at 10 us and back to 200 uA at 15 us, so each step is 10 % of the
* nominal current. Every edge takes 10 ns, far faster than the servo. The
* first step waits until 10 us, because at slow_hot the Q2b current still
* drifts by 0.25 % in the half microsecond before 5 us.
vcc    vcc   0     pwl(0 0 1u {vdd} 20u {vdd} 20.01u {vdd + 0.05})
iref   vcc   iref  pwl(0 200u 10u 200u 10.01u 220u 15u 220u 15.01u 200u)
vpd    pd    0     0

* ---- Load step on VCCA -------------------------------------------------------
* 1 mA drawn from VCCA from 25 to 30 us, 6 % of what the header carries
iload  vcca  0     pwl(0 0 25u 0 25.01u 1m 30u 1m 30.01u 0)

* ---- Device under test -------------------------------------------------------
* The blocks are placed here as in circuits/sorfeed.sp, with its ports on
* this deck's nets, because the load above must reach VCCA, which is no pin
* of the top level. A test holds these two lines to the top level.
xamp   vcc   vcca  in    out   e2    0     vbias pd    n1s   sorfeed_amp
xbias  vcc   vcca  0     vbias e2    iref  pd    n1s   sorfeed_bias

* ---- Photodiode and load -------------------------------------------------------
cpd    pdn   0     100f
lbond  pdn   in    0.5n
* 100 pF coupling, so that OUT reaches its level within the run
cbout  out   load  100p
rload  load  0     50

* ---- Bond pads ---------------------------------------------------------------
cpin   in    0     30f
cpout  out   0     30f
cpref  iref  0     30f
cppd   pd    0     30f

* ---- Saved vectors ---------------------------------------------------------
.save v(vcca)

* ---- HBT vectors -----------------------------------------------------------
* Written by python3 benches/hbts.py from the circuit files
.save
+ @q.xamp.xq2b.qnpn13g2[ie] @q.xamp.xq1.qnpn13g2[ic]

.control
set num_threads=1
tran 2n 35u
set wr_vecnames
set wr_singlescale
wrdata step.dat all
.endc

.end
