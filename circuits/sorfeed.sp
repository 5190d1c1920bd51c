* ----------------------------------------------------------------------------
* sorfeed.sp    Post-amplifier top level
* ----------------------------------------------------------------------------
* The blocks themselves come from sorfeed_amp.sp and sorfeed_bias.sp, which
* the testbench or the sign-off configuration supplies.

.subckt sorfeed vcc gnd in out iref pd

* ---- Blocks ----------------------------------------------------------------
xamp   vcca in  out e2 n1 gnd vbias      sorfeed_amp
xbias  vcc  vcca gnd vbias e2 n1 iref pd sorfeed_bias

.ends sorfeed
