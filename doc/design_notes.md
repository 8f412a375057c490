# Coomag design notes

Each design failure met while building the converter is kept here with its cause and its fix.
The figures of sections 1 to 5 come from development runs on the schematic, one block or bench at
the corner named, made while the block was designed. Sections 6 and 7 name their runs and say which
of them simulate the MOP core extracted from its layout. The README names the runs whose figures
stand as results.

## 1. MOP

| Failure | Cause | Fix |
|---|---|---|
| The tail sink of the main pair fell into triode at 20 uA a half. | The long-L nfet_01v8 needs about 0.80 V of VGS at that current, which leaves the tail below its VDSAT with the gates at vcm. | The pair runs at about 4.7 uA a half, and the ib diode is wide, so the sinks keep about 0.1 V of margin at ss, -40 C and 1.62 V. |
| The common-mode loop could not be opened at the output ports. | The CMFB sensed the outputs inside mop_core, so a break at the ports left its loop closed. | The CMFB sense gates are ports of their own (sensep, sensen), tied to the outputs in the mop parent and placed on the load side of the break in the loop bench. |
| The output common mode sat 22 mV above vcm. | Channel-length modulation in the top sources and the CMFB diode. | L = 4 PMOS mirrors, a cascoded CMFB diode and a trimmed top-source width bring it within 2 mV. |
| A 16-code trim shift read -3.8% at ss and +3.1% at ff against typical, past the 3% test-mode limit. | The degeneration resistor set half of the aux pair's transconductance, and gm_main x R moves with the corners. | See section 5. |
| The residual offset after trim reached 27.8 mT in one of ten samples at tt, and 77.6 mT once the larger aux pair was in. | The fold sinks (W = 20 um, L = 2 um, moderate inversion) and the folding sources referred their VT mismatch to the input with a sensitivity of about 1.6 each, so the untrimmed offset was 1.7 to 2 mV rms, and its drift over temperature and supply scales with it. | Long-L strong-inversion loads: lvt folding sources of L = 20 um on their own bias, fold sinks of L = 20 um at 3 uA with the cascode bias raised. The sensitivities fell to 0.56 and 0.26, the input offset to about 0.5 mV rms, and the worst residual to 8.7 mT at tt. |
| With the DAC's slow taps, start-up at ss took 32.7 us. | Until the aux gates charged, the aux pair was off, and its 4 uA a side was more than the CMFB could take up, so the output common mode sat 90 mV low. | A replica of the aux pair draws its current from the CMFB node, so the sinks take up the aux share whether the aux pair conducts or not. Start-up is 2.8 us at ss. |
| The common-mode error spread from -12 to +2 mV after the folding sources became lvt devices. | The CMFB diode was fed from the old pbias mirror, which no longer tracked the sources. | The diode is fed from an exact copy of one folding source, cascoded so that its drain sits near magp. |
| A first aux replica of two units caused a 39 mV bump at 40 us and a start-up of 43.9 us at ss. | Twice the aux current density, so it turned on behind the aux pair. | Four units on two tail units, at the aux pair's density. |

## 2. Bias and trim DAC

| Failure | Cause | Fix |
|---|---|---|
| The PMOS mirror of the beta multiplier ran out of headroom at 1.62 V. | A standard pfet_01v8 needs 1.3 to 1.4 V of VSG at 5 uA and long L. | The mirror and its outputs are pfet_01v8_lvt. |
| The ss model stopped with "Pclm not positive" on the start-up pull-up. | A pfet_01v8 of W = 0.42 um and L = 20 um lies outside the model's valid range. | The pull-up is W = 0.5 um. |
| The ff, 125 C transient stopped with "timestep too small" at 1.6 ps. | Two stacked pull-ups left a floating internal node. | One pull-up device. |
| NMOS lvt tap switches measured 47 MOhm for taps near 0.98 V at ss, -40 C and 1.62 V. | Too little gate overdrive with the source near 1 V and the body effect. | The tap switches are pfet_01v8_lvt, 44 kOhm at 0.98 V and 129 kOhm at 0.82 V in the same corner. |

## 3. Chain benches

| Failure | Cause | Fix |
|---|---|---|
| The first chain transient took 1.42 CPU s a clock against a bound of 0.7. | 388 MOSFETs of the trim DAC and about 5.5 Newton iterations a timepoint. The sparse solver's factorisation took a fifth of the time. | KLU brought it to 0.96 s. Device bypass brought it to 0.66 s but was later dropped (next line). The bound is not met; see the README. |
| Readings at ss read 3.9% low with a +7% test-mode error, and their input wandered by 15% between 32-clock windows. | With device bypass on, the transient's initial operating point converged falsely through true gmin stepping: the aux gates sat at vdd and refp 47 mV low, and the 1 MOhm DAC taps took tens of microseconds to recover. | Device bypass is off. The operating point then converges by dynamic gmin stepping to the right state. |
| A larger truncation tolerance (trtol = 20) saved 40% of the CPU time. | It moved the typical gain by 0.7% and the trim shift by 1.8%, which is too much for the 2% model agreement and the 3% test-mode limit. | Not used. |
| A 64-clock reading at 37 mT read 4.5% low, a 256-clock one about 1% low. | The integrator was released 3 us after the start, while the MOP output was still settling from the sampling switches' load with its 31 kHz loop. The first 16 clocks saw an input 20% low. | The integrator is held in reset for 20 clocks before a reading. That reading was made with device bypass on, which was later found to start some runs from a false operating point (second row of this table), so part of its error may have come from there. The reset was kept, since the MOP's 31 kHz loop alone needs about four time constants (20 us) to settle once the switches load it. |
| One mismatch sample of the offset bench stopped with an operating point that did not converge. | Dynamic and true gmin stepping and source stepping all failed for that sample, and ngspice fell back to a transient operating point. | The offset bench reads only the MOP outputs and the OTA in reset, which a transient operating point settles, so it accepts one and prints how many it needed (transient_ops). The convert bench refuses a transient operating point, because its comparator latch and the 1 MOhm trim taps would start unsettled. In run R1 every convert operating point converged by gmin stepping. |
| The convert command failed with "unknown subckt" on the trim buffers. | A command bench's netlist holds only the cells that it lists and the kit cells they use, and no leaf uses buf_2. | The benches list sky130_fd_sc_hd__buf_2 among their cells. |
| The convert bench stopped with "KeyError: 'b'" once the MOP core was simulated from its extraction. | The extracted core numbers its devices X0, X1 and so on, as the trim DAC's subcircuits also do, and the sensor code counted the pair's halves by device name over the whole netlist. | The halves are counted while the mop_core subcircuit is read, and a test holds a netlist that reuses the names in another cell. |
| The planted Miller fault of the MOP no longer applied to the schematic. | Each Miller capacitor became two MIM units, and the converter now simulates the drawn core, so a schematic patch could not move what is simulated. Shrinking the drawn units instead broke the wiring to their plates, which LVS reported as open nets, not as a phase-margin failure. | The circuit fault is the same slipped decimal point in the integrator OTA's Miller capacitors, caught by the OTA's differential phase-margin row. A slip in the drawn core is caught by LVS through the layout fault. |

