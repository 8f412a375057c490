* =============================================================================
* mop.spice  Magnetic operational amplifier with trim DAC
* =============================================================================

.subckt mop vdd vss ib refp refn b0 b1 b2 b3 b4 b5 b6 b7 vcm magp magn outp outn pd
xcore vdd vss inp inn magp magn auxp auxn outp outn vcm ib outp outn pd mop_core
xfb   outp outn inp inn vcm vss mop_fb
xdac  vdd vss refp refn b0 b1 b2 b3 b4 b5 b6 b7 auxp auxn trim_dac
.ends mop
