=============================================================================
design_review.rst  review findings of the converter plan
=============================================================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it and worked concrete
cases by hand. A second reading of the plan and the specification added cases S1 and S2. The table
below gives each failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sensor current of gm_sum x 12.4 uV/mT x B between magp and magn gives 2I/gm_half = 49.6 uV/mT
       at the gates, so +80 mT puts 397 mV on a 160 mV reference and every gain reading saturates.
     - Serious
     - The bench sets I = (gm_sum/4) x 12.4 uV/mT x B.
     - Closed-loop sensor test against a 0.992 mV gate source within 1% (tests/test_sensor_loop.py),
       the unit test of the scale, and the gain_typical row.
   * - R2
     - With R1 between inp and inn the gain is 1 + 2R2/R1 = 201, and with no common-mode reference the
       gates follow the outputs, so a start from 0 V at ss, -40 C and 1.62 V can hold the MOP dead.
     - Serious
     - R1 returns each input to vcm. The CMFB acts on the first stage with authority over the whole
       folding current.
     - bias_startup from all nodes at 0 V at -40 C and 1.62 V, mop_pm_common_mode and the gain rows.
   * - R3
     - The trim shift on top of +-80 mT lands at 151 mT, 117% of full scale, and the clipped
       integrator moves the test gain by about 4%.
     - Serious
     - Field readings use the unshifted trim. The shift is read at 0 mT only, against the mean of the
       two field readings. A change of tm_shift restarts the conversion.
     - testmode_gain in the convert bench. The logic case that changes tm_shift mid-conversion comes
       with the logic.
   * - R4
     - A reset-integrator DC reading counts the OTA offset once, while the running integrator counts
       it on Cin and on Cref.
     - Serious
     - The offset bench weights the OTA offset by (1 + Cref/Cin). The OTA pair is sized for about
       1 mV rms.
     - offset_trimmed and the unit test of the weighting (tests/test_trim.py).
   * - R5
     - Bisection stops on one side of the zero and can leave a whole 4.41 mT code.
     - Moderate
     - The search compares the two codes around the zero and keeps the better.
     - Unit test of the search on a known trim transfer, both slopes and both neighbours
       (tests/test_trim.py), and offset_trimmed.
   * - R6
     - A weak-inversion aux pair spans only +-4.3 mV at -40 C, and its end steps shrink to a third,
       so a part trimmed far from mid-code fails the 3% test-mode limit.
     - Moderate
     - The plan's degenerated pair was built first and missed the test-mode limit at ss and ff.
       The aux pair is now undegenerated, at the main pair's current density and 0.875 of its
       width, driven with +-8 mV from a DAC string that spans 16 mV.
     - testmode_gain in the convert bench at every corner, and `make trim-sweep`, outside CI: in
       run T3 every step of the 256 codes lay within 2.0% of the mid-code step at the three
       corners, and every code was testable within 3%.
   * - R7
     - The output filter's loss was taken as f_s Cin Rf (1%), which is wrong for a filter that settles.
     - Moderate
     - Rf Cb is near 50 ns, so the residue Cin/(Cin + Cb) exp(-T1/tau) is negligible, and the model
       takes it from the circuit values and the real phase lengths.
     - model_agreement, once the model is built.
   * - R8
     - Seven chain readings a corner at 3 to 5 minutes each exceed the CI time.
     - Moderate
     - One convert bench makes the three readings a corner and prints every chain figure. Faults aim
       at short benches.
     - The CPU seconds a clock and each bench's CPU time, recorded in the README.
   * - S1
     - With the beta multiplier in its zero-current state, the feedback resistors alone pull the MOP
       outputs to vcm in a few microseconds, so a time taken on the output common mode alone passes
       with no block biased.
     - Serious
     - The start-up time ends only when the output common mode is within 20 mV of vcm and ib_mop,
       ib_ota and the MOP supply current are within 10% of their operating-point values.
     - bias_startup, and the unit tests of the start-up measurement (tests/test_startup_time.py).
   * - S2
     - A change of trim_in mid-conversion is not a restart, so the next code mixes two trims and can
       send the trim search the wrong way.
     - Serious
     - Any change of trim_out, from trim_in or tm_shift, restarts the conversion, resets the
       integrator and clears code_valid.
     - The cocotb bench's trim_in and tm_shift changes mid-conversion (tests/logic/conversion.py,
       row logic_bench).

