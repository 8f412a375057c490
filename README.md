# Coomag magnetic-to-digital converter

Coomag is a magnetic-to-digital converter IP for a SKY130 brushless-motor controller. A split-drain
MAGFET forms the input pair of a fully differential magnetic operational amplifier (MOP) with a
closed-loop gain of 101. A first-order switched-capacitor delta-sigma modulator at 1 MHz converts
the MOP output, and an up-down counter averages its bitstream over 65536 samples. An auxiliary pair
driven by an 8-bit resistor-string DAC trims the offset at 27 C. Full scale is +-129 mT with a
+-160 mV bench reference. The MOP and the modulator follow "CMOS Oversampling Delta-Sigma Magnetic
to Digital Converters" (Ho, Chen, Kuo and Liu, sections 2.2 and 3.1).

## 1. Block diagram

Each analog leaf below is one hand-written SPICE file in cells/. The parents mop, modulator and mdc
only connect leaves.

```
 bench: B -> I = (gm_sum/4) x 12.4 uV/mT x B  between magp and magn
                 |
 refp, refn --> [trim_dac] -- auxp/auxn (+-8 mV) --+
                                                   v
 vdd --> [bias] -- ib_mop --> [mop_core: MAGFET pair, aux pair, folded cascode,
                               Miller outputs, CT CMFB] <--> [mop_fb: R1 to vcm, R2]
                                                   | outp/outn
                              [sc_int: Rf, Cb, Cin, Cref, Ci, lvt switches] <--> [ota] <-- ib_ota
 clk --> [clkgen] -- phases ----------^            | integrator output
                              [comparator: StrongARM and SR latch] --> bit
```

## 2. Results

The table below gives the main figures of run R1, the CI run on a clean clone, at the three
locked corners. Every figure comes from the schematic (transistors with junction areas and
estimated wire loads), since no block is drawn yet. The start-up row runs each process corner at
-40 C and 1.62 V. doc/results.md lists every row of the specification from the same run, and
rows not built yet stand in signoff/pending with their reasons.

| Row | Limit | tt 27 C 1.8 V | ss -40 C 1.62 V | ff 125 C 1.98 V |
|---|---|---|---|---|
| Conversion gain (mV/mT) | 1.203 to 1.277 at tt, 1.155 to 1.328 | 1.2518 | 1.2522 | 1.2488 |
| Test-mode gain error (%) | -3 to +3 | 0.00 | -0.26 | +0.03 |
| Offset after trim, worst of 10 samples (mT) | at most 25 | 8.7 | 19.2 | 11.7 |
| Supply current (mA) | at most 0.7 at tt | 0.261 | 0.191 | 0.372 |
| MOP phase margin, differential / common mode (deg) | at least 55 | 89.8 / 65.6 | 89.8 / 70.6 | 89.9 / 60.2 |
| OTA phase margin, differential / common mode (deg) | at least 55 | 75.8 / 66.7 | 89.9 / 76.4 | 69.6 / 62.3 |
| Bias and MOP start-up (us) | at most 50 | 2.71 | 2.83 | 2.58 |

The sign-off verdict of R1 is SIGNOFF OPEN: every failing item is a row that is not built yet
(the model, the logic and its flow). The stretch offset of 10 mT is met at tt only. The test-mode
factor (-70.435 mT for 16 codes) and the typical gain that the main job uses come from run C2.

## 3. Commands

On a fresh machine with the kit under $PDK_ROOT and ngspice installed, one reading of the converter
at the typical corner, for a field given in mT, is made by

```
python3 benches/convert.py --field 50
```

It prints the ones in 256 clocks, the reading D, the code that a 65536-sample conversion gives and
the field read back. The tests of the project's measurement code run with

```
make test
```

The project's sign-off is the command `signoff`, a tool that the project needs and does not
provide. `make signoff` runs it whole on signoff/mdc.toml, and `make bench BENCH=mop_loop
CORNER=tt_27C_1v80` runs one bench at one corner. Only a run whose last line is SIGNOFF PASS is
signed off. Rows not met yet, and parts not built yet, stand in signoff/pending, which CI prints.
`make tables RUN=name` writes doc/results.md from the last whole run.

## 4. CPU time

