* noise.sp    Noise figure of sorfeed at 2 GHz from a 50 ohm source
* ----------------------------------------------------------------------------
.include ../circuits/sorfeed.sp

.param vdd=2.5

* ---- Supply and bias --------------------------------------------------------
vcc    vcc   0      {vdd}
irefa  vcc   irefa  200u
irefb  vcc   irefb  200u
vpd    pd    0      0

* ---- Two copies ------------------------------------------------------------
* Copy a has a noisy 50 ohm source and copy b a silent one, so the source's
* share of the output noise is the difference, at the simulated temperature.
vsrca  srca  0      dc 0  ac 1
rsrca  srca  pa     50
vsrcb  srcb  0      dc 0  ac 1
rsrcb  srcb  pb     50  noisy=0
cbina  pa    ina    1u
cbinb  pb    inb    1u

xduta  vcc   0      ina   outa  irefa  pd  sorfeed
xdutb  vcc   0      inb   outb  irefb  pd  sorfeed

cbouta outa  loada  1u
rloada loada 0      50
cboutb outb  loadb  1u
rloadb loadb 0      50

* ---- Bond pads ---------------------------------------------------------------
cpina  ina   0      30f
cpoua  outa  0      30f
cpinb  inb   0      30f
cpoub  outb  0      30f
cpref  irefa 0      30f
cprefb irefb 0      30f
cppd   pd    0      30f
cpvcc  vcc   0      30f

.control
noise v(loada) vsrca lin 1 2g 2g
set total = $&onoise_spectrum
noise v(loadb) vsrcb lin 1 2g 2g
let amplifier = onoise_spectrum
let total = $total
let nf_2ghz_db = 10 * log10(total^2 / (total^2 - amplifier^2))
echo "nf_2ghz_db = $&nf_2ghz_db"
.endc

.end