## 4. Modulator

| Failure | Cause | Fix |
|---|---|---|
| The OTA's operating point found a dead state with inputs and outputs at 0 V. | The CMFB reference side could not pull the first stage out of cut-off. | The vcm side of the CMFB sinks from the first-stage nodes while the sensing side drives the loads. |
| The OTA's common-mode loop could not be opened at its output ports. | The CMFB sensed the outputs inside the cell. | As in the MOP, the sense inputs are ports (sensep, sensen) tied to the outputs in the modulator parent. |
| The lvt transmission gates needed both phase polarities, which the plan's ports of sc_int do not carry. | A switch of lvt nfet and pfet needs a gate and its complement. | clkgen drives p1b, p1db, p2b and p2db beside p1, p1d, p2 and p2d, and sc_int takes them as ports. |
| The OTA had no headroom at 1.62 V. | pfet_01v8 loads need 1.37 to 1.45 V of VSG at 5 uA. | Wide pfet_01v8_lvt loads and output devices. |
| ngspice stopped at ss, -40 C with "Dsub negative". | The hvt L = 0.5 um bin inside dlygate4sd3_1 fails the model check there. | The delayed phases use clkdlybuf4s15_1. |
| The OTA's common-mode phase margin was 45.7 degrees. | The CMFB mirror pole sat close to the crossover. | Cc from 1 to 2 pF and the mirror at L = 1 um, giving 62 to 76 degrees. |
| The OTA gain was 57.6 dB at ff, 125 C. | Short output devices. | Output devices at L = 2 um and sinks at L = 4 um, giving 64.8 dB. |
| The transmission gates measured 10.4 kOhm at 0.82 V at ss. | A W = 1 um lvt nfet. | W = 2 um, giving 7.2 kOhm. |
| After that change ff showed a 1.25% gain error. | The bottom-plate delay became too short for the wider switches' charge. | Two delay buffers in series for each delayed phase. |

## 5. Trim path

| Failure | Cause | Fix |
|---|---|---|
| A 16-code trim shift read -3.8% at ss and +3.1% at ff against typical. | Half of the degenerated aux pair's transconductance came from the resistor, and gm_main x R moves with the corners. | The aux pair is undegenerated, at the main pair's current density and 0.875 of its width, so its gm ratio is set by geometry. The DAC string spans 16 mV through end resistors, so one code is 62.5 uV at the aux gates and 54.7 uV at the input. The DC shift now lies within 0.3% of typical at ss and ff. |
| An aux tail of W = 5 um units ran 10% light. | W = 5 um falls in another model bin than the W = 10 um main tail units. | W = 8.75 um units in the same bin. |
| The DAC span ratio moved 0.55% at ff with W = 1 um end resistors. | Their share of head resistance differs from the string units'. | W = 1.5 um end resistors, where the corner's poly width shift offsets it. |
| Code steps of 4 to 8% appeared at every 8-code boundary at 125 C. | Switch junction leakage into the 1.1 MOhm string. | Each selector level is reflected by the next higher bit, so the leakage moves smoothly with the code. |
| Start-up at ss went from 2.9 to 32.7 us. | The aux gates charge through the DAC's 1.1 MOhm taps for about 25 us, and until then the CMFB cannot absorb the aux tail current. | See section 1. |

## 6. MOP core layout

The MOP core is drawn by layout/mop_core.tcl from the PDK's Magic device generators and covers 49,709 um2. The main pair and the aux pair are each a two-row common-centroid array (ABBA over BAAB) with a dummy unit at each row end inside a p+ substrate ring. The folded cascode, the CMFB and the output stages are placed mirrored about the vertical centre line, and the Miller capacitors and nulling resistors sit at the top. Every terminal is taken by a straight metal2 stub to a metal3 track in the channel next to its row, and metal4 spines join the tracks of a net in different channels. The figures below come from run L1 (`make layout && signoff run signoff/mop_core.toml`) on the extracted core, and from `signoff sim signoff/mop_core.toml mop_loop --schematic` on the schematic without its estimated wire loads.

The loop-gain phase margins of the core are listed in this table.

| Corner       | pm_dm_deg schematic | pm_dm_deg extracted | pm_cm_deg schematic | pm_cm_deg extracted |
|--------------|---------------------|---------------------|---------------------|---------------------|
| tt_27C_1v80  | 89.79               | 89.76               | 65.83               | 65.23               |
| ss_m40C_1v62 | 89.80               | 89.75               | 70.83               | 70.00               |
| ff_125C_1v98 | 89.86               | 89.84               | 60.31               | 60.00               |

The extraction adds 1,825 fF of wiring capacitance in all. The largest shares are 57 fF from cmfb to vss, 41 fF from firstp to vss and 132 fF from firstp to millp at the MIM plate edges, which moves the common-mode margin at ff by 0.3 degrees. Both margins stay above the specification's 55 degrees, so the compensation was left as it is.

Each failure met while drawing and signing off the core is listed in this table.

