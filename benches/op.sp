* op.sp    Operating point of sorfeed, active then powered down
* ----------------------------------------------------------------------------
.include ../circuits/sorfeed.sp

.param vdd=2.5

* ---- Supplies ----------------------------------------------------------------
* One supply per copy, and one for the IREF sources, so that each current
* can be read. The 1 us ramp keeps the HBT self-heating from stalling at zero
* current. PD rises at 4 us with a 500 ns edge, because sharper ones stall
* the HBT models at slow_hot and fast_hot.
vcc_a  vcc_a 0     pwl(0 0 1u {vdd})
vcc_b  vcc_b 0     pwl(0 0 1u {vdd})
vcc_c  vcc_c 0     pwl(0 0 1u {vdd})
vref   vref  0     pwl(0 0 1u {vdd})
vpd    pd    0     pwl(0 0 4u 0 4.5u {vdd})

* ---- Copies --------------------------------------------------------------------
* a: dark photodiode, b: 20 uA of DC photocurrent into IN, c: IREF pin open
irefa  vref  irefa 200u
irefb  vref  irefb 200u
iphoto 0     inb   20u

xa     vcc_a 0     ina   outa  irefa  pd  sorfeed
xb     vcc_b 0     inb   outb  irefb  pd  sorfeed
xc     vcc_c 0     inc   outc  irefc  pd  sorfeed

* ---- Loads and bond pads ---------------------------------------------------
* 100 pF coupling, because a 1 uF block would still be charging through Rcc
* at the end of the run
cboa   outa  loada 100p
rloa   loada 0     50
cbob   outb  loadb 100p
rlob   loadb 0     50
cboc   outc  loadc 100p
rloc   loadc 0     50
cpina  ina   0     30f
cpinb  inb   0     30f
cpinc  inc   0     30f
cpoua  outa  0     30f
cpoub  outb  0     30f
cpouc  outc  0     30f
cpra   irefa 0     30f
cprb   irefb 0     30f
cprc   irefc 0     30f
cppd   pd    0     30f

* ---- Saved vectors ---------------------------------------------------------
.save v(vcc_a) v(xa.vcca) i(vcc_a) i(vref)

* ---- HBT vectors -----------------------------------------------------------
* Written by python3 benches/hbts.py from the circuit files
.save
+ v(xa.xamp.q1c) v(ina) v(xa.xamp.e1) @q.xa.xamp.xq1.qnpn13g2[ie] v(xa.xamp.n1)
+ @q.xa.xamp.xq1d.qnpn13g2[ie] v(xa.xamp.q2ac) v(xa.xamp.b2) @q.xa.xamp.xq2a.qnpn13g2[ie] v(outa)
+ v(xa.e2) @q.xa.xamp.xq2b.qnpn13g2[ie] v(xa.xbias.rc) v(xa.xbias.line) v(xa.xbias.sr)
+ @q.xa.xbias.xqref.qnpn13g2[ie] v(xa.xbias.oc) v(xa.xbias.se) @q.xa.xbias.xqout1.qnpn13g2[ie]
+ @q.xa.xbias.xqout2.qnpn13g2[ie] @q.xa.xbias.xqout3.qnpn13g2[ie] @q.xa.xbias.xqout4.qnpn13g2[ie]
+ v(xa.xbias.mc) v(xa.xbias.sm) @q.xa.xbias.xqm1.qnpn13g2[ie] @q.xa.xbias.xqm2.qnpn13g2[ie]
+ @q.xa.xbias.xqm3.qnpn13g2[ie] @q.xa.xbias.xqm4.qnpn13g2[ie] v(xa.xbias.xc) v(xa.xbias.sx)
+ @q.xa.xbias.xqx1.qnpn13g2[ie] @q.xa.xbias.xqx2.qnpn13g2[ie] @q.xa.xbias.xqx3.qnpn13g2[ie]
+ @q.xa.xbias.xqx4.qnpn13g2[ie] @q.xa.xbias.xqx5.qnpn13g2[ie] v(xb.xamp.q1c) v(inb) v(xb.xamp.e1)
+ @q.xb.xamp.xq1.qnpn13g2[ie] v(xb.xamp.n1) @q.xb.xamp.xq1d.qnpn13g2[ie] v(xb.xamp.q2ac)
+ v(xb.xamp.b2) @q.xb.xamp.xq2a.qnpn13g2[ie] v(outb) v(xb.e2) @q.xb.xamp.xq2b.qnpn13g2[ie]
+ v(xb.xbias.rc) v(xb.xbias.line) v(xb.xbias.sr) @q.xb.xbias.xqref.qnpn13g2[ie] v(xb.xbias.oc)
+ v(xb.xbias.se) @q.xb.xbias.xqout1.qnpn13g2[ie] @q.xb.xbias.xqout2.qnpn13g2[ie]
+ @q.xb.xbias.xqout3.qnpn13g2[ie] @q.xb.xbias.xqout4.qnpn13g2[ie] v(xb.xbias.mc) v(xb.xbias.sm)
+ @q.xb.xbias.xqm1.qnpn13g2[ie] @q.xb.xbias.xqm2.qnpn13g2[ie] @q.xb.xbias.xqm3.qnpn13g2[ie]
+ @q.xb.xbias.xqm4.qnpn13g2[ie] v(xb.xbias.xc) v(xb.xbias.sx) @q.xb.xbias.xqx1.qnpn13g2[ie]
+ @q.xb.xbias.xqx2.qnpn13g2[ie] @q.xb.xbias.xqx3.qnpn13g2[ie] @q.xb.xbias.xqx4.qnpn13g2[ie]
+ @q.xb.xbias.xqx5.qnpn13g2[ie] v(xc.xamp.q1c) v(inc) v(xc.xamp.e1) @q.xc.xamp.xq1.qnpn13g2[ie]
+ v(xc.xamp.n1) @q.xc.xamp.xq1d.qnpn13g2[ie] v(xc.xamp.q2ac) v(xc.xamp.b2)
+ @q.xc.xamp.xq2a.qnpn13g2[ie] v(outc) v(xc.e2) @q.xc.xamp.xq2b.qnpn13g2[ie] v(xc.xbias.rc)
+ v(xc.xbias.line) v(xc.xbias.sr) @q.xc.xbias.xqref.qnpn13g2[ie] v(xc.xbias.oc) v(xc.xbias.se)
+ @q.xc.xbias.xqout1.qnpn13g2[ie] @q.xc.xbias.xqout2.qnpn13g2[ie] @q.xc.xbias.xqout3.qnpn13g2[ie]
+ @q.xc.xbias.xqout4.qnpn13g2[ie] v(xc.xbias.mc) v(xc.xbias.sm) @q.xc.xbias.xqm1.qnpn13g2[ie]
+ @q.xc.xbias.xqm2.qnpn13g2[ie] @q.xc.xbias.xqm3.qnpn13g2[ie] @q.xc.xbias.xqm4.qnpn13g2[ie]
+ v(xc.xbias.xc) v(xc.xbias.sx) @q.xc.xbias.xqx1.qnpn13g2[ie] @q.xc.xbias.xqx2.qnpn13g2[ie]
+ @q.xc.xbias.xqx3.qnpn13g2[ie] @q.xc.xbias.xqx4.qnpn13g2[ie] @q.xc.xbias.xqx5.qnpn13g2[ie]
+ @q.xa.xamp.xq1.qnpn13g2[ic]

.control
set num_threads=1
tran 2n 6u
set wr_vecnames
set wr_singlescale
wrdata op.dat all
.endc

.end
