MOP feedback network closed-loop ratio at DC
* =============================================================================
* mop_fb_ratio.sp  closed-loop ratio of each feedback half
* =============================================================================

* --- Differential drive about vcm --------------------------------------------
* 100 mV a side is about the MOP's output at full scale. The opposite drives
* leave the vcm port without current, as in operation.
vvcm     vcm      0        0.90
voutp    outp     0        1.00
voutn    outn     0        0.80

xfb      outp outn inp inn vcm 0 mop_fb

.control
op
let ratio_p = (v(outp) - v(vcm)) / (v(inn) - v(vcm))
let ratio_n = (v(outn) - v(vcm)) / (v(inp) - v(vcm))
print ratio_p ratio_n
echo "ratio = $&ratio_p"
echo "ratio = $&ratio_n"
.endc
.end
