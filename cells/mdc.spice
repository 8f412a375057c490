* =============================================================================
* mdc.spice  Coomag magnetic-to-digital converter top level
* =============================================================================

.subckt mdc vdd vss clk int_rst refp refn vcm trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 bit magp magn pd
xbias vdd vss ib_mop ib_ota pd bias
xmop  vdd vss ib_mop refp refn trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vcm magp magn outp outn pd mop
xmod  vdd vss clk int_rst ib_ota outp outn refp refn vcm bit bitb pd modulator
.ends mdc
