* startup.sp    Supply ramp and PD cycle of sorfeed
* ----------------------------------------------------------------------------
.include ../circuits/sorfeed.sp

.param vdd=2.5

* ---- Supply, IREF and PD -----------------------------------------------------
* VCC ramps in 1 us with IREF already applied. PD is high from 5 to 8 us,
* with 200 ns edges, because sharper ones stall the HBT models at slow_hot.
vcca   vcca  0     pwl(0 0 1u {vdd})
irefa  vcca  irefa 200u
vpd    pd    0     pwl(0 0 5u 0 5.2u {vdd} 8u {vdd} 8.2u 0)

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

* ---- HBT vectors -----------------------------------------------------------
* Written by python3 benches/hbts.py from the circuit files
.save
+ v(xa.xamp.q1c) v(xa.xamp.e1) @q.xa.xamp.xq1.qnpn13g2[ie] v(xa.xamp.n1)
+ @q.xa.xamp.xq1d.qnpn13g2[ie] v(xa.xamp.q2ac) v(xa.xamp.b2) @q.xa.xamp.xq2a.qnpn13g2[ie] v(outa)
+ v(xa.e2) @q.xa.xamp.xq2b.qnpn13g2[ie] v(xa.xbias.rc) v(xa.xbias.sr) @q.xa.xbias.xqref.qnpn13g2[ie]
+ v(xa.xbias.oc) v(xa.xbias.se) @q.xa.xbias.xqout1.qnpn13g2[ie] @q.xa.xbias.xqout2.qnpn13g2[ie]
+ @q.xa.xbias.xqout3.qnpn13g2[ie] @q.xa.xbias.xqout4.qnpn13g2[ie] v(xa.xbias.mc) v(xa.xbias.sm)
+ @q.xa.xbias.xqm1.qnpn13g2[ie] @q.xa.xbias.xqm2.qnpn13g2[ie] @q.xa.xbias.xqm3.qnpn13g2[ie]
+ @q.xa.xbias.xqm4.qnpn13g2[ie] v(xa.xbias.xc) v(xa.xbias.sx) @q.xa.xbias.xqx1.qnpn13g2[ie]
+ @q.xa.xbias.xqx2.qnpn13g2[ie] @q.xa.xbias.xqx3.qnpn13g2[ie] @q.xa.xbias.xqx4.qnpn13g2[ie]
+ @q.xa.xbias.xqx5.qnpn13g2[ie]

.control
set num_threads=1
tran 1n 12u
set wr_vecnames
set wr_singlescale
wrdata startup.dat all
.endc

.end