| Failure | Cause | Fix |
|---|---|---|
| A Magic DRC run on the written GDS found li.5 and li.6 errors at the right-hand corners of both substrate rings. | The drawn ring had a 0.17 um square of local interconnect at each corner, under the minimum area and apart from the contact strips, which stop 0.395 um short of the corner. | The corners are L-shaped in local interconnect and run up to the contact strips, as in the rings that the generators draw. |
| The same run found a met3.6 error at the upper end of each nulling resistor. | The via stack that lifts the resistor end to metal4 left a metal3 pad of 0.16 um2, under the 0.24 um2 minimum. | A 0.6 um square metal3 pad at the via stack. |
| Magic's DRC inside the drawing session counted 5,724 via enclosure errors, although the written GDS was clean when read back. | A Magic contact area already holds the minimum enclosure, and the directional rules (via.5a, met2.5, via2.4a, met3.4, via3.5) ask for more metal in one direction than a bare contact gives. | Each via is a contact of minimum size inside larger metal pads (0.34, 0.40 and 0.44 um), which is clean in the session and in the GDS. |
| LVS refused the schematic. | The estimated wire loads (Cwire_*) are ideal capacitors, which cannot be drawn. | The wire loads were removed from cells/mop_core.spice, since the extraction carries the real ones. |
| The phase-margin row failed with "bias, mop_fb, trim_dac has no layout yet". | The loop bench's other blocks were listed as cells of the analog configuration, which then requires a layout for each. | Only mop_core is a cell there. The schematics of bias, mop_fb and trim_dac are read through spice.include. |
| The loop bench then stopped with "unknown subckt" on sky130_fd_sc_hd__xor2_1. | The trim DAC uses the PDK's inv_1, nand3_1 and xor2_1 cells, which are supplied only for listed cells, and a bench may list only cells that its deck instantiates. | The PDK's sky130_fd_sc_hd SPICE library is added to spice.include. |

## 7. Corners, mismatch and trim sweeps

The sweeps too long for CI are make targets, and each writes its own record into the results
tables (Coomag results, section Sweeps outside CI). Runs X1, M1, T1 and O1 were the first records,
on the schematic. Run S1 is a diagnostic scan of trim codes 100 to 110 on sample 4 of M1 at ss,
made with the offset bench's own session. Run S2 is a set of operating points of the reading deck
for sample 4 of M1 at tt at code 103, with the sparse solver and with KLU, and with mismatch
switched off. Run M2 repeated the 30 samples at tt after the reltol change. Runs P1 and P2 are
operating points and start-up runs of the schematic core at the crossing of ff, 125 C and 1.62 V,
P2 on a copy with wider folding sources. Run P3 is attempt 3 at that crossing, the start-up, loop and
operating-point runs of a copy with a diffusion degeneration resistor in the bias. Runs X2, M3, T2 and O2 repeated X1, M1, T1 and O1 with
the MOP core extracted. Run S3 is a set of operating points of the offset bench's session for
samples 7, 15 and 27 of M3, also with the core extracted. Runs X3, M4, T3 and O3 are the records
after the DC bench's fix, with the core extracted.

| Failure | Cause | Fix |
|---|---|---|
| Start-up at ff, 125 C and 1.62 V gave no time_us in run X1. The MOP output common mode reached vcm only about 20 us after the supply and then stayed 27.1 mV below it, outside the 20 mV window, to the end of the 100 us run. At ff, 125 C and 1.98 V it settles in 2.6 us. | An operating point of the start-up deck at that crossing (run P1) shows the constant-gm bias raising the folding sources' current to 15.5 uA, against 8.0 uA at ss, -40 C and 1.62 V. The L = 20 um lvt folding sources then leave saturation (VSD 0.768 V against a VDSAT of 0.852 V), and so do the pmos cascodes (VSD 0.137 V against 0.235 V). The CMFB's copy source, whose drain sits 0.107 V higher, carries 14.82 uA against the folding sources' 15.50 uA, and the sense pairs absorb the difference with 27.0 mV of output common-mode error. At the other crossings and corners the error is 0.2 to 2.1 mV. | Attempt 1 (run P1): a wider copy source, W = 18, 20 and 24 um against 16 um, gives -24.0, -21.6 and -17.9 mV at that crossing, and W = 20 um moves typical by +0.3 mV. It was not kept, because the folding sources stay in triode and the error would only be shared out. A lasting fix needs folding sources with less overdrive (wider, with a new row in the layout) or a bias that rises less at fast and hot corners. Attempt 2 (run P2): the folding sources, the CMFB copy and the source diode at twice the width (W = 30 um, diode 15 um, same L and ratios) leave the error at -11.3 mV and start-up at 18.4 us there, with common-mode margins of 60.5 to 71.4 degrees. But the start-up run at ff, 27 C, 1.8 V with res and cap high then stopped at 1.3 ns with a time step too small on the OTA bias source, where the drawn design starts in 2.7 us, and the change needs four wider devices in the layout. It was not kept. On the extracted core the error is -26.4 mV (run X2). Attempt 3 (run P3, extracted core): the beta multiplier's degeneration resistor is n+ diffusion (res_generic_nd, W = 1 um, L = 138 um, 16.3 kOhm at tt) instead of res_high_po. Its temperature coefficient (+14.6% from 27 to 125 C in ngspice, against +6.0% for res_high_po) and its narrower spread hold the bias down at fast and hot corners, so ib_mop falls from 13.95 to 11.70 uA and the folding sources from 15.51 to 13.18 uA at the crossing. They still sit just below VDSAT (VSD 0.736 V against 0.795 V), but the error falls to -11.9 mV and start-up takes 16.5 us there. A series pair of poly and diffusion left -18.1 mV. At tt the bias moves by +0.1% and the output common-mode error stays at +0.2 mV. At ss, -40 C and 1.62 V ib_mop rises from 7.28 to 8.44 uA (+16%), with the folding sources still in saturation and a common-mode error of -1.9 mV. Every phase margin and start-up row at the locked corners and the four crossings is met (lowest MOP common-mode margin 60.1 degrees). It was kept, and the drawn core is unchanged. |
| signoff refused one mismatch sample for the crossings' offset row. | A mismatch row takes two samples or more. | Two samples at every crossing. |
| The crossings' offset row first ran at one crossing only. | A mismatch row without a corners list runs at the typical corner alone, which in that configuration is the first one. | The row lists the four crossings. |
| The first crossings record showed bias_startup missing at all four crossings. | signoff leaves a whole row out of values.csv when one of its runs prints no value. | The record reads each run's own log, and a run that printed no value is shown with its message. |
| In run M1, sample 4 at ss kept 7.62 mV at the modulator input after trim, more than one 5.5 mV step, and its worst residual was 13.1 mT. | With ngspice's default reltol of 1e-3, an operating point may stop up to 0.9 mV short on the trim taps, which sit behind about 1.1 MOhm. In run S1 the aux gate difference read -1420, -1490, -1307 and -1367 uV at codes 103 to 106, and every tap moved by 127 uV with the code. With reltol = 1e-6 the same codes read -1420, -1363, -1307 and -1251 uV. | The offset bench sets reltol = 1e-5 in its session. On that sample it then trims to code 103 with 2.38 mV left, the same as with 1e-6, and its worst residual is 11.7 mT (run S1). Runs M1 and T1 were made before this change. |
| The 0 mT transient reading of sample 4 at tt read -14.56 mT against a DC residual of -1.95 mT at the same code 103, and sample 8 read +1.95 mT against -1.79 mT (run O1). | Both decks drew the same sample, since the OTA offset in reset is 6.0928 mV (sample 4) and -3.4145 mV (sample 8) in each. The DC session with the sparse solver settled the trim string of sample 4 at a span of 14.08 mV instead of 15.92 mV, and KLU gave the designed span (run S2). This was first put down to the sparse solver. Runs M3 and O2 showed a cause that fits, given in the next row: a short span follows when the comparator latch rests undecided and the references are loaded. S2 did not read the latch or the reference pins, so that this was the sparse solution's fault is inferred, not measured. | The offset bench solves with KLU, which left the cause in place for some samples (next row). The fix that holds is in the next row. |
| In run M3 on the extracted core, sample 7 at ff kept 35.94 mT after trim, worst at -40 C and 1.98 V, against the specification's 25 mT. Its gain read 1.397 mV/mT instead of 1.25. In run O2 the same sample read -16.84 mT in the transient against a DC residual of -0.16 mT at tt. | In the DC session the clock rests low, so phase 2 holds, and the comparator's SR latch sits in hold. The operating point may then land on the latch's undecided point, with bit and bitb both near 0.8 V (run S3: 0.756 and 0.749 V at 1.62 V, 0.897 and 0.886 V at 1.98 V). Both reference selectors then conduct, and up to 174 uA runs from refp to refn through the bench's 100 ohm board resistors. The reference difference fell to 151.4 mV at 1.62 V and 125.1 mV at 1.98 V against 160.0 mV, and the trim DAC's span, which the same pins feed, fell with it, so the trim current of a far-trimmed sample moved by up to 22% with the supply. Which operating point the solver finds depends on the sample, the solver and the steps before, so the error came and went. In operation the latch is decided at every clock and the selectors draw only switched-capacitor charge. | The DC session holds the clock high: phase 1 holds and both selectors stay open whatever the latch does. Each operating point is refused if more than 1 uA flows through either reference resistor. Sample 7 then trims to code 99 at ff with 7.74 mT left and a gain of 1.2505 mV/mT, and to code 98 at tt with 6.74 mT left (run S3). Every DC figure of runs R1, M1, M3, X1, X2, T1, T2, O1 and O2 came from the older session; the offset, trim-sweep, crossings and transient runs were made again as M4, T3, X3 and O3. |
| The reltol change alone left every figure of the 30 samples at tt unchanged (run M2 against M1). | The aux gate error of S1 came from the solver's tolerance at ss. The larger error of sample 4 at tt came from the operating point that the sparse solver found (the O1 row), not from the tolerance. | None beyond the two bench changes above. |


