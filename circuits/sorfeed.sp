* ----------------------------------------------------------------------------
* sorfeed.sp    Post-amplifier top level
* ----------------------------------------------------------------------------
* The blocks themselves come from sorfeed_amp.sp and sorfeed_bias.sp, which
* the testbench or the sign-off configuration supplies.

.subckt sorfeed vcc gnd in out iref pd

* ---- Blocks ----------------------------------------------------------------
xamp   vcc  vcca in   out  e2   gnd  vbias pd   n1s  sorfeed_amp
xbias  vcc  vcca gnd  vbias e2  iref pd   n1s  sorfeed_bias

.ends sorfeed
