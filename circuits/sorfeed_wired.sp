* ----------------------------------------------------------------------------
* sorfeed_wired.sp    Top level with wire-load estimates, schematic runs
* ----------------------------------------------------------------------------
* The cell sorfeed of the configurations that stay on the schematic. The
* blocks come from sorfeed_amp.sp and sorfeed_bias.sp, which the sign-off
* configuration supplies.

.subckt sorfeed vcc gnd in out iref pd

* ---- Blocks ----------------------------------------------------------------
xamp   vcca in  out e2 n1 gnd vbias      sorfeed_amp
xbias  vcc  vcca gnd vbias e2 n1 iref pd sorfeed_bias

* ---- Wire-load estimates --------------------------------------------------
* Lumped estimates of the routing on each top-level net. The extraction
* holds that wiring, so the estimates stay out of sorfeed.sp. IN and OUT carry
* about 100 um of 2 um Metal2 to their pads, e2 the common return of Re2,
* Cf1 and the servo sense, n1 the short run from Rc1 to the Darlington.
cwin   in   gnd  15f
cwout  out  gnd  15f
cwe2   e2   gnd  20f
cwn1   n1   gnd  8f
cwvcca vcca gnd  40f
cwvb   vbias gnd 5f

.ends sorfeed
