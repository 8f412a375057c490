Coomag modulator DC conversion and residual identity
* =============================================================================
* modulator_identity.sp  modulator DC conversion and residual identity
* =============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/ota.spice
.include cells/sc_int.spice
.include cells/comparator.spice
.include cells/clkgen.spice
.include cells/modulator.spice

.temp 27
.param vdd    = 1.8
.param vin    = 0.1

* --- Supplies and references -------------------------------------------------
Vdd      vdd      0        {vdd}
Vrefp    refp_src 0        0.98
Vrefn    refn_src 0        0.82
Vvcm     vcm_src  0        0.90
Rrefp    refp_src refp     100
Rrefn    refn_src refn     100
Rvcm     vcm_src  vcm      100
Crefp    refp     0        10n
Crefn    refn     0        10n
Cvcm     vcm      0        10n
Iib      vdd      ib       10u

* --- Clock and reset ---------------------------------------------------------
Vclk     clk_src  0        PULSE(0 {vdd} 0 2n 2n 498n 1u)
Rclk     clk_src  clk      50
Vrst     rst_src  0        PWL(0 {vdd} 3.005u {vdd} 3.007u 0)
Xrstbuf  rst_src  0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* --- Input -------------------------------------------------------------------
Vmp      mp       0        {0.9 + vin/2}
Vmn      mn       0        {0.9 - vin/2}

Xmodulator vdd 0 clk rst ib mp mn refp refn vcm bit bitb 0 modulator

.control
set num_threads=1
save v(bit) v(refp) v(refn) v(xmodulator.ota_outp) v(xmodulator.ota_outn) i(vdd)
foreach vin 0.1 -0.1 0
  alterparam vin = $vin
  reset
  tran 5n 259.3u

  * bit is read at each clk fall, in the integrating phase that uses it
  let ones = 0
  let k = 0
  while k < 256
    let tk = 3.5u + k * 1u
    meas tran bk find v(bit) at=$&tk
    if bk > 0.9
      let ones = ones + 1
    end
    let k = k + 1
  end

  * residual read in the sampling phase after the last integration
  meas tran vintp find v(xmodulator.ota_outp) at=259.25u
  meas tran vintn find v(xmodulator.ota_outn) at=259.25u
  meas tran refp_avg avg v(refp) from=3u to=259u
  meas tran refn_avg avg v(refn) from=3u to=259u
  let vref = refp_avg - refn_avg
  meas tran idd avg i(vdd) from=3u to=259u
  let vin_mv = $vin * 1000
  let sum_y = 2 * ones - 256
  let mean_y = sum_y / 256
  let vin_over_vref = $vin / vref
  let vint_mv = (vintp - vintn) * 1000
  let count = sum_y + 4 * (vintp - vintn) / vref
  let identity_error_lsb = count - 256 * $vin / vref
  let supply_ua = -idd * 1e6
  print vin_mv mean_y vin_over_vref vint_mv count identity_error_lsb supply_ua
  rusage time
end
.endc

.end