## 8. Model

The model's block runs were developed with `signoff sim signoff/mdc.toml model` at each locked
corner, with the MOP core extracted. Run P1 is the typical one whose files drew the datasheet's
model curves.

| Failure | Cause | Fix |
|---|---|---|
| The first planted fault for the model, R1 returned between inp and inn instead of to vcm, stopped the model bench instead of moving a figure. | The operating point settled with the main pair off (gm_sum 45 pS at tt), the dead state that the plan's review found for this network, so the DC sweep covered no field. | The model bench refuses an operating point with gm_sum under 1 uS. The planted fault gives the R2 units twice their length instead, which doubles the gain and takes the model's nonlinearity at tt to 27.9% of full scale. |
| Every point of the MOP's DC sweep fell back to gmin stepping, at about 1.2 s a point with the trim DAC attached. | Not traced. It happens with the sparse solver and with KLU, with and without the DAC. | The DC deck uses KLU and 27 points over +-129 mT. |
| The MOP's input noise is 97 to 106 nV/rtHz white and 1.4 to 1.6 uV/rtHz at 1 Hz, against the plan's 10 nV/rtHz and 0.5 uV/rtHz. | The trim DAC's taps put about 1.1 MOhm on each aux gate, and the aux pair refers its gate voltage to the input at nearly 0.9 (about +-8 mV at the gates for +-7 mV at the input), so their thermal noise is the likely main white term. The split between the contributors was not measured. The spectrum is not a clean white plus 1/f, and the fit is off by up to 27% in density. | None needed for the rows: the resolution is 0.21 to 0.25 mT against 1 mT, and the stretch of 0.5 mT is met too. The fitted noise and the straight integral of the .noise spectrum give conversion noise within 3% of each other. |
| The sampling-kick residue is 1 to 51 ppm, not the 0.04 to 0.26% that the plan's review estimated. | The sampling phase lasts about 499 ns against a filter time constant of 44 to 66 ns. | None. The model takes the residue from the Rf and Cb of the netlist and the phase lengths that clkgen gives. |
| The model's code clips from about +128 mT. | The MOP gain is 1.2508 mV/mT at tt, so +129 mT gives 161.4 mV against the 160 mV reference. | None. The specified range is +-100 mT, and the datasheet gives full scale as measured. |

## 9. Logic in the convert bench

mdc_logic runs in the convert bench through d_cosim with Icarus. Runs K1 and K2 are diagnostic
runs of the comparator made while this was built. K1 is a deck of the comparator alone at tt,
clocked with inputs of +8 and -7 mV about 0.915 V, with a largest time step of 20 ns and of 1 ns.
K2 repeats the first 198 us of the +80 mT reading at tt with the truncation tolerance set to 1
instead of 7.