2. Findings on the work beyond the specification
================================================

The plan for drawing every leaf, the two-stage trim DAC, the conversion-length modes and the
power-down was reviewed in the same way before that work began. The table below gives each
failing case, its severity, the fix and the test or run that covers it. B4, B7 and B8 belong to
the conversion-length and power-down work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At ff, 125 C and 1.62 V the folding sources, their cascodes and the CMFB copy leave
       saturation, and a reading on the extracted core gives 1.2211 mV/mT against 1.2521 at
       typical, 2.5% low.
     - Serious
     - Folding sources at L = 12 um and W = 25 um (VDSAT 0.53 V there), a pcas diode and a
       wider copy cascode that track them, and shorter sinks. Every core device keeps at least
       61.9 mV above VDSAT.
     - Row mop_headroom (at least 50 mV) at every corner and crossing, and the crossing reading of
       run X5: 1.2487 mV/mT against 1.2530 at typical, 0.34% low (goal within 1%). Mismatch
       repeated as run M6.
   * - B2
     - The OTA loop bench feeds the OTA from an ideal 10 uA source, while the bias block gives
       8.4 uA at ss and 12.0 uA at ff.
     - Moderate
     - The bench takes ib_ota from the bias block.
     - ota_pm_differential and ota_pm_common_mode, in the converter's configuration and in the
       OTA's own on its extraction.
   * - B3
     - The start-up bench never looks at the OTA outputs, so a dead OTA would pass.
     - Moderate
     - The end condition adds the OTA output common mode within 20 mV of vcm.
     - bias_startup, and its unit tests (tests/test_startup_time.py).
   * - B4
     - The datasheet's explanation of the noise floor is unproven.
     - Moderate
     - A .noise split by device group, recorded, and the datasheet's text taken from it.
     - `make noise-split`, record N1 on the drawn leaves: the fold sinks give 45.4% of the flicker
       power at 1 Hz and the trim DAC's selector pfets the largest share (35.5%) of the white floor,
       while the string cancels at code 128.
   * - B5
     - A two-stage DAC at the old string current needs fine units near 5.3 MOhm, where leakage
       moves a tap by a quarter of a step.
     - Serious
     - About 1 uA of string current, coarse segments of 1 kOhm, fine units of 150 kOhm, span
       path of 0.68 kOhm at ss and -40 C, selector wells tied to the string.
     - Rows trim_dac_step and trim_dac_span of the drawn DAC at every corner, and `make
       trim-sweep` on the whole chain.
   * - B6
     - A span-only DAC row cannot see a doubled boundary step.
     - Serious
     - The DAC's row is the worst step against the mid-code step over all 256 codes, with the
       span as a second row.
     - Row trim_dac_step, and its planted fault (one fine unit 8 um short), which it catches at
       every corner.
   * - B7
     - A power-down current measured with the clock stopped misses about 1.4 uA.
     - Serious
     - Clock gated, pull-up path opened and rows measured with the clock running.
     - Rows pd_supply_current and pd_supply_current_hot (0.0025, 0.0006 and 1.44 uA at tt, ss
       and ff in run R11), and the planted fault that ties the clock gates' pd inputs low in
       schematic and layout, which the row catches at tt (1.53 uA).
   * - B8
     - A wake-up row on the output common mode alone is met at once.
     - Moderate
     - The full start-up end condition, timed to the last exit from its windows.
     - Row wake_up, each window judged on its clock's mean: 2.75 us at every corner in run R11,
       once the OTA's loads and CMFB diode became unit fingers of one model bin (before, its
       output common mode rested 24.5 mV above vcm at ff, 125 C and 1.98 V and the row gave no
       figure there).
   * - B9
     - The feedback ratio is exact by count on a capacitance-only extraction, the clock
       generator's gap is too tight as a row, and the locked start-up row needs the MOP.
     - Moderate
     - The feedback network is extracted with its wiring resistance. The clock generator and
       the bias leaf get their own rows when they are drawn.
     - Row mop_fb_ratio on the network extracted with parasitics = "rc" (100.962 to 100.968 at
       the three corners); row clkgen_gap (0.458, 0.863 and 0.321 ns, above 0.3) and row
       bias_startup_alone (0.82, 0.87 and 0.77 us) in run R11.
   * - B10
     - The CPU budget counted instances, while the time goes to MOSFETs, 458 of the chain's 695
       in the old DAC.
     - Moderate
     - The DAC's selector is budgeted in MOSFETs (124), and CPU time is recorded by reading.
     - The CPU figures of the README's CPU section and the time of the CI run.

