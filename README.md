# Coomag magnetic-to-digital converter

Coomag is a magnetic-to-digital converter IP for a SKY130 brushless-motor controller. A split-drain
MAGFET forms the input pair of a fully differential magnetic operational amplifier (MOP) with a
closed-loop gain of 101. A first-order switched-capacitor delta-sigma modulator at 1 MHz converts
the MOP output, and an up-down counter averages its bitstream over 65536, 4096, 1024 or 256
samples, so that a motor controller gets a code every 65.5 ms down to every 0.26 ms. An auxiliary
pair driven by an 8-bit resistor-string DAC trims the offset at 27 C, and a power-down pin stops
every analog current. All eight analog leaves are drawn and every bench simulates their
extractions. The MOP and the modulator follow "CMOS Oversampling Delta-Sigma Magnetic to Digital
Converters" (Ho, Chen, Kuo and Liu, sections 2.2 and 3.1).

## 1. Block diagram

Each analog leaf below is one hand-written SPICE file in cells/ with its own Magic script in
layout/. The parents mop, modulator and mdc only connect leaves, and mdc_logic is synthesisable
SystemVerilog.

```
 bench: B -> I = (gm_sum/4) x 12.4 uV/mT x B  between magp and magn
                  |
 refp, refn --> [trim_dac] -- auxp/auxn --+
                  ^ trim[7:0]             v
 vdd, pd --> [bias] -- ib_mop --> [mop_core: MAGFET pair, aux pair, folded cascode,
                  |               Miller outputs, CT CMFB] <--> [mop_fb: R1 to vcm, R2]
                  |                               | outp/outn
                  +-- ib_ota --> [ota] <--> [sc_int: Rf, Cb, Cin, Cref, Ci, switches]
 clk, pd --> [clkgen] -- phases --------------^   | integrator output
                                      [comparator: StrongARM and SR latch]
                                                  | bit
 rst_n, trim_in[7:0], tm_shift,   +--------------v---------------------------+
 tm_bitstream, osr[1:0], pd,      | mdc_logic: synchronisers, trim and test   | --> code[17:0], code_valid,
 spin (held low) ---------------> | shift, up-down counter of osr's length,   |     code_ready, test_out
                                  | spin phases (section 10)                  |
                                  +-------------------------------------------+
                                     | int_rst, trim[7:0] to the analog part
```

## 2. Results

The table below gives the main figures of run R14, the CI run on a clean clone, with every analog
leaf extracted from its layout (runs R15 to R18, the later CI runs, gave every figure equal, but the
hold slack of the logic with its spin mode from R16 on). Resolution comes from the behavioural model, sized at each corner
by block runs of the same run, with its noise estimated from .noise. Every row of the
specification is met. The verdict on the converter is SIGNOFF OPEN, not PASS, for two listed
items of signoff/pending: a planted fault that the drawn bias does not let any row catch, and the
project's headroom row at the trim range's ends with no offset to cancel them (section 4).
doc/results.md lists every row, and doc/datasheet.md gives the converter's data.

| Row | Limit | tt 27 C 1.8 V | ss -40 C 1.62 V | ff 125 C 1.98 V |
|---|---|---|---|---|
| Conversion gain (mV/mT) | 1.203 to 1.277 at tt, 1.155 to 1.328 | 1.2507 | 1.2521 | 1.2500 |
| Test-mode gain error (%) | -3 to +3 | -0.19 | -0.39 | -0.04 |
| Offset after trim, worst of 10 samples (mT) | at most 25 (stretch 10) | 5.1 | 6.0 | 4.3 |
| Resolution, 65536 / 4096 / 1024 / 256 samples, model (mT rms, 4096 and 1024 understate the noise, datasheet section 6) | 1 / 0.5 / 0.6 / 1 | 0.269 / 0.358 / 0.440 / 0.687 | 0.253 / 0.336 / 0.415 / 0.647 | 0.289 / 0.386 / 0.470 / 0.758 |
| Nonlinearity over +-100 mT, model (% FS) | at most 1 | 0.0018 | 0.0018 | 0.0116 |
| Supply current (mA) | at most 0.7 at tt | 0.255 | | |
| Supply current in power-down (uA) | at most 1 at tt and ss, 10 at ff (project) | 0.0025 | 0.0006 | 1.44 |
| Wake-up from pd's fall (us) | at most 50 (project) | 2.75 | 2.75 | 2.75 |
| MOP / OTA phase margin, worst of dm and cm (deg) | at least 55 | 74.7 / 58.3 | 78.2 / 67.3 | 70.7 / 56.5 |
| Bias, MOP and OTA start-up (us) | at most 50 | 2.27 | 2.46 | 2.11 |
| MOP headroom of trimmed parts, codes 0 to 255 at 0 and +-129 mT (mV) | at least 50 (project) | 82.3 | 83.8 | 70.5 |

The logic's rows are met as well: 0 failed checks in the cocotb bench, 0 unknown outputs after
reset, 499.9 ns of setup slack and 0.144 ns of hold slack (run R16) at the slow and fast corners
with a 5% derate, and no routing violation. Outside CI, every crossing's gain lies within 0.25% of typical
(record X6), the worst trimmed offset of 30 samples is 8.96 mT (record M7), and a reading at
1.2 MHz at ss, -40 C and 1.62 V gives the gain of 1 MHz within 0.03% (run F1).

## 3. Set-up and commands