| Failure | Cause | Fix |
|---|---|---|
| The first typical run with the logic counted 160 where the bench decoded 162 at +80 mT, and -160 against -162 at -80 mT. | The bench read bit at the instant the clock starts to fall, not in the middle of its low half as its comment said. In one clock of each reading the comparator's decision changed 2.7 ns after that instant, and the integrator, whose reference selectors wait for p2d, used the late decision, as did the logic. | bit is read at three quarters of each clock, in the middle of the low half, and the residual at the same instant as before. With the old instant the gain read 1.2677 mV/mT, with the new one 1.2521 mV/mT, equal to the readings without the logic. |
| In clock 196 of the +80 mT reading the StrongARM latch sat with both nodes near 0.9 V, swinging by about 40 mV, through the whole 500 ns evaluation with -7.2 mV at its input, and decided only when its clock fell. At +7.8 mV in the clock before it decided within 1 ns. | A numerical artefact. The comparator alone decides within 5 ns at -7 mV with either time step (K1), and the same reading with a truncation tolerance of 1 decides in clock 196 within 5 ns, with no clock left undecided up to 198 us (K2). With the tolerance of 7 the step can exceed the latch's regeneration time by far, and the trapezoidal rule then shows its growing mode as a swing of steady size. | The readings keep the tolerance of 7, since 1 doubles their CPU time. The integrator and the logic act on the same decision in such a clock, so the count and the residual still account for every charge packet and the reading stays exact. The logic's count is compared with the bench's in every reading (row logic_count_match). |
| With the logic in the deck, a 40-clock reading on the schematic took 2.62 CPU s a clock against 1.28 without it. | XSPICE sets the truncation tolerance to 1 whenever a code model is present. | The reading deck sets xtrtol back to ngspice's default of 7. D moved by 1.4e-4 between the two settings. |
| The operating point found the trim pins at code 0 and int_rst low. | d_cosim holds its outputs at 0 until its first event, 1 ns into the transient. | None needed. The logic's reset values reach the pins at 1 ns, and the trim taps have 67 us to settle before int_rst falls. |
| The transient record of run O4 stopped on a reading table of 6 columns where it expected 4. | The reading deck gained an int_rst column for the logic's reset, and the record tool still read the older layout. | The record tool reads the six columns, and its test writes them. |

## 10. Headroom at fast, hot and low supply

The margins below are the least VDS above VDSAT over the MOP core's devices, from the operating-point
bench (benches/mop_headroom.sp) on the schematic with the bias, network and trim DAC at code 128, at
the three corners and the four crossings.

| Failure | Cause | Fix |
|---|---|---|
| The least margin was -147 mV at ff, 125 C and 1.62 V (XMC13), -83 mV at ff, 125 C and 1.98 V and -20 mV at typical (XMC6). | The folding sources and their copy (L = 20 um, W = 15 um lvt) needed 0.58 to 0.81 V of VDSAT, which left too little for the cascodes above them. | See the rows below. |
| Folding sources at L = 12 um and W = 25 um (the same gate area), the source diode scaled with them, the pcas diode at W = 1.5 um and the sinks and CMFB diodes at L = 14 um and W = 5.6 um left 46 mV at ff, 125 C and 1.62 V. | The folding sources' VDSAT fell to 0.53 V, but the CMFB copy XMC6 sat 23 mV closer to triode than the sources, because its cascode XMC13 carries the whole copy current at W = 16 um. | XMC13 at W = 32 um lowers its VSG, so the copy's drain follows magp. The least margin is then 63 mV at ff, 125 C and 1.62 V (XMC13) and 68 to 90 mV at the other corners and crossings. |
| Sinks at L = 10 um and W = 8 um instead of L = 14 um left 44 mV at ff, 125 C and 1.98 V. | The NMOS cascode XMC7 lost the margin that the sinks gained. | The sinks stay at L = 14 um. |
| The output common mode moved to +7 mV at typical and +12 mV at ff, 125 C with the new sources. | The CMFB diode's feed changed with the copy's drain voltage. | The main-half pull XMC12 at W = 11.6 um brings the common mode within -2 to +4 mV of vcm at the corners and crossings. |
| On the extracted core the least margin read -50 mV. | The eight dummies of the matched arrays have every terminal on vss, so VDS is zero. | The headroom script leaves out devices whose VDS and VGS are both zero, and counts them. |

## 11. Trim DAC, feedback network, integrator and OTA drawn

Each leaf was drawn with its own Magic script and signed off on its own configuration. The figures
below come from development runs of `signoff run signoff/LEAF.toml` and of single benches of the
converter's configuration at the corner named.

| Failure | Cause | Fix |
|---|---|---|
| The trim DAC's DC sweep gave steps wrong by up to hundreds of uV at reltol 1e-3, and by about 0.5 uV at 1e-6. | The idle branches of the fine selector float behind off switches, so the operating point stops short on them. | The leaf's sweep deck sets reltol = 1e-8 and vntol = 1e-12. The chain's DC benches keep 1e-5, which leaves about 9 uV, a seventh of a code. |
| An lvt nfet beside each span switch, as a transmission gate, added almost nothing at ss, -40 C and 1.62 V. | With its source near 0.9 V it conducts about 0.43 MOhm um against 16 kOhm um for the lvt pfet. | The span and group switches are lvt pfets alone (W = 36 and 72 um), 0.68 kOhm in the span path at that corner against the 1 kOhm allowed. |
| With the fine selector's well at vdd, its junction leakage at ff and 125 C moved a tap by about 3.7% of a step. | About 1.3 pA a junction into 150 kOhm taps. | The coarse switches sit in a well tied to the top of the coarse string and the fine selector in one tied to the fine string's low end. The leakage falls to 0.08% of a step. |
| The DC benches refused every operating point at ff, 125 C and 1.98 V with "1.0 uA flows into refp" (trim sweep T5, first try). | The refusal guarded against the comparator latch loading the references (section 7) with a bound of 1 uA, and the two-stage string itself draws about 1 uA. | The bound is 2 uA: the string's own current, 1.25 uA at the low resistor corner, passes, and the latch fault's 174 uA does not. |
| The integrator's charge ratio Cref/Cin read 0.998 on the first extraction. | A bottom-plate strip ran beside the neighbouring unit's top plate on one side of the row only. | Every other MIM unit is mirrored, so each unit sees the same neighbours. The ratio reads 0.9993 to 1.0004 over the corners. |
| Splitting Cb into four units broke the model's lookup of the integrator's passives, and an extracted integrator hides their names. | The model matched one instance name and read the netlist that it simulates. | The model reads the passives from the integrator's schematic and sums the units of each role. |
| With the DAC, the OTA and the MOP core extracted, a 64-clock reading took 1.71 CPU s a clock against 0.68 with every leaf from its schematic (run C7, three readings at once beside a trim sweep). | The kit's generator draws the DAC's wide span switches as fingers of W = 6 um, and the extraction lists every finger as its own BSIM4 device: 340 lvt fingers where the schematic has 124 MOSFETs, each evaluated at every time step. The time steps were the same in every variant (20,547 load calls), and the 1,999 wiring capacitors added only 0.3 to 0.45 s a clock. | The converter's configuration simulates the DAC and the OTA from a copy of Magic's extraction with parallel fingers merged into one device each (tools/merge_extracted.py), every capacitor kept. A 132-clock reading then took 1.25 CPU s a clock against 1.91 unmerged, with D equal within 3e-6. A merged W = 36 um device falls in another model bin than its W = 6 um fingers, and carries +1.6% to -2.4% of their current in a one-device test, the same form that the schematic has. |
| The resolution at tt moved from 0.227 to 0.269 mT once the two-stage DAC was in. | Not split by device yet. The fine string's 150 kOhm units and the pfet switches replace the old 1.1 MOhm taps in front of the aux gates. | None needed: the limit is 1 mT and the stretch 0.5 mT. The noise split by device group comes with the conversion-length work. |

