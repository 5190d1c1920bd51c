* supply.sp    Supply rejection of sorfeed, VCC to OUT
* ----------------------------------------------------------------------------
.include ../circuits/sorfeed.sp

.param vdd=2.5

* ---- Supplies and bias -----------------------------------------------------
* One supply per copy, each carrying the AC stimulus; the copies share only
* ground, so one sweep gives both transfers. The 10 mV tone at 1 MHz checks
* the sweep in a transient, because npn13G2's self-heating makes AC results
* below about 30 MHz unreliable.
vccp   vccp  0     dc {vdd}  ac 1  sin({vdd} 10m 1meg)
vccs   vccs  0     dc {vdd}  ac 1  sin({vdd} 10m 1meg)
irefp  vccp  irefp 200u
irefs  vccs  irefs 200u
vpd    pd    0     0

* ---- Photodiode copy: dark photodiode and double bond wire -----------------
ipd    0     pdn   0
cpd    pdn   0     100f
lbond  pdn   inp   0.5n
xp     vccp  0     inp  outp  irefp  pd  sorfeed

* ---- 50 ohm copy: source resistance behind a DC block ----------------------
cbin   srcs  ins   1u
rsrc   srcs  0     50
xs     vccs  0     ins  outs  irefs  pd  sorfeed

* ---- Loads through DC blocks -----------------------------------------------
cboutp outp  loadp 1u
rloadp loadp 0     50
cbouts outs  loads 1u
rloads loads 0     50

* ---- Bond pads -------------------------------------------------------------
cpinp  inp   0     30f
cpoutp outp  0     30f
cprefp irefp 0     30f
cpvccp vccp  0     30f
cpins  ins   0     30f
cpouts outs  0     30f
cprefs irefs 0     30f
cpvccs vccs  0     30f
cppd   pd    0     30f

.control
set num_threads=1
save v(loadp) v(vccp) v(loads) v(vccs)

* ---- Sweep -----------------------------------------------------------------
ac dec 100 100k 10g
let rejection = v(loadp) / v(vccp)
let rejection_source = v(loads) / v(vccs)
wrdata supply_photodiode.dat rejection
wrdata supply_source.dat rejection_source

* ---- Tone, the last four cycles after the bias loops settle ----------------
set wr_vecnames
set wr_singlescale
tran 5n 8u 0 5n
wrdata supply_tone.dat v(loadp) v(vccp) v(loads) v(vccs)
.endc

.end
