* ----------------------------------------------------------------------------
* sorfeed_wired.sp    Top level with wire-load estimates, schematic runs
* ----------------------------------------------------------------------------
* The cell sorfeed of the configurations that stay on the schematic. The
* blocks come from sorfeed_amp.sp and sorfeed_bias.sp, which the sign-off
* configuration supplies.

.subckt sorfeed vcc gnd in out iref pd

* ---- Blocks ----------------------------------------------------------------
xamp   vcc  vcca in   out  e2   gnd  vbias pd   n1s  sorfeed_amp
xbias  vcc  vcca gnd  vbias e2  iref pd   n1s  sorfeed_bias

* ---- Wire-load estimates --------------------------------------------------
* Each net's total capacitance in the extraction of the drawn top cell, MIM
* bottom plates included, lumped to ground. The extraction holds that wiring,
* so the estimates stay out of sorfeed.sp.
cwin   in    gnd  38f
cwout  out   gnd  32f
cwe2   e2    gnd  29f
cwvcca vcca  gnd  1.44p
cwvb   vbias gnd  82f

.ends sorfeed