## 12. Conversion lengths, power-down, and the bias, comparator and clock generator drawn

The figures below come from development runs of single benches (`signoff sim`) and of the leaves'
own configurations (`signoff run signoff/LEAF.toml`) at the corner named, on the schematic or with
the drawn leaves extracted as stated. Run R10 is the CI run of the shared-package change.

| Failure | Cause | Fix |
|---|---|---|
| In run R10 the model bench stopped with a NameError at every corner, so resolution and nonlinearity had no figure. Every other figure of R10 equalled R8's. | When the benches moved into the shared package, the model bench's main() lost the name of its run folder, which the curves need. No test ran main() under signoff. | main() keeps the folder. The bench then gave 0.2694, 0.2525 and 0.2894 mT and 0.0017, 0.0017 and 0.0115 % FS at the package change's commit, equal to R8, and a test now runs main() outside signoff. |
| The wake-up row gave no figure at ff, 125 C and 1.98 V: with the integrator held in reset the OTA's output common mode rested 24.5 mV above vcm (15 mV at tt), outside the 20 mV window. | The first-stage loads (pfet_01v8_lvt W = 5 um) copied their CMFB diode (W = 2 um) with a ratio of 2.5 by width, but the kit bins its models by each instance's W, so the two sat in different bins and the copy ratio was about 2.1. Lengthening loads and diode to L = 2 um took the error to 1.4 mV but the common-mode margin to 46 deg at ff. | Loads of 5 and a diode of 2 unit fingers of W = 1 um and L = 1 um, one bin for all: 1.4, 0.8 and 6.4 mV on the extracted OTA at tt, ss and ff, with the common-mode margin at 61.5, 71.2 and 57.6 deg. |
| The merged extractions of the DAC and the OTA simulated the wrong model bins, and a dummy of W = 3 um merged with one of W = 2 um into one device of W = 5 um. | The merge summed W over parallel fingers and left W out of the key. | The merge keeps W per finger, writes m = count with the junctions divided by it, and never joins two widths. |
| The start-up injector left out of the drawn bias (schematic and layout) is no longer caught by the converter's start-up row: 8.9, 20.0 and 4.5 us at tt, ss and ff. | The drawn bias leaves its zero-current state without the injector, only more slowly: alone it starts in 7.8, 19.0 and 3.5 us against 0.82, 0.87 and 0.77 us with the injector, and supply ramps of 10 and 50 us start it too. On the schematic the same fault had been caught at ss. | The injector stays, the fault stays as a listed miss in signoff/pending, and a second bias fault (the gate_n pull on pdb instead of pd, in schematic and layout) is caught by the start-up row at every corner. |
| The bias's LVS refused the schematic, then DRC found p+ implants 0.6 um apart between guard rings (psdm.1), a metal1 island below minimum area on the unused gate contact of the L = 0.15 um inverter devices (met1.6), and the lower gate via too close to their source and drain metal1 (met1.2). | The wire-load capacitors were still in the schematic, the rings sat too close, and the generator's second gate contact was left unpadded. | The drawn bias loses its wire loads, the rings are 1.0 um apart, the unused contact is padded and the lower gate via sits 0.2 um lower. |
| The wake-up window on the OTA's output common mode was missed every clock although the mean had settled. | Each clock edge kicks the common mode by 7 to 10 mV for about 1 ns (peaks of 22.7 mV at tt and 34 mV at ff). | Each window is judged on each clock's mean, so the wake-up figure has a resolution of one clock. |
| From the operating point with pd high, the modulator drew 9.5 uA on average over the first 2 to 10 us at ff (schematic). | The transient leaves the pd-high operating point with the clock starting. | The power-down current is the mean over the 16 whole clocks before pd falls, and a drift of more than 10% between the two halves of that stretch gives no figure. |
| The comparator's extracted offset read -0.95 mV with every p net on the lower track. | di_n and lat_n carried 0.06 to 0.09 fF more to vss than their partners. | The input tracks are balanced and the track order was chosen from the extraction; the pairs agree within 0.02 fF and the offset reads -0.025 to -0.05 mV. |
| The comparator's decisions were erratic in its offset bench at the default reltol. | The latch resolves from a few uV, which reltol = 1e-3 does not hold. | The offset bench sets reltol = 1e-5 (1e-6 gives the same thresholds). |
| A one-way staircase read the SR latch's hysteresis as offset: 13 to 23 mV on the schematic and 2 to 5 mV extracted. | The NAND latch's input capacitance on lat_p and lat_n depends on the last decision. | The offset row takes the centre of a rising and a falling staircase. The hysteresis is printed and left in the circuit, since a first-order loop only shifts the integrator's level by it; an inverter between each latch node and the SR latch would remove it. |
| Drawing the comparator's tail as one device of two fingers shorted clk to vss. | The generator's nf = 2 device alternates its gate contacts top and bottom. | The tail is two single-finger units, written so in the schematic. |
| LVS of the drawn comparator and clock generator lost kit-cell pins, and metal2 spacing failed between pins 0.48 um apart. | A contact partly over a cell's own licon reads from GDS as two unjoined pieces, and the standard via pads were too wide for the kit cells' pin pitch. | Each pin contact sits exactly on a licon or clear of it, and the pins take narrow pads and 0.26 um stubs. |
| The clock generator's gap bench read 50% crossings up to 0.6 ns off, and its first post script read overlapping phases as a gap of about 1 us. | tran 1n with the default trtol places the kit cells' edges coarsely, and the script took the next edge rather than the nearest. | The gap bench sets reltol = 1e-4 and trtol = 1 (within 5 ps of a 5 ps fixed-step run), and the script measures the signed gap to the nearest edge, with a test of overlap. |
| In run R11 the start-up injector fault's build stopped with "spine kick joins fewer than two places", which signoff counts as no catch. | With XMstart gone, kick meets no device in the bias script's upper channel, so its metal4 spine has one end. | The fault's patch drops kick's spine with the device. |
| The schematics of the MOP core, the trim DAC and the OTA wrote 30 drawn devices as one device of the summed width (the folding sources as W = 25 um for two fingers of 12.5 um, the OTA's input pair as W = 12 um for four of 3 um, the DAC's group switches as W = 72 um for twelve of 6 um). Their schematic runs therefore used other model bins than the layout: the OTA's schematic drew 100.5 uA against 99.7 uA with its drawn fingers at tt. | The schematics predate the drawings, and LVS merges parallel fingers, so it did not object. | Each is written as its drawn finger width with m = count, which a comparison of every leaf's schematic widths with its extraction's now finds complete. The converter's benches simulate the extractions, so none of their figures moved (run R13 equal to R12). |
| The OTA's guard rings were joined in metal1 on one side only, and each matched row's substrate ring on its left side only, so parts of each ring reached their net through up to 26 um of local interconnect. | The rings were contacted where their first stub landed. | Both sides of every guard ring and the whole substrate rings carry metal1, so every diffusion lies within 1.5 um of a tap joined by metal. |