3. Findings on the landed design
================================

The converter with every leaf drawn was reviewed by reading its sources and records and by short
runs of the kit's devices. The table below gives each finding, its severity, the fix and the test
or run that covers it. The design notes (section 13) give the figures before and after each fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B11
     - The merged extractions and the schematics used other model bins than the drawn fingers:
       the OTA's input pair, four fingers of W = 3 um, was simulated as one device of W = 12 um,
       and the merge joined fingers of two widths.
     - Serious
     - Every schematic is written as its layout draws it, W per finger with m = count, and the
       merge keys on W, keeps it per finger and writes m = count with the junctions divided.
     - The merge's test with fingers of W = 3 and W = 2 um (two devices), the width comparison of
       every leaf's schematic with its extraction, and run B1 against R13, which records every
       figure that moved (the OTA's current, output common mode and margins, the gain and the
       supply current).
   * - B12
     - The trim DAC's taps were contacted only to islands of local interconnect, 42 to 86 um from
       the nearest joined tap, and DRC could not see it.
     - Serious
     - Every tap row joined by mcon and metal1 to its net; every diffusion of every leaf within
       15 um of a joined tap of its kind (8.5 um at worst in the DAC).
     - tools/tap_check.py on every drawn GDS in the tests, the planted patch of the old tap rows
       that it catches, and the pending row latchup_taps, whose reason starts with 'tool:'.
   * - B13
     - The crossings, mismatch, offset-transient and trim-sweep records predated the drawn leaves.
     - Serious
     - Every record made again with every leaf extracted, after the repairs of B11, B12 and B14 to
       B16; the README and the results quote only these.
     - Records X6 (every crossing's gain within 0.25% of typical), M7 (worst 8.96 mT), O5 and T7.
   * - B14
     - The integrator's ratio row read abs(step_cref/step_cin) with bit high only.
     - Moderate
     - The signed ratio for bit high and for bit low (the input stepped against each bit), the
       worse of the two judged.
     - Row sc_int_charge_ratio, and the tests of its post script with a reversed reference (-1)
       and a dead bit-low path (0).
   * - B15
     - The headroom row looked at 0 mT and code 128 only.
     - Moderate
     - The row takes the least margin over 0 and +-129 mT and codes 0, 128 and 255. It misses at
       ss and ff (25.5 and 43.5 mV), where codes 0 and 255 leave the trim's whole span at the
       output with no offset to cancel it; that is listed in signoff/pending. A second row pairs
       each code with the offset it cancels.
     - Rows mop_headroom (pending) and mop_headroom_trimmed (82.3, 83.8 and 70.5 mV), and record X6.
   * - B16
     - The OTA's output sinks (L = 4 um) copied a diode of L = 2 um, so their current moved from
       3.31 to 3.86 times ib over the corners.
     - Minor
     - Sinks of three units of the diode (W = 8 um, L = 2 um): 3.046 times ib at every corner.
     - Rows ota_pm_differential and ota_pm_common_mode, the OTA's own row, and record X6.
   * - B17
     - The short modes' resolutions rest on a white and 1/f noise fit that lies below the
       .noise spectrum in their band.
     - Minor
     - The documents say the 4096- and 1024-sample figures read low.
     - Datasheet sections 4 and 6, README results table.

The review's minor points on a first use were repaired as well: the README has a set-up section,
every make target builds what it needs or names what to run first, the main job takes one full
scale (127.8 mT at typical), refuses an unset PDK_ROOT before any build, writes every refusal to
stderr with exit status 2, prints its CPU estimate and its progress each minute and takes
`--corner`, `make help` lists the targets, the DC benches' guard judges the reference current
beyond the trim string's own at 1 uA, and the datasheet gives what an integrator needs. The tests
of the main job's arguments, of the Makefile's messages and of the corners cover them.