The project needs the tools in the table below on PATH, the sky130A kit under $PDK_ROOT, and
Python 3.11 with the packages named. CI runs on a machine image that holds the tools and the kit
already; its script (.ci/run) installs make and patch from Debian's packages and the Python
packages from PyPI, and stops with the tool's name if any other is missing. The versions are
those of that image, on which every run of section 8 was made.

| Tool | Version in CI | Used for | Installed by |
|---|---|---|---|
| ngspice | 45, with XSPICE, KLU and d_cosim's ivlng | every bench | the image (/usr/local); elsewhere built from source with --enable-xspice and --enable-klu |
| Icarus Verilog (iverilog, vvp) | 13.0 with libvvp | the logic in the loop and its cocotb bench | the image (/opt/sim); elsewhere built from source |
| Magic | 8.3.629 | layout and extraction of every leaf | the image; elsewhere built from source |
| Netgen | 1.5.321 | LVS, through signoff | the image; elsewhere built from source |
| KLayout | 0.30.8, with its Python module under $PYTHON_EXE | layout pictures, the tap check | the image |
| Yosys | 0.69, with read_slang built in | the logic's synthesis in the flow | the image |
| OpenROAD and OpenROAD-flow-scripts | OpenROAD 26Q2, the flow under $FLOW_HOME (/opt/orfs/flow) | the logic's place and route and timing | the image |
| signoff | 1.6c | the project's sign-off | the image (/opt/signoff); not part of the project |
| sky130A kit | under $PDK_ROOT (/opt/pdk) with sky130_fd_pr and sky130_fd_sc_hd | models, device generators, standard cells | the image |
| make, patch | Debian 13's | targets and planted faults | `apt-get install make patch` |
| numpy, pytest, cocotb | 2.4.6, 9.2.0, 2.1.0 | benches, tests, the logic's bench | `python3 -m pip install pytest numpy 'cocotb>=2.1,<3'` |
| matplotlib | 3.11.2 | the datasheet's curves only | `make matplotlib` installs it where it is missing |

PDK_ROOT must be set (the main job refuses to start without it), and FLOW_HOME and PYTHON_EXE
name the flow and KLayout's Python where they are not at the paths above. With these in place, one
reading of the converter for a field given in mT, and the tests of the project's code, are run
from the project's root by

```
python3 -m benches.convert --field 50
make test
```

Both draw and extract every leaf first where build/ lacks them (`make extract`), and the reading
prints its CPU estimate at the start and its progress every minute (section 6). `make help` lists
every target. The project's sign-off is `signoff`, a tool that the project needs and does not
provide: `make signoff` runs it whole on signoff/mdc.toml, and only a run whose last line is
SIGNOFF PASS is signed off.

## 4. Drawn leaves