The noise split of record N1 (`make noise-split`, tt, drawn leaves extracted) shows that the two
fold sinks XMFP3 and XMFN3 (L = 14 um, W = 5.6 um) set 45.4% of the flicker at 1 Hz, and so of a
conversion's noise, ahead of the main pair (25.8%) and the aux pair (22.5%). A larger gate area
there would lower it at little cost. The MOP was left as it is, and the figures below come from
.noise on the extracted core with only the sinks and their CMFB partners XMC8 and XMC11 replaced.

| Sinks and their CMFB partners | Flicker at 1 Hz (uV/rtHz) | One conversion (mT rms) |
|---|---|---|
| As drawn, L = 14 um, W = 5.6 um | 1.691 | 0.275 |
| L = 20 um, W = 8 um (the same W/L) | 1.484 | 0.242 |
| Two of L = 14 um, W = 11.2 um in series (effective L = 28 um) | 1.366 | 0.2225 |

The series pair costs about 900 um2, and the headroom row and both phase margins would have to
be run again.

## 13. Review repairs

The figures below come from development runs of single benches and leaves at the corner named,
with every leaf extracted. Run B1 is R13's commit with the earlier finger merge put back
(`signoff sim signoff/mdc.toml ota_loop` at the three corners and `convert` at tt, beside other
runs), so that its figures differ from R13's by the merge alone.

| Failure | Cause | Fix |
|---|---|---|
| The merged OTA simulated its input pair as one device of W = 12 um where four fingers of W = 3 um are drawn. Against R13, run B1 drew 100.64 uA in the OTA at tt against 99.80, set its output common mode at 915.2 and 923.6 mV at tt and ff against 901.4 and 906.0, and gave common-mode margins of 63.80, 72.53 and 59.80 deg at tt, ss and ff against 61.43, 71.22 and 57.57 (differential 74.34, 86.33 and 69.10 against 74.48, 86.43 and 69.38). The converter moved little: gain 1.25086 against 1.25075 mV/mT, supply current 0.26673 against 0.26592 mA and test-mode error -0.204 against -0.214% at tt. | The kit bins its models by each instance's W, and the earlier merge summed W over parallel fingers. | The merge keeps W per finger with m = count (section 12), and every schematic is written so. The CPU time a clock does not move with it, since ngspice evaluates an m-copy instance once (B1 read 1.53 CPU s a clock against R13's 1.69 under CI's heavier load). |
| An m-copy instance takes one mismatch draw for all its copies. | The kit's threshold mismatch is drawn once for each instance, scaled by 1/sqrt(W x L x mult), where mult is the subcircuit's parameter and m is ngspice's copy count. | Noted, not changed: in the merged OTA and DAC, and in every schematic written with m = count, a group of m fingers carries the mismatch of one finger, sqrt(m) times the sigma of m fingers drawn apart, so the mismatch runs overstate those groups (the OTA's input pair by a factor of 2). The MOP core, whose fingers the extraction lists one by one, is not affected. |
| The trim DAC's tap rows reached no net: 34 of its 41 taps were contacted only to islands of local interconnect, and the nearest joined tap lay 41.9 um from the decoder, 58.0 um from the fine selector and 85 to 86 um from the span and group switches. DRC was clean. | Magic's latch-up rule counts a tap once it is contacted to local interconnect. | Every tap row is drawn by one shared helper with mcon and metal1 on each tap and a metal1 strip to the row's end tap: 47 of 47 taps joined, every diffusion within 8.5 um of a joined tap of its kind. A tap check on every drawn GDS (tools/tap_check.py) stands in for DRC, with a planted patch of the old rows that it catches. The seven other leaves passed it unchanged. |
| The OTA's output sinks carried 3.31 to 3.86 times ib over the corners (35.51, 32.57 and 39.78 uA at tt, ss and ff). | The L = 4 um sinks copied an L = 2 um diode, so the ratio followed the length-dependent threshold. | The sinks are three fingers of the diode's own unit (W = 8 um, L = 2 um): 3.046 times ib at every corner (30.30, 25.67 and 36.57 uA). The OTA draws 89.4 uA at tt against 99.8. Its margins on the extracted OTA moved from 74.48/61.43, 86.43/71.22 and 69.38/57.57 deg (differential/common mode, tt/ss/ff) to 71.95/58.34, 82.84/67.35 and 68.33/56.51, and its DC gain at ff from 62.9 to 60.35 dB, against the 60 dB of the plan's budget (the L = 4 um sinks of section 1 had been chosen for gain). A longer common unit gives back some gain (W = 16 um, L = 4 um: 62.2 dB at ff in an edited extraction) but needs the sink row redrawn, and was not taken. |
| The integrator's ratio row read abs(step_cref/step_cin) with bit held high, so a reversed reference or a dead bit-low path read 1. A literal -step_cref/step_cin with bit low reads -1 on a correct circuit. | With bit low the Cref plate moves toward refn, in the direction of the Cin step of a positive input. | The bench steps the input negative for bit low, the input that bit low opposes in the loop, so a correct circuit reads +Cref/Cin for both bits. The row takes the one further from 1: 1.000390, 1.000619 and 0.999304 at tt, ss and ff. A reversed reference reads -1.0004 and a dead bit-low path 0.000. |
| The headroom row over the fields 0 and +-129 mT and the trim codes 0, 128 and 255 misses at ss (25.5 mV, XMOP0) and ff (43.5 mV, XMC2), both at code 0 and -129 mT, against 50 mV. | With no mismatch, codes 0 and 255 leave the trim's whole span at the MOP output (-702 and +698 mV at 0 mT), and -129 mT takes it to -864 mV, beyond the modulator's full scale. A part is trimmed to those codes only when its own offset cancels the span. | Not fixed, and no circuit change was tried. The row stays judged and listed in signoff/pending. A second row, mop_headroom_trimmed, pairs codes 0 and 255 with the input offset that each cancels (+6.97 and -6.92 mV at tt, two sources in series with the core's inputs, set by a secant search to within 1 mV of code 128's output): 82.3, 83.8 and 70.5 mV at tt, ss and ff, and at least 61.5 mV at the crossings (ff, 125 C and 1.62 V, XMC13). At those crossings the first row reads 21.8 mV (ss, 27 C, 1.8 V, res and cap low) and 26.3 mV (ff, 125 C, 1.62 V). |
| The DC benches' reference-current guard stood at 2 uA, twice the depth that the latch fault of section 7 was caught at, once the trim string drew about 1 uA itself. | The guard judged the whole pin current. | The guard reads the current of the DAC's end resistors on refp and refn in the same operating point and judges the excess at 1 uA: 0.954 uA in the string and 0.3 pA beyond it at tt. The offset bench's 10 samples at tt gave output identical to the old guard's. |
| The flow's first pin timing figures carried the delay of a buf_2 driver, 0.14 ns on clk at the slow corner. | set_input_transition does not remove the constraints' driving cell in OpenSTA. | The interface run sets a 0.15 ns input ramp in place of the driving cell (a switch that only that run sets), so the flow's own figures are unchanged. |
| The first interface report stopped on OpenSTA's API: this version gives a path end no arrival property, and get_property refuses a list of ports (STA-2201). | The script asked for both in one call. | The interface run reads each arrival from the path's last point and loops over the ports one at a time. |
| A reset test variant with code_ready's reset line removed was not flagged as an unknown output. | Icarus loads the register with a known 0 before the first reset, because an unknown rst_n takes the else branch. | The test's variant takes its reset value from bit_in, which is unknown under reset, and a second test covers a known 1 held in reset. |
| Run R14 took 31.1 minutes, over the 30 that CI aims at. | The converter's sign-off run takes 24.3 minutes of it, and the eight leaves' sign-off runs (3.6 minutes), the leaves' extraction and the tests (2.7 minutes) ran one after the other around it. | CI extracts the leaves side by side (36 s to 11 s, the same netlists), runs the leaves' sign-off runs side by side and the tests beside the converter's run (run R15). |
| The trim-sweep record looked for trim.csv, while the bench writes trim_sweep.csv, so `make trim-sweep` would have stopped before writing its record. | The file name changed on one side only when the benches moved into the package, and no test read a bench's table through the record. | Both take the name from the bench, and a test writes a table with the bench and reads it with the record. |

