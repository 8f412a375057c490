* =============================================================================
* modulator.spice  first-order switched-capacitor delta-sigma modulator
* =============================================================================

.subckt modulator vdd vss clk rst ib mp mn refp refn vcm bit bitb pd

Xclkgen      vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db cmp_clk pd clkgen

Xsc_int      vdd vss mp mn refp refn vcm p1 p1b p1d p1db p2 p2b p2d p2db
+            bit bitb rst ota_inp ota_inn ota_outp ota_outn sc_int

Xota         vdd vss ota_inp ota_inn ota_outp ota_outn vcm ib ota_outp ota_outn ota

Xcomparator  vdd vss ota_outp ota_outn cmp_clk bit bitb comparator

.ends modulator
