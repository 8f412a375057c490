Trim DAC transfer over all 256 codes
* =============================================================================
* trim_dac_dc.sp  trim DAC output at every code
* =============================================================================

.include ../cells/trim_dac.spice
.param vdd=1.8

* --- Supply and references -----------------------------------------------------
vvdd     vdd      0        {vdd}
vrefp    refp_in  0        0.98
rrefp    refp_in  refp     100
crefp    refp     0        10n
vrefn    refn_in  0        0.82
rrefn    refn_in  refn     100
crefn    refn     0        10n

* --- Code ------------------------------------------------------------------------
* One DC sweep steps the code, and each bit is cut from it. The half-code offset
* keeps floor() clear of rounding at the integers.
vcode    code     0        0
bb0      b0       0        V = {vdd} * (floor((v(code) + 0.5) / 1)   - 2 * floor((v(code) + 0.5) / 2))
bb1      b1       0        V = {vdd} * (floor((v(code) + 0.5) / 2)   - 2 * floor((v(code) + 0.5) / 4))
bb2      b2       0        V = {vdd} * (floor((v(code) + 0.5) / 4)   - 2 * floor((v(code) + 0.5) / 8))
bb3      b3       0        V = {vdd} * (floor((v(code) + 0.5) / 8)   - 2 * floor((v(code) + 0.5) / 16))
bb4      b4       0        V = {vdd} * (floor((v(code) + 0.5) / 16)  - 2 * floor((v(code) + 0.5) / 32))
bb5      b5       0        V = {vdd} * (floor((v(code) + 0.5) / 32)  - 2 * floor((v(code) + 0.5) / 64))
bb6      b6       0        V = {vdd} * (floor((v(code) + 0.5) / 64)  - 2 * floor((v(code) + 0.5) / 128))
bb7      b7       0        V = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))

* --- DAC ------------------------------------------------------------------------
xdac     vdd 0 refp refn b0 b1 b2 b3 b4 b5 b6 b7 dac mid trim_dac

* A step is 62.5 uV on a 0.9 V level, and the idle selector branches float. With
* the default tolerances the sweep stops its iterations hundreds of uV short on
* some codes, so both tolerances are tightened.
.options reltol=1e-8 vntol=1e-12

.control
save v(dac) v(mid)
dc vcode 0 255 1
wrdata trim_dac_dc.data v(dac) v(mid)
.endc
.end