Against R13, run R14 (the first CI run with every repair above) moved these figures: the supply
current at tt from 0.266 to 0.255 mA (the OTA's sinks), the gain from 1.2508, 1.2522 and 1.2501
to 1.2507, 1.2521 and 1.2500 mV/mT at tt, ss and ff, the test-mode error from -0.21, -0.40 and
-0.05 to -0.19, -0.39 and -0.04%, the OTA's common-mode margin from 61.4, 71.2 and 57.6 to 58.3,
67.3 and 56.5 deg, and the 256-sample resolution at ff from 0.746 to 0.758 mT (the model takes
the OTA's lower gain). The offset rows did not move beyond 0.1 mT. The convert bench read 1.72 to
1.91 CPU s a clock under CI's load against 1.65 to 1.79 in R11, with three more saved currents
and nine more measures in each reading.

## 14. Current spinning, logic and model

The figures below come from development runs of the logic bench and the model bench (`signoff sim
signoff/mdc.toml logic flow model`) and from the model's own tests.

| Failure | Cause | Fix |
|---|---|---|
| A model test that put phase A exactly at full scale saw one low decision. | The sum rounded just below the reference in floating point. | The test sits at 99.9% of full scale, where a reset loop has exactly one low decision, the second. |
| An even grid of 1,800 field and offset cases barely showed the missing state exchange (3.07 counts at worst without it, 1.89 with it). | The grid's regular offsets fell where the boundary terms nearly cancel. | A seeded random set over the same ranges gives the plan's contrast: 1.89 counts with the exchange and 4.25 without it. |
| The pin-timing test broke once the flow reported spin, s and hold. | Its sample of the interface report lacked the new ports, and the test counted a fixed 26 lines. | The sample is the new run's report, and the test derives the line count from the port groups (32). |
| The drawn MOP core, extracted with its wiring resistance (parasitics = "rc"), shows 0.72 mV of input offset at tt (0.60 mV at ss and 0.90 mV at ff, about 58 mT), found while a spin row was being built on that extraction. | Not yet found. A capacitance-only extraction, which the converter's configuration uses, cannot show an offset of wiring resistance, so no converter figure holds it. | Open. It lies well inside the trim's +-7 mV, so the trim at 27 C removes it, but its drift over temperature is not in the offset rows. The core's routes of the two halves' source paths are the first place to look. |

## 15. Trim DAC schematic

The figures below come from a one-device ngspice test of the span switch at ss and -40 C, with the
well at 1.62 V and 1 mV across the switch, and from `signoff run signoff/trim_dac.toml` and
`signoff run signoff/mop_core.toml` on the work tree of 4bd1e6a.

| Failure | Cause | Fix |
|---|---|---|
| The trim DAC's schematic held each span switch as one device of W = 36 um, where the layout draws six fingers of W = 6 um (32 devices against 192 fingers). At the source voltage where the wide device gives 0.45 kOhm (0.97 V), its six fingers give 0.47 kOhm, 4.5% more. | The segment subcircuit kept its two switches at their summed width, and LVS matched the wide device against its parallel fingers, so no check told them apart. | The span switches are W = 6 um with m = 6. A test compares every drawn leaf's schematic with its extraction by model, W per finger and L, dummies aside, and fails on the old schematic. The converter's benches already took the DAC from its merged extraction, which keeps W per finger, so no converter figure moves. The DAC's own sign-off run passes, and the MOP core's, whose loop bench takes the DAC from its schematic, gives every figure as in run R17. |