A convert reading is 277 clocks of the whole chain at transistor level (20 in reset, 256 counted,
one for the residual). The bound for the chain's time budget is 0.7 CPU s a clock. It is not met.
The table below gives each step taken to cut the cost, with the run that measured it. Runs D1 to
D4 are a 20-clock or 50-clock reading deck at typical, alone or beside other runs as noted, and
C3 is one whole reading by the main job with nothing else running.

| Step | CPU s a clock | Run | Kept |
|---|---|---|---|
| First chain, one ngspice thread, sparse solver | 1.42 | D1, 20 clocks | |
| KLU solver | 0.96 | D2, 20 clocks | yes |
| KLU and device bypass | 0.66 | D3, 20 clocks | no: false operating points, see the design notes |
| KLU, device bypass and a truncation tolerance of 20 | 0.54 (0.89 without the tolerance, same load) | D4, 256 clocks beside two other runs | no: gain moved 0.7% |
| Final chain (larger trim and MOP), KLU | 1.51 | C3, 256 clocks alone | yes |

The final chain costs more than the first one because the trim path gained its decoder's XOR
reflection, the aux pair its replica and the DAC its end resistors, and because device bypass was
dropped. The trim DAC's 324 switches and their decoder remain the largest share, so a cheaper
selector is the next step. The bound stands open in signoff/pending.

The CPU time of each bench in the CI run is given in the table below, from the listing that CI
prints after the sign-off run (seconds a run folder, each ngspice on one thread).

| Bench | Runs | Seconds in R1 | Note |
|---|---|---|---|
| convert | 3 | 2385 | three ngspice runs at once in each, 1.70 to 1.77 CPU s a clock under the run's load |
| offset | 30 | 3328 | 10 mismatch samples at each corner |
| mop_loop | 3 | 35 | |
| ota_loop | 3 | 4 | |
| startup | 3 | 85 | |

The whole of R1, with the planted faults and the tests, took 19 minutes on 8 cores.

## 5. Runs

Every figure in this file names one of the runs below. All of them simulate the schematic
(transistors with junction areas and estimated wire loads), since no block is drawn yet.

| Run | What was run | Commit |
|---|---|---|
| D1 to D3 | the convert bench's reading deck, shortened to 20 clocks, run by `ngspice -b` with the solver options named | work tree before 0f6d14a |
| D4 | `signoff sim signoff/mdc.toml convert --corner tt_27C_1v80` on a copy with the options named | 8c0e811 |
| C2 | `signoff sim signoff/mdc.toml convert --corner X` for each of the three corners | 22d1149, before its test-mode factor was written |
| C3 | `python3 benches/convert.py --field 80`, alone on the machine | 22d1149 |
| R1 | `bash .ci/run` with an empty HOME in a clean clone | fb0334b |
| R2 | the same as R1, repeated after the review mends; every figure equal to R1's, 19 minutes | 7f6fea9 |

## 6. Logic (not built yet)

The logic block mdc_logic sits between the chip pins and mdc. Its ports are given in the table
below.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | 1 MHz clock and active-low reset |
| bit | in | comparator decision |
| trim_in[7:0] | in | trim code from the tester or fuses |
| tm_bitstream | in | puts the raw bitstream on test_out |
| tm_shift | in | shifts the trim 16 codes toward mid-scale |
| code[17:0] | out | signed sum of 2 bit - 1 over 65536 samples |
| code_valid | out | code holds a whole conversion |
| int_rst | out | integrator reset |
| trim_out[7:0] | out | trim code to mdc |
| test_out | out | raw bitstream in test mode |

With tm_shift, trim_out is trim_in - 16 when trim_in[7] is 1 and trim_in + 16 otherwise. Any change
of trim_out, whether from trim_in or from tm_shift, restarts the conversion, resets the integrator
and clears code_valid, so that no code mixes two trims. After a restart the integrator stays in
reset for at least 64 clocks, because the trim DAC's taps (about 1.1 MOhm) take 20 to 30 us to
move the aux gates and the MOP output then settles with its 31 kHz loop. These two times come from
development runs on the schematic of the trim path and the MOP loop bench, not from a run above.

## 7. Documents

The design notes (doc/design_notes.md) keep each design failure met with its cause and fix. The
review table (doc/design_review.rst) gives each finding of the plan's review with the test or run
that covers it.