Every analog leaf is drawn by its own Magic script in layout/, which places the kit's device
generators (and, in the comparator and the clock generator, the kit's standard cells) by
coordinates with no router. Each is judged by its own configuration signoff/LEAF.toml of kind
analog: DRC, LVS and one row on the leaf alone (two for the DAC). `make layout` draws every leaf
into build/layout/ and `make extract` extracts them. The table below gives each leaf's matching,
its row and the row's figures at tt, ss and ff in run R14, with its area (LEAF.area_um2 of R14).
Every configuration gave SIGNOFF PASS.

| Leaf | Matching | Row on the leaf alone | tt / ss / ff | Area (um2) |
|---|---|---|---|---|
| mop_core | main and aux pairs in two-row common centroids with dummies inside a guard ring, halves mirrored | MOP differential phase margin at gain 101, at least 55 deg | 89.7 / 89.8 / 89.7 | 49,709 |
| trim_dac | coarse and fine strings as arrays of res_high_po strips with end dummies, selector beside them | worst step against the mid-code step over 256 codes, within 3%; span 16 mV within 3% | -1.48 / -1.67 / -1.54 %; 15.980 / 15.981 / 15.978 mV | 24,889 |
| mop_fb | R1 and R2 units interleaved, halves mirrored, dummies at the ends | 1 + R2/R1 with wiring resistance, 101 within 0.3% | 100.965 / 100.968 / 100.962 | 8,362 |
| sc_int | Cin and Cref in a common centroid among Ci's units, switches mirrored | charge ratio -step_cref/step_cin with bit high and with bit low, the worse within 0.3% of 1 | 1.0004 / 1.0006 / 0.9993 | 25,525 |
| ota | input and CMFB pairs in common centroids, unit-finger loads and CMFB diode, output sinks as units of their diode, outputs mirrored | OTA differential phase margin, at least 55 deg (specification) | 73.1 / 83.8 / 69.4 | 7,995 |
| bias | eight wide units four on each side of the reference unit, mirror units in one row, degeneration strip beside them | start-up of the bias alone from 0 V at -40 C and 1.62 V into copies of the MOP's and OTA's ib inputs, at most 50 us | 0.82 / 0.87 / 0.77 us | 3,742 |
| comparator | input pair in ABBA about the tail, latch mirrored, kit NAND cells for the SR latch | input offset by a rising and a falling staircase of 0.05 mV steps, at most 5 mV | 0.025 / 0.025 / 0.05 mV | 1,068 |
| clkgen | kit cells in one row with taps at both ends and the middle | least gap between one phase's fall and the other's rise, and between a phase and its delayed phase, above 0.3 ns | 0.458 / 0.863 / 0.321 ns | 315 |

Every tap of every leaf (ptaps in the substrate, ntaps in each nwell) is joined by metal1 to its
net, and every diffusion lies within 15 um of a joined tap of its kind. Magic's latch-up rule counts
a tap once it is contacted to local interconnect, even where that island reaches no net, so the
sign-off's DRC cannot show a floating tap. tools/tap_check.py (KLayout under $PYTHON_EXE) checks
both on each drawn GDS in the tests, and signoff/pending names the gap with a reason that starts
with 'tool:'. The planted patch trim_dac_floating_taps, the DAC's earlier tap rows with their taps
contacted only to local interconnect, passes DRC and LVS and is caught by the tap check.

The leaves' planted faults are caught in R14: layout_aux_replica_gate (one aux replica gate on the
wrong track) by LVS on the MOP core, bias_wide_unit_source (one wide unit's source on vss) by LVS
on the bias, trim_dac_fine_unit_short (one fine unit 8 um short) by the DAC's step row,
mop_fb_r2_length (the last R2 unit of each half lengthened) by the network's ratio row, and
ota_miller_decimal by the OTA's phase margin. The layouts are shown in the datasheet (section 10),
doc/LEAF_layout.png holds each picture, and doc/floorplan.png places the eight leaves beside the
routed logic.

The converter's own faults are given in the table below with the row that each one fails in R14.
The start-up injector left out of the drawn bias is not caught, because the drawn bias leaves its
zero-current state without it, and it stands in signoff/pending as a listed miss.

| Fault | Slip | Row | Caught |
|---|---|---|---|
| ota_miller_decimal | OTA Miller capacitor a tenth of its size, schematic and layout | ota_pm_differential | yes |
| bias_no_startup | start-up injector left out of the bias, schematic and layout | bias_startup | no, listed miss |
| bias_pulldown_polarity | gate_n's power-down pull on pdb instead of pd, schematic and layout | bias_startup | yes |
| mop_fb_r2_length | last R2 unit of each half lengthened | nonlinearity (model) | yes |
| logic_shift_away | test-mode shift away from mid-scale | logic_bench | yes |
| clkgen_pd_ungated | the clock gates' pd inputs tied to vss, schematic and layout | pd_supply_current (1.64 uA at tt) | yes |

The project's headroom row, mop_headroom, takes the least VDS above VDSAT of the MOP core's
devices over the fields 0 and +-129 mT and the trim codes 0, 128 and 255. With no mismatch in the
bench, codes 0 and 255 leave the trim's whole span at the MOP output (-702 and +698 mV at 0 mT),
beyond the modulator's full scale, and the row misses at ss (25.5 mV) and ff (43.5 mV) against
50 mV. It stands in signoff/pending. A part is trimmed to those codes only when its own offset
cancels that span, and the row mop_headroom_trimmed, which pairs each code with the offset that it
cancels, keeps at least 70.5 mV.

## 5. Sweeps outside CI

Five make targets run what is too long for CI or is needed only now and then, each into its own
build folder with fixed seeds, and write their records into doc/records/, failures included. The
records of the last runs are summarised below. X6, M7, O5 and T7 ran with every leaf extracted,
after the review repairs of the design notes (section 13), and each record names its commit and
netlist.

- `make crossings RUN=X6`: the loop, start-up, offset and headroom benches at the four crossings
  that the ranges allow (ss at -40 C and 1.62 V with res and cap high, ff at 125 C and 1.62 V, and
  ss or ff at 27 C and 1.8 V with res and cap against the transistors), and a convert reading at
  typical and at each crossing. Every crossing's gain lies within 0.25% of the typical 1.2507
  mV/mT (1.2475 at ff, 125 C and 1.62 V, the furthest), against a goal of 1%. Every phase margin
  is at least 56.30 degrees (the OTA's common-mode loop at ss, 27 C and 1.8 V with res and cap
  low), every start-up takes at most 2.75 us, and every offset sample is within 4.52 mT. The
  headroom of trimmed parts (row mop_headroom_trimmed) is at least 61.5 mV; the headroom row
  with codes 0 and 255 and no offset to cancel them misses at three crossings (21.8 mV at least),
  as at the locked corners, and stands in signoff/pending.
- `make mismatch RUN=M7`: the offset bench with 30 samples at each corner. The worst residuals
  are 6.14, 8.96 and 5.85 mT at tt, ss and ff (at most 25, stretch 10), with trim codes 100 to
  148. The untrimmed offset's spread is 62.6, 67.7 and 58.0 mV rms at the modulator input. The
  trimmed offset moves with the supply by -0.53 mT/V on average at 27 C and tt, 3.44 mT/V rms
  over the samples and -7.94 mT/V at worst.
- `make trim-sweep RUN=T7`: all 256 codes at each corner, then the part trimmed at 27 C and 1.8 V
  and read at every temperature and supply. Every step lies within 1.0% of the mid-code step,
  every code is testable within the 3% test-mode limit at every corner, so the codes that M7
  chose are testable, and the trimmed part's DC gain moves with the supply by +0.072 to
  +0.143%/V at 27 C.
- `make offset-transient RUN=O5`: a 0 mT transient reading of the worst sample of M7 at tt and one
  near the median, against their DC residuals. They differ by +0.46 and +1.00 mT.
- `make noise-split RUN=N2`: one .noise run of the MOP at tt with every leaf extracted,
  each device's contribution grouped by the nets that it touches. The two sinks of the folded
  cascode give 45.4% of the flicker power at 1 Hz, the main pair 25.8% and the aux pair 22.5%,
  and the DAC's selector pfets the largest share of the white floor (35.5%). The string's noise
  cancels at code 128.

Earlier runs of these targets found a fault in the DC benches: with the clock at rest low, the
comparator latch could sit undecided and load the references. The design notes (section 7) give
it, with the runs before and after the fix.

## 6. Main job and targets

The main job (section 3) checks its arguments before anything is built or simulated: a field
strictly inside the typical full scale of +-127.8 mT (the 160 mV reference over the typical gain
of 1.2518 mV/mT, run C2; the specification's +-129 mT is at the planned 1.240 mV/mT), a trim code
from 0 to 255 with `--code`, 64 to 256 clocks with `--clocks`, a clock of 0.5 to 2 MHz with
`--clock-mhz` (default 1) and a corner with `--corner NAME`, any corner of signoff/mdc.toml or
crossings/crossings.toml (default tt_27C_1v80). It then checks the tools and PDK_ROOT's kit. A
refusal is printed on stderr and ends with exit status 2, and a failure after the start with
exit status 1. It then draws and extracts every leaf that is missing or older than its script or
schematic (`make extract`), prints its run folder and its CPU estimate, and simulates the whole
chain at transistor level with every leaf extracted from its layout (`--schematic` takes every
leaf's schematic) and mdc_logic in the loop through d_cosim in its 256-sample mode, printing the
share simulated and the CPU time every minute. It prints what it measured: the ones in the reading
from a reset integrator, the logic's count, the reading D, the field that D reads with the typical
gain and the supply current. It then sizes the behavioural model by block runs at the same corner
and prints the code of one 65536-sample conversion at the same field, with seeded noise estimated
from .noise, and the field that code reads. One reading takes 327 clocks of simulation (section 7).

`make bench BENCH=mop_loop CORNER=tt_27C_1v80` runs one bench at one corner. Rows not met yet,
and parts not built yet, stand in signoff/pending, which CI prints. `make tables RUN=name` writes
doc/results.md from the last whole run, and says to run `make signoff` first where there is none.

Every target builds what it needs first (the drawn leaves' layouts and extractions, a leaf's
sign-off run for its area), and `make help` lists them. The main ones are given in the table
below. Each sweep target takes a run name (RUN=name) and writes its record, and its -record target
writes the record again from the same build folder.

| Target | What it does |
|---|---|
| `make layout` | draws every leaf that has a script in layout/ with Magic into build/layout/LEAF.gds; a failed drawing keeps the last good GDS and prints Magic's errors |
| `make extract` | extracts the drawn leaves into build/extracted/, for the main job and the tests |
| `make layout-png` | renders doc/LEAF_layout.png of every drawn leaf from its GDS with KLayout |
| `make crossings` | the shortest benches at the four corner crossings (crossings/crossings.toml) |
| `make mismatch` | the offset bench with 30 mismatch samples at each corner |
| `make trim-sweep` | all 256 trim codes at each corner (sweeps/sweeps.toml) |
| `make offset-transient` | the 0 mT transient reading of two samples of `make mismatch` at tt |
| `make noise-split` | the MOP's .noise contributions at tt by device group (doc/records/noise-split.md) |
| `make floorplan` | places the eight leaves and the routed logic side by side in doc/floorplan.png, running the flow bench first if its GDS is missing |
| `make records` | copies the sweep records into doc/results.md and keeps its table |
| `make plots-model` | installs matplotlib if it is missing, runs the model bench at typical and draws the transfer, INL and noise curves into doc/plots |
| `make plots-trim` | draws the trim transfer of the last `make trim-sweep` into doc/plots |
| `make area` | prints the area of every analog leaf from its sign-off run, running that run where it is missing |

## 7. CPU time

A convert reading runs the whole chain at transistor level with the logic in the loop: 70 clocks
until int_rst falls (rst_n is released after 3.75 us, then the logic's synchronisers, whose osr
of 11 restarts the count, and its reset of 64 clocks), 256 counted and a half for the residual,
327 clocks in all. The bound for the chain's time budget is 0.7 CPU s a
clock. It is not met, and three recorded attempts to reach it are in the table below with the run
that measured each. Runs D1 to D4 are a 20-clock or 50-clock reading deck at typical, alone or
beside other runs as noted. C3 and C4 are one whole reading by the main job with nothing else
running, and C5 and C6 the convert bench's three readings at once at tt, with and without the logic,
on one later day.

| Step | CPU s a clock | Run | Kept |
|---|---|---|---|
| First chain, one ngspice thread, sparse solver | 1.42 | D1, 20 clocks | |
| Attempt 1, KLU solver | 0.96 | D2, 20 clocks | yes |
| Attempt 2, KLU and device bypass | 0.66 | D3, 20 clocks | no: false operating points, see the design notes |
| Attempt 3, KLU, device bypass and a truncation tolerance of 20 | 0.54 (0.89 without the tolerance, same load) | D4, 256 clocks beside two other runs | no: gain moved 0.7% |
| Final chain (larger trim and MOP), KLU | 1.51 | C3, 256 clocks alone | yes |
| The same with the MOP core extracted | 1.85 | C4, 256 clocks alone | yes |
| The same, three readings at once, no logic | 1.28 | C6 | reference |
| The same with the logic through d_cosim | 1.33 | C5 | yes |
| Old DAC, every leaf from its schematic, 64-clock reading | 1.41 | C7, three readings at once beside a trim sweep | reference |
| Two-stage DAC, every leaf from its schematic, 64-clock reading | 0.68 | C7, same load | yes |
| Two-stage DAC, MOP core, OTA and DAC extracted, 64-clock reading | 1.71 | C7, same load | yes |
| Two-stage DAC, all five drawn leaves extracted, DAC and OTA with merged fingers | 1.25 | C8, 256 clocks alone | yes |
| All eight leaves extracted, merged fingers kept at their own W with m=count | 1.16 | C9, 256 clocks alone | yes |

The final chain of the specification cost more than the first one because the trim path gained its
decoder's XOR reflection, the aux pair its replica and the DAC its end resistors, and because device
bypass was dropped. The two-stage trim DAC (124 MOSFETs where the old selector had 458) halves the
schematic chain's time, to 0.68 CPU s a clock, within the bound. The extractions take it back: Magic
lists every finger of the DAC's wide span switches as a device of its own (340 where the schematic
has 124 MOSFETs), and the converter's configuration therefore simulates the DAC and the OTA from a
copy of their extractions with parallel fingers merged and every wiring capacitance kept (design
notes, section 11). With all eight leaves extracted a reading takes 1.16 CPU s a clock alone (C9,
7.2 minutes in all). The bound stands in signoff/pending as out of reach, with that figure.

The CPU time of each bench in the CI run is given in the table below, from the listing that CI
prints after the sign-off run (seconds a run folder, each ngspice on one thread).

| Bench | Runs | Seconds in R14 | Note |
|---|---|---|---|
| convert | 3 | 3145 | three readings and the model's block runs in each, 1.72 to 1.91 CPU s a clock under the run's load |
| offset | 30 | 2789 | 10 mismatch samples at each corner |
| powerdown | 3 | 828 | 30 us in power-down and 61 us after pd falls, clock running |
| flow | 1 | 346 | OpenROAD-flow-scripts, two threads, and the interface timing |
| logic | 1 | 323 | cocotb bench, reset test and strobe count in Icarus |
| mop_headroom | 3 | 205 | nine operating points, then the end codes' offsets searched in a second session |
| startup | 3 | 147 | |
| model | 3 | 147 | |
| mop_loop | 3 | 46 | |
| ota_loop | 3 | 8 | |

R14, with the layout and extraction of the eight leaves, the nine sign-off runs one after the
other, the planted faults and then the tests, took 31.1 minutes of wall time and 163 minutes of
CPU time on 8 cores, over the 30 minutes that CI aims at. CI now extracts the leaves side by side,
runs the eight leaves' sign-off runs side by side, and runs the tests beside the converter's
sign-off run: R15 took 25.9 minutes of wall time and 164 minutes of CPU time on 8 cores, and R16,
with the logic's and the model's spin modes and another job on the machine, 27.1 minutes and 149
minutes, within the 30 minutes. R17 and R18 took 27.5 and 26.6 minutes of wall time. On a machine of 2 cores it
would take about four times as long.

## 8. Runs

Every figure in this file names one of the runs below. Runs up to R2 simulate the schematic
(transistors with junction areas and estimated wire loads); runs from X3 to M6 simulate the MOP
core extracted from its layout and the other blocks from their schematics, T6, C8, R8 to R10 and
N1 the five (N1 six) leaves drawn then extracted, and P5, R11, C9, R12, R13 and every run after
them all eight. Runs from X4 on have the bias's diffusion degeneration resistor, and runs from B1
on (but B1 itself) the review repairs of the design notes, section 13: the DAC's taps joined, the
OTA's sinks as units of their diode and the guard, ratio and headroom benches repaired. The design
notes name the development runs behind their own figures.

| Run | What was run | Commit |
|---|---|---|
| D1 to D3 | the convert bench's reading deck, shortened to 20 clocks, run by `ngspice -b` with the solver options named | work tree before 0f6d14a |
| D4 | `signoff sim signoff/mdc.toml convert --corner tt_27C_1v80` on a copy with the options named | 8c0e811 |
| C2 | `signoff sim signoff/mdc.toml convert --corner X` for each of the three corners | 22d1149, before its test-mode factor was written |
| C3 | `python3 benches/convert.py --field 80`, alone on the machine, when the main job simulated the schematic | 22d1149 |
| R1 | `bash .ci/run` with an empty HOME in a clean clone | fb0334b |
| R2 | the same as R1, repeated after the review mends; every figure equal to R1's, 19 minutes | 7f6fea9 |
| X3, M4, T3, O3 | `make crossings`, `make mismatch`, `make trim-sweep` and `make offset-transient` with RUN named; their records give commit, wall and CPU time | 701fe09 |
| C4 | `python3 benches/convert.py --field 80`, alone on the machine: 208 ones in 256 clocks, 80.076 mT read | 1941059 |
| R3 | `bash .ci/run` with an empty HOME in a clean clone: SIGNOFF OPEN on the converter (11 of 19 rows, faults 2 of 2), SIGNOFF PASS on the MOP core, 109 tests passed, exit 0 | 1941059 |
| R4 | the same as R3, repeated after the DC benches came to share the offset bench's trim search and gain reading; every figure of the results table equal to R3's, 17.4 minutes, exit 0 | 53e9b0e |
| R5 | the same as R3, repeated after comment and name changes in the offset bench; every figure of the results table equal to R3's, 14.9 minutes, exit 0 | 4474351 |
| C5 | `signoff sim signoff/mdc.toml convert --corner X` at each corner with the logic through d_cosim, before the model's agreement was added | work tree before aa890a0 |
| C6 | the convert bench's three readings at tt on the same extracted netlist without the logic (20-clock bench reset) | work tree before aa890a0 |
| P1 | `signoff sim signoff/mdc.toml model --corner tt_27C_1v80`, whose files drew the datasheet's model curves | 37d5a4b |
| P3 | the start-up, loop and operating-point runs of attempt 3 at ff, 125 C and 1.62 V (design notes, section 7) | a copy of b50faf3 with the bias change |
| X4, M5, T4, O4 | `make crossings`, `make mismatch`, `make trim-sweep` and `make offset-transient` with RUN named, after the bias change; their records give commit, wall and CPU time | a7577c8, 5e4cfee |
| R6 | `bash .ci/run` with an empty HOME in a clean clone: SIGNOFF PASS on the converter (20 of 20 rows, 2 of 2 goals, faults 4 of 4) and on the MOP core, 234 tests passed, 20.8 minutes, exit 0 | 2acdd62 |
| R7 | the same as R6 after the sweeps M5, T4 and O4 and the record tool's fix: SIGNOFF PASS on both configurations, 234 tests passed, exit 0 | 3e9af6d |
| X5, M6 | `make crossings` and `make mismatch` with RUN named, after the MOP's headroom change; their records give commit, wall and CPU time | e16ff84 |
| C7 | `python3 benches/convert.py --field 80 --clocks 64`, three at once in clean clones (old DAC on its schematics, two-stage DAC on its schematics, two-stage DAC with the MOP core, OTA and DAC extracted) | a7d4525, 38891f2 |
| C8 | `python3 benches/convert.py --field 80` in a fresh clone, alone on the machine, all five drawn leaves extracted: 208 ones in 256 clocks, 80.505 mT read, 7.6 minutes | 2d15c0d |
| T6 | `make trim-sweep` with RUN named and the trim codes of M6, with every drawn leaf extracted; its record gives commit, wall and CPU time | 4839b12 |
| P4 | `make plots-model RUN=P4`, whose files drew the datasheet's model curves, drawn leaves extracted | 2784bb1 with the documents of this change |
| R8 | `bash .ci/run` with an empty HOME in a clean clone: SIGNOFF PASS on the converter (21 of 21 rows, 2 of 2 goals, faults 4 of 4) and on each of the five drawn leaves, 272 tests passed, 23.3 minutes, exit 0 | 2784bb1 |
| R9 | the same as R8, repeated after the layout scripts came to share their helpers and the drawn leaves came to be listed once (every GDS unchanged); every figure of the results table and every leaf's row equal to R8's, 23.4 minutes, 272 tests passed, exit 0 | b78390a |
| R10 | `bash .ci/run` with an empty HOME in a clean clone, after the shared helpers moved into the package coomag: every figure equal to R8's but the model bench's, which stopped on a NameError (design notes, section 12), 32.6 minutes beside other runs, exit 1 | 47754fc |
| R10m | `signoff sim signoff/mdc.toml model` at the three corners on R10's commit with the model bench's run folder mended: resolution and nonlinearity equal to R8's | 47754fc and that mend |
| L1 | `signoff sim signoff/mdc.toml logic flow` after the conversion-length modes and power-down entered the logic: 0 failures, 0 unknown outputs, 499.9 ns and 0.151 ns of slack, no routing violation | work tree before 152fb3b |
| N1 | `make noise-split RUN=N1`, the MOP's .noise split by device group; its record gives commit and netlist | a6bc46f |
| R11 | `bash .ci/run` with an empty HOME in a clean clone, every leaf drawn and extracted: SIGNOFF PASS on the eight leaves, SIGNOFF OPEN on the converter with every row met (27 of 27) and 5 of 6 faults (the start-up injector fault's build failed), 355 tests passed, 27.6 minutes, exit 0 | 78cdad5 |
| P5 | `make plots-model RUN=P5`, whose files drew the datasheet's model curves, every leaf extracted | d401aef |
| C9 | `python3 -m benches.convert --field 80` in a fresh clone, alone on the machine, every leaf extracted: 208 ones in 256 clocks, 80.435 mT read, 7.2 minutes | 05e1bfc |
| R12 | the same as R11 after the start-up injector fault was made to build, the layout scripts came to share their narrow contacts (every GDS unchanged) and the documents were written: every figure of the converter and of every leaf equal to R11's, the start-up injector fault not caught and listed as a miss, 357 tests passed, 26.2 minutes, exit 0 | 6b6da8d |
| R13 | the same as R12 after the MOP core's, trim DAC's and OTA's schematics were written finger by finger and the start-up post scripts came to share their main step: every figure of the converter and of every leaf equal to R12's, the start-up injector fault a listed miss, 357 tests passed, 25.8 minutes, exit 0 | 5f6af06 |
| B1 | `signoff sim signoff/mdc.toml ota_loop` at the three corners and `convert` at tt, on R13's commit with the earlier finger merge put back, beside other runs (design notes, section 13) | 5f6af06 with the merge tool of 56b7b3a's parent |
| L2 | `signoff sim signoff/mdc.toml logic flow` after code_ready entered the logic: 0 failures, 0 unknown outputs, 499.9 ns and 0.158 ns of slack, no routing violation, and the interface timing of the datasheet | 738fcaa |
| L3 | `signoff sim signoff/mdc.toml flow` after the flow's two timing runs came to share one script: every figure equal to L2's; its routed GDS drew doc/floorplan.png | work tree of ecb5345 |
| F1 | `python3 -m benches.convert --field F --corner ss_m40C_1v62 --clock-mhz 1.2` for F = 80 and -80, two at once beside a mismatch run: D = +0.629353 and -0.622406, 7.4 minutes each | 6326f94 |
| X6, M7, O5, T7 | `make crossings`, `make mismatch`, `make offset-transient` and `make trim-sweep` with RUN named, every leaf extracted, after the review repairs; their records give commit, netlist, wall and CPU time | 6326f94 (M7, T7), 527fead (X6, O5) |
| P6 | `make plots-model RUN=P6`, whose files drew the datasheet's model curves, every leaf extracted after the review repairs | 527fead |
| N2 | `make noise-split RUN=N2`, every leaf extracted after the review repairs: every share equal to N1's; its record gives commit and netlist | 527fead |
| R14 | `bash .ci/run` with an empty HOME in a clean clone after the review repairs, the records above and code_ready: SIGNOFF PASS on the eight leaves, SIGNOFF OPEN on the converter with 27 of 28 rows met (the headroom row at the trim range's ends, listed), 2 of 2 goals and 5 of 6 faults (the start-up injector fault a listed miss), 474 tests passed, 31.1 minutes, exit 0 | e1ccd40 |
| R15 | the same as R14 after CI came to run the leaves' extraction and sign-off runs side by side and the tests beside the converter's run: every figure equal to R14's, 474 tests passed, 25.9 minutes, exit 0 | 70f3639 |
| R16 | the same as R15 after the logic's spin mode and the model's spin rows: every analog figure equal to R15's, hold slack 0.144 ns, the four spin rows met, 31 of 32 rows met (the headroom row at the trim range's ends, listed), 505 tests passed, 27.1 minutes beside another job, exit 0 | 9313453 |
| R17 | the same as R16 after the datasheet's note on the short modes' noise: every figure of the results table, as printed, equal to R16's, and its block runs' .noise spectra read against the model's noise fit for the datasheet's section 6, 505 tests passed, 27.5 minutes, exit 0 | 2242650 |
| R18 | the same as R17 after the trim DAC's span switches were written in its schematic as six fingers, with a test of every leaf's schematic against its extraction: every figure of the results table, as printed, equal to R17's, 514 tests passed, 26.6 minutes, exit 0 | 025c6a5 |

## 9. Logic

The logic block mdc_logic (rtl/mdc_logic.sv) sits between the chip pins and mdc. Its ports are
given in the table below. The comparator's output is named bit_in, since bit is a keyword of
SystemVerilog.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | 1 MHz clock and active-low reset |
| bit_in | in | comparator decision |
| trim_in[7:0] | in | trim code from the tester or fuses |
| tm_bitstream | in | puts the raw bitstream on test_out |
| tm_shift | in | shifts the trim 16 codes toward mid-scale |
| osr[1:0] | in | conversion length: 65536 (00, reset value), 4096 (01), 1024 (10) or 256 (11) samples |
| pd | in | power-down, also wired to mdc |
| spin | in | current spinning on (1) or off (0, reset value); tm_shift forces it off |
| code[17:0] | out | signed sum of 2 bit_in - 1 (s (2 bit_in - 1) in spin mode) over one conversion, scaled to the 65536-sample weight |
| code_valid | out | code holds a whole conversion |
| code_ready | out | high for one clock with each new code |
| int_rst | out | integrator reset |
| trim_out[7:0] | out | trim code to mdc |
| test_out | out | raw bitstream in test mode |
| s | out | spin phase, 1 in phase A and 0 in phase B; 1 in reset and with spin off |
| hold | out | high for the 32 held clocks at each phase change, to stop the clock generator's phases |

With tm_shift, trim_out is trim_in - 16 when trim_in[7] is 1 and trim_in + 16 otherwise. Every
pin but clk, rst_n and bit_in passes through a two-stage synchroniser. Any change of trim_out, of
osr or of the spin mode restarts the conversion, holds int_rst for 64 clocks and clears
code_valid, so that no code mixes two trims, two lengths or two modes. While pd is high the logic
holds the same restart state, so int_rst stays high until 64 clocks after pd's fall has passed the
synchroniser, and no code spans a wake-up. The 64 clocks were sized for the first trim DAC, whose taps took 20 to 30 us to move the
aux gates, and for the MOP output's settling with its 31 kHz loop; the wake-up takes 2.75 us at
every corner (run R14). The decision made just after the edge on which int_rst falls is the first
one counted, and conversions follow back to back without a new reset, so the integrator's residual
carries into the next code. code_ready rises on the edge that loads each code and falls on the
next one, so a controller sees every code even when two in a row are equal. It stays low in reset,
under int_rst and in power-down. In a short mode the sum is shifted left by 4, 6 or 8 bits, so one code
step stays about 2 uT and the low bits are zero. rst_n clears every register at once and must be
released in step with clk, because its release is timed at the pin (recovery and removal) and the
block has no reset synchroniser of its own.

With spin high and tm_shift low, a conversion is made of phases of 512 counted clocks, or N/2
where that is shorter: two phases of 128 in mode 11, two of 512 in mode 10, eight of 512 in mode 01
and 128 of 512 in mode 00. At each change between phases s toggles and hold is high for 32 clocks,
on which no decision is counted, so that the MOP output can settle while the clock generator stops
the modulator. The counter adds s (2 bit_in - 1), the demodulated decision, and each code still
counts N decisions at the same weight. The last phase of a code carries on into the next code, so
back-to-back codes have no phase change between them and the phase order alternates from code to
code. The first code after a restart starts in phase A. The clocks of one code are given in the
table below.

| osr | Phases | Clocks a code, spin off | Clocks a code, spin on |
|---|---|---|---|
| 00 | 128 of 512 | 65536 | 69600 |
| 01 | 8 of 512 | 4096 | 4320 |
| 10 | 2 of 512 | 1024 | 1056 |
| 11 | 2 of 128 | 256 | 288 |

tm_shift forces spin off, because the trim's shift is part of the static offset that spinning
cancels. In reset, in the restart state and in power-down, s is 1 and hold is low, as they are
with spin off. The analog part does not use s or hold yet, and the convert bench ties spin low.

Three benches check the logic:

- `logic` (benches/logic.py) runs the cocotb testbench tests/logic/conversion.py in Icarus around
  the behavioural model's bitstreams. Its cases cover fields from -140 to +140 mT (all ones and all
  zeros included), back-to-back conversions, a trim_in change and a tm_shift change
  mid-conversion, a reset mid-conversion, 19 trim codes with and without the shift, test_out,
  back-to-back codes in each short mode, osr changed mid-conversion through every mode, and pd
  raised mid-conversion in the 256- and 65536-sample modes, and back-to-back codes of equal value.
  Every code is compared exactly with the model's count at its mode's weight, and code_ready must be
  high after exactly the edges that end a conversion. The spin cases drive phase A's decisions
  from a model stream at the field plus an offset and phase B's from one at the offset less the
  field, with random decisions on the held clocks, and compare s, hold, code_ready, code_valid and
  every code edge by edge with a reference of the phase sequence. They cover each osr mode,
  eight back-to-back mode-11 codes (one every 288 clocks, no change at a code boundary), spin
  changed mid-conversion (from spin off, in a hold and in phase B), pd in spin mode and tm_shift
  forcing spin off. Every spin run is also judged from s, hold and code_ready alone: each hold lasts
  32 clocks, s changes only where hold rises, and each phase counts its length of decisions. It
  then runs the reset test tests/logic/reset_tb.sv, which drives unknown inputs, resets twice,
  changes the length and the spin mode and pulses pd, counts every unknown output bit after reset
  (s and hold included) and every look at which code_ready is high under rst_n or int_rst. It
  prints failures (the reset test's code_ready looks included) and unknown_outputs.
- `flow` (flow/flow.py) takes the block through OpenROAD-flow-scripts on sky130hd at 1 MHz, with the
  slow and fast Liberty corners (ss 100 C 1.60 V and ff -40 C 1.95 V) and a 5% derate, then times
  the routed block with its parasitics at both corners. It prints setup_slack_ns, hold_slack_ns,
  route_violations and die_area_um2 (17,210 um2 in R16, with the spin logic). A second OpenSTA run (flow/interface.tcl)
  times the pins themselves, with zero external delay, a 0.15 ns ramp on each input and the SDC's
  derate and clock uncertainty kept. It gives each input group's setup and hold against clk's
  rising edge (recovery and removal for rst_n) and each output group's clock-to-out into 20 fF,
  printed as "timing: pin" and "timing: output" lines.
- `convert` runs the logic inside ngspice through d_cosim with Icarus (coomag/logic_cosim.py and
  the harness coomag/mdc_logic_cosim.sv, which gathers the ports into one input and one output
  vector) in its 256-sample mode with spin low, so each reading's code is the logic's own mode-11
  code. int_rst and the trim code, the test-mode shift included, come from the logic, and the
  logic's count must equal the count decoded from bit (row logic_count_match, a row of the
  project's own).

## 10. Current spinning

Current spinning (the plan's section 12) reverses each MAGFET half's channel between two phases,
so that the field's sign alternates while every static offset and 1/f source keeps its own, and
the logic counts the demodulated decisions. Two parts of it are built: the logic's spin mode
(section 9) and the behavioural model's. The circuit's parts, the reversible MAGFET halves in the
MOP core, the exchange of the integrating capacitors in sc_int and the hold of the clock
generator, are not in the drawn converter yet, so spin must be held low and no transistor figure
is given for the mode.

The model's spin mode runs the same loop with the field entering as s x B, every static offset
and the noise unmodulated, phases of 512 counted clocks (N/2 where shorter) with 32 held clocks
at each change, the integrator's state negated at each change and the decisions demodulated. Its
resolution with the noise of .noise, in run R16, is given in the table below against the mode
without spinning. A static offset of half a trim step at the modulator input leaves no offset in a
spin-mode code, against 0.016 mT of the model's own MOP offset that spin off keeps.

| Mode | Spin off tt / ss / ff (mT rms) | Spin on tt / ss / ff (mT rms) | Spin-on limit (project) |
|---|---|---|---|
| 00, 65536 samples | 0.269 / 0.253 / 0.289 | 0.026 / 0.024 / 0.030 | 0.1 |
| 01, 4096 samples | 0.358 / 0.336 / 0.386 | 0.096 / 0.090 / 0.109 | 0.5 |
| 10, 1024 samples | 0.440 / 0.415 / 0.470 | 0.211 / 0.204 / 0.237 | 0.6 |
| 11, 256 samples | 0.687 / 0.647 / 0.758 | 0.566 / 0.571 / 0.591 | 1 |

The model leaves out what the circuit will add: the MOP's settling in the hold, the exchange
switches' charge, the mismatch of each half's two source paths and drain-side devices, and a real
MAGFET's forward-reverse asymmetry.

## 11. Documents

The datasheet (doc/datasheet.md) gives the converter's pins, conditions, characteristics, modes,
power-down, curves, trim and test procedures and area. Its curves are drawn by tools/plots.py
(`make plots-model`, `make plots-trim`). The design notes (doc/design_notes.md) keep each design
failure met with its cause and fix. The review table (doc/design_review.rst) gives each finding of
the plan's reviews with the test or run that covers it.
