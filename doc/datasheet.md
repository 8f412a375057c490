# Coomag magnetic-to-digital converter

## 1. Description

Coomag converts a magnetic field of up to +-100 mT to an 18-bit code on the SKY130 process. It is
meant for the rotor-position sensing of a brushless-motor controller. A split-drain MAGFET is the
input pair of a fully differential magnetic operational amplifier (MOP) with a closed-loop gain of
101. A first-order switched-capacitor delta-sigma modulator clocked at 1 MHz converts the MOP
output, and a digital up-down counter averages its bitstream into one code over 65536, 4096, 1024
or 256 clocks, as the osr pins select. An auxiliary input pair, driven by an 8-bit resistor-string
DAC, trims the offset once at 27 C. A test mode lets a production tester check the electronic gain
without a magnet, and a power-down pin stops every analog current. The MOP and the modulator follow
"CMOS Oversampling Delta-Sigma Magnetic to Digital Converters" (Ho, Chen, Kuo and Liu, sections 2.2
and 3.1).

The blocks are shown in the diagram below. Every analog block is a transistor-level SPICE
subcircuit on the kit's devices, and all eight analog leaves are drawn, so every figure of a
transistor bench comes from their extracted netlists. The logic is synthesisable SystemVerilog
taken through the kit's standard cells.

```
            B --> [MAGFET pair] ------------------------------+
                                                              v
 refp, refn --> [trim_dac] -- auxp, auxn --> [mop_core: MAGFET and aux pairs,
                    ^                         folded cascode, Miller outputs,
                    | trim_out[7:0]           CT CMFB] <--> [mop_fb: R1, R2]
                    |                                  | outp, outn
 vdd, pd --> [bias] +---> ib_mop, ib_ota     [sc_int: Rf, Cb, Cin, Cref, Ci] <--> [ota]
                                                       | integrator output
 clk, pd --> [clkgen] -- phases              [comparator: StrongARM, SR latch]
                                                       | bit
 trim_in, tm_shift, tm_bitstream,
 osr[1:0], pd, rst_n --> [mdc_logic] --> code[17:0], code_valid, code_ready, test_out
                              | int_rst, trim_out
```

A conversion starts from a reset integrator. Each clock the comparator decides on the integrator
output, and the decision selects the reference charge of the next integration. The code is the sum
of 2 bit - 1 over the N clocks of one conversion, scaled to the weight of 65536 clocks, so a field
B reads

    code = 65536 x G x B / 160 mV

in every mode, where G is the conversion gain at the modulator input in mV/mT (about 1.25). One
mT is about 512 codes. One code step is about 2 uT at N = 65536 and 256 codes (about 0.5 mT) at
N = 256.

## 2. Pins

The IP's pins are given in the table below. Every pin is in the vdd domain (1.62 to 1.98 V, one
supply for the analog part and the logic), and a digital pin swings from vss to vdd with the
kit's standard-cell thresholds. The nets between mdc_logic and the analog part (bit, int_rst and
trim_out) are internal, and pd goes to both. The logic's spin phase outputs s and hold are
internal too, but the analog part does not use them yet, so spin must be held low. The reset
value is the one that rst_n low forces; inputs have none.

| Pin | Direction | Level or range | Reset value | Function |
|---|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | | analog part and logic |
| vss | supply | 0 V | | substrate and every return |
| clk | in | digital | | conversion clock, 1 MHz nominal, 50% duty (section 3) |
| rst_n | in | digital, asynchronous assertion | | active-low reset of the logic; its release is timed against clk (section 6) |
| refp | in | analog, 0.98 V | | upper reference, vcm + 80 mV |
| refn | in | analog, 0.82 V | | lower reference, vcm - 80 mV |
| vcm | in | analog, 0.90 V | | common-mode reference of the MOP and the integrator |
| trim_in[7:0] | in | digital, synchronised | | offset trim code |
| tm_shift | in | digital, synchronised | | test mode, trim shifted 16 codes toward mid-scale |
| tm_bitstream | in | digital, synchronised | | test mode, bitstream on test_out |
| osr[1:0] | in | digital, synchronised | | conversion length (section 6) |
| pd | in | digital; the analog part acts on it at once, the logic after its synchroniser | | power-down, high to stop every analog current (section 7) |
| spin | in | digital, synchronised | | reserved for current spinning, which the analog part does not have yet: hold low |
| code[17:0] | out | digital | 0 | two's-complement sum of 2 bit - 1 over one conversion, scaled to 65536 clocks |
| code_valid | out | digital | 0 | code holds a whole conversion, high from the first code on |
| code_ready | out | digital | 0 | high for one clock with each new code (section 6) |
| test_out | out | digital | 0 | comparator decision of each clock under tm_bitstream, else 0 |

The synchronised inputs act on the third rising edge of clk after they change. The logic starts
in the 65536-sample mode with the trim at code 128, whatever the pins hold, and takes the pins'
values through the synchroniser after rst_n rises.

## 3. Operating conditions

Every figure of this datasheet holds over the conditions in the table below unless its row names
others. The benches drive refp, refn and vcm each from a source through 100 ohm with 10 nF to vss
at the pin, which is the board that the IP assumes, and the clock from a 50 ohm source with 2 ns
edges.

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Clock frequency | | 1.0 | 1.2 (see below) | MHz |
| Clock duty cycle | | 50 | | % |
| refp | | 0.98 | | V |
| refn | | 0.82 | | V |
| refp - refn | | 160 | | mV |
| vcm | | 0.90 | | V |
| Source resistance of refp, refn and vcm, with 10 nF at the pin | | | 100 | ohm |
| Field, specified range | -100 | | 100 | mT |
| Field, full scale at typical (160 mV / 1.2518 mV/mT) | -127.8 | | 127.8 | mT |

The full scale of +-127.8 mT is the one that the main job's argument check uses. The
specification's +-129 mT is the same 160 mV at the planned gain of 1.240 mV/mT, and section 4 gives
the full scale at each corner from its own gain.

Every transistor of the IP is a 1.8 V device of the kit (nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
pfet_01v8_lvt), with the kit's 1.8 V standard cells. The kit's documentation ("SkyWater SKY130 PDK",
section "Device details", 1.8 V NMOS and PMOS FET) gives the range over which their SPICE models
are valid as |VDS| and |VGS| from 0 to 1.95 V and VBS from +0.3 to -1.95 V for the NMOS. The
specification's highest supply, 1.98 V, lies 30 mV above that range, so the figures at 1.98 V use
the models 30 mV beyond their stated range, and a supply above 1.95 V should be avoided in use.

### 3.1 Reference currents

The mean current that each reference source supplies while the converter runs, over the 256
counted clocks of a reading, and its peak behind the 100 ohm board resistor are given in the table
below, as the mean of the convert bench's three readings at each corner. A positive current flows
out of the source into the pin. refp and refn carry the trim DAC's string (about 1 uA from refp to
refn) and the reference capacitors' charge, and vcm only the common-mode charge.

| Corner | refp mean / peak (uA) | refn mean / peak (uA) | vcm mean / peak (uA) | Run |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | +0.998 / +1.027 | -0.996 / -1.022 | -0.006 / -0.020 | R14 |
| ss, -40 C, 1.62 V | +0.933 / +0.963 | -0.936 / -0.965 | +0.038 / +0.053 | R14 |
| ff, 125 C, 1.98 V | +1.069 / +1.097 | -1.064 / -1.089 | -0.053 / -0.082 | R14 |
| ff, 125 C, 1.62 V | +1.069 / +1.097 | -1.066 / -1.090 | -0.050 / -0.083 | X6 |
| ss, 27 C, 1.8 V, res and cap low | +1.185 / +1.210 | -1.184 / -1.208 | +0.018 / +0.027 | X6 |
| ff, 27 C, 1.8 V, res and cap high | +0.864 / +0.898 | -0.861 / -0.889 | -0.022 / -0.038 | X6 |

Through 100 ohm these currents drop up to 0.12 mV at refp and at refn, in opposite directions,
so refp - refn is up to 0.24 mV (0.15%) below 160 mV. Every figure of this datasheet includes that
drop, and a source of lower resistance raises the gain by the same share.

### 3.2 Clock frequency

Every figure of sections 4 to 9 is made at 1.0 MHz. One faster run was made: two readings of
+-80 mT at 1.2 MHz at ss, -40 C and 1.62 V with every leaf extracted (run F1, the main job with
`--corner ss_m40C_1v62 --clock-mhz 1.2`), the slowest corner for the MOP's settling and the
comparator. They read D = +0.629353 and -0.622406, a conversion gain of 1.2518 mV/mT against
1.2521 mV/mT at 1.0 MHz at the same corner (run R14), with the logic's count equal to the bench's and a supply current of 0.2107 mA. The
logic does not limit the rate: its longest need at a pin is the 11.3 ns setup of bit at the slow
corner (section 6.1).

### 3.3 Power-up sequence

1. Ramp vdd, refp, refn and vcm together or in any order, with rst_n held low. The start-up bench
   ramps all four in 1 us from 0 V, with pd low and the integrator in reset, and the bias, MOP and
   OTA reach their operating point within 2.42 us at every locked corner (start-up row, section 4)
   and within 2.75 us at every crossing (record X6).
2. Start clk. It may run from the start, and the logic holds int_rst high until it counts its reset.
3. Set trim_in, osr and the test-mode pins, then release rst_n against clk's rising edge within
   the recovery and removal times of section 6.1.
4. The first code_ready comes 64 + N clocks after the release with the pins at their reset values,
   and 67 + N clocks otherwise (section 6), 65.6 ms in the 65536-sample mode at 1 MHz.

After power-down, the first code_ready comes 66 + N clocks after pd falls (section 7).

## 4. Electrical characteristics

The figures below come from run R14, the CI run on a clean clone, at the three locked corners (tt
at 27 C and 1.8 V, ss at -40 C and 1.62 V, ff at 125 C and 1.98 V, with the resistors and
capacitors at their high and low corners at ss and ff). The source column says whether a figure
comes from the transistors (every analog leaf extracted from its layout) or from the behavioural
model, which is sized at each corner by block runs of the same run. The model's noise is an
estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in
transient. Every figure is in the 65536-sample mode unless its row names another.

| Parameter | Conditions | tt | ss | ff | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain G | +-80 mT, 256 clocks each, from a reset integrator | 1.2507 | 1.2521 | 1.2500 | 1.203 to 1.277 at tt, 1.155 to 1.328 | mV/mT | transistors |
| Full scale | 160 mV / G | 127.9 | 127.8 | 128.0 | | mT | transistors |
| Sensitivity | 65536 G / 160 mV | 512.3 | 512.9 | 512.0 | | codes/mT | transistors |
| Test-mode gain error | 16-code shift at 0 mT, factor 70.435 mT fixed at typical | -0.19 | -0.39 | -0.04 | -3 to +3 | % | transistors |
| Offset after trim | worst of 10 mismatch samples trimmed at 27 C and 1.8 V, over -40, 27 and 125 C and 1.62, 1.8 and 1.98 V | 5.1 | 6.0 | 4.3 | at most 25 (stretch 10) | mT | transistors, DC |
| Resolution | rms of one 65536-sample conversion at 0 mT, flicker from 0.1 Hz, 128 seeds | 0.269 | 0.253 | 0.289 | at most 1 (stretch 0.5) | mT rms | model |
| Resolution, short modes | 4096 / 1024 / 256 samples, the first two understating the noise (section 6) | 0.358 / 0.440 / 0.687 | 0.336 / 0.415 / 0.647 | 0.386 / 0.470 / 0.758 | 0.5 / 0.6 / 1 (project) | mT rms | model |
| Nonlinearity | largest deviation from the best line over +-100 mT, 81 fields, full scale 65536 codes | 0.0018 | 0.0018 | 0.0116 | at most 1 | % FS | model |
| Model gain error | model against transistors, same readings | +0.03 | -0.08 | +0.02 | -2 to +2 | % | model |
| Supply current | mean while converting | 0.255 | 0.211 | 0.315 | at most 0.7 at tt | mA | transistors |
| Supply current in power-down | pd high, clock running, after the state has settled | 0.0025 | 0.0006 | 1.44 | at most 1 at tt and ss, 10 at ff (project) | uA | transistors |
| Wake-up | pd's fall to the start-up end condition below, integrator in reset | 2.75 | 2.75 | 2.75 | at most 50 (project) | us | transistors |
| MOP phase margin, differential | gain 101, network and integrator load | 89.7 | 89.7 | 89.7 | at least 55 | deg | transistors |
| MOP phase margin, common mode | same loads | 74.7 | 78.2 | 70.7 | at least 55 | deg | transistors |
| OTA phase margin, differential / common mode | integrating phase, ib from the bias block | 71.9 / 58.3 | 82.8 / 67.3 | 68.3 / 56.5 | at least 55 | deg | transistors |
| Start-up | supply at 90% to the MOP and OTA output common modes within 20 mV of vcm and the bias and MOP currents within 10%, from 0 V, at -40 C and 1.62 V for each process | 2.27 | 2.46 | 2.11 | at most 50 | us | transistors |
| MOP headroom, trimmed parts | least VDS above VDSAT over the MOP core's devices, at 0 and +-129 mT and trim codes 0, 128 and 255, each code with the input offset that it cancels | 82.3 | 83.8 | 70.5 | at least 50 (project) | mV | transistors |
| MOP headroom, codes alone | the same with no offset at codes 0 and 255, the output beyond full scale | 60.9 | 25.5 | 43.5 | at least 50 (project), not met, see below | mV | transistors |
| MOP input noise, white | .noise with the network and trim DAC | 91 | 84 | 104 | | nV/rtHz | transistors |
| MOP input noise at 1 Hz | fitted white and 1/f | 1.74 | 1.63 | 1.87 | | uV/rtHz | transistors |

Note that the supply current at ss and ff and the noise densities are given for information and
have no limit of their own. The second headroom row is listed in signoff/pending: a part is
trimmed to code 0 or 255 only when its own offset cancels the trim's span, which the first row
models. The logic's figures are given in the table below, from the same run.

| Parameter | Conditions | Value | Limit | Source |
|---|---|---|---|---|
| Failed checks | cocotb bench around the model's bitstreams, 17 cases (6 of them in spin mode, run R16), code_ready counted against conversions | 0 | 0 | RTL in Icarus |
| Unknown outputs after reset | reset test with unknown inputs | 0 | 0 | RTL in Icarus |
| Setup slack | routed, ss 100 C 1.60 V and ff -40 C 1.95 V, 5% derate | 499.9 ns | at least 0 | OpenROAD, sky130hd |
| Hold slack | same corners and derate | 0.144 ns (run R16, with the spin logic; 0.158 ns in R14) | at least 0 | OpenROAD, sky130hd |
| Routing violations | detailed routing | 0 | 0 | OpenROAD, sky130hd |
| Count against the chain | logic's mode-11 count against the count decoded from bit, three readings a corner | 0 | 0 | transistors and RTL through d_cosim |

### 4.1 Over temperature and supply

A part is trimmed once at 27 C and 1.8 V and then meets every temperature and supply. The table
below gives, at each of them, the DC gain and the static supply current of a part with no
mismatch trimmed on the DC bench (run T7), and the trimmed offset of the 30 mismatch samples of
run M7 at each process corner, as their mean and the sample furthest from zero. The DC bench
holds the clock high and the integrator in reset, and its operating point leaves the comparator's
latch at its balance point, which draws current that a clocked comparator does not, so the static
current reads above the current while converting (table after it).

| Temperature (C) | Supply (V) | DC gain tt / ss / ff (mV/mT) | Trimmed offset, mean and worst of 30, tt (mT) | ss (mT) | ff (mT) | Static supply current tt / ss / ff (mA) |
|---|---|---|---|---|---|---|
| -40 | 1.62 | 1.2511 / 1.2513 / 1.2509 | -0.07 / +3.28 | -0.50 / +5.99 | +0.47 / -2.72 | 0.2288 / 0.2109 / 0.2538 |
| -40 | 1.8 | 1.2513 / 1.2514 / 1.2511 | -0.19 / +4.75 | -0.63 / +7.52 | +0.35 / +3.29 | 0.2470 / 0.2234 / 0.2826 |
| -40 | 1.98 | 1.2513 / 1.2515 / 1.2512 | -0.31 / +6.14 | -0.76 / +8.96 | +0.25 / +4.29 | 0.2747 / 0.2412 / 0.3234 |
| 27 | 1.62 | 1.2509 / 1.2511 / 1.2505 | +0.15 / -3.03 | -0.20 / +3.10 | +0.61 / +2.80 | 0.2601 / 0.2369 / 0.2936 |
| 27 | 1.8 | 1.2512 / 1.2514 / 1.2510 | +0.05 / -2.18 | -0.31 / +2.09 | +0.51 / +2.24 | 0.2859 / 0.2545 / 0.3309 |
| 27 | 1.98 | 1.2513 / 1.2515 / 1.2511 | -0.04 / +2.32 | -0.40 / -2.48 | +0.43 / -2.43 | 0.3204 / 0.2784 / 0.3765 |
| 125 | 1.62 | 1.2492 / 1.2500 / 1.2476 | +0.22 / -5.12 | -0.04 / +6.00 | +0.56 / +5.85 | 0.3136 / 0.2811 / 0.3579 |
| 125 | 1.8 | 1.2508 / 1.2511 / 1.2503 | +0.12 / -4.49 | -0.14 / +5.09 | +0.45 / +5.47 | 0.3468 / 0.3056 / 0.4003 |
| 125 | 1.98 | 1.2511 / 1.2513 / 1.2508 | +0.05 / -3.95 | -0.21 / +4.34 | +0.38 / -5.34 | 0.3851 / 0.3347 / 0.4474 |

The supply current while converting, the mean over the three readings of the convert bench at
each corner, is given in the table below.

| Corner | Supply current while converting (mA) | Run |
|---|---|---|
| tt, 27 C, 1.8 V | 0.255 | R14 |
| ss, -40 C, 1.62 V | 0.211 | R14 |
| ff, 125 C, 1.98 V | 0.315 | R14 |
| ff, 125 C, 1.62 V | 0.300 | X6 |
| ss, 27 C, 1.8 V, res and cap low | 0.296 | X6 |
| ff, 27 C, 1.8 V, res and cap high | 0.223 | X6 |
| ss, -40 C, 1.62 V, clock at 1.2 MHz | 0.211 | F1 |

The supply sensitivities at 27 C, from 1.62 to 1.98 V, are given in the table below. The offset's
comes from the 30 samples of run M7 (mean, sample standard deviation and the sample furthest from
zero), and the gain's from the part with no mismatch of run T7.

| Corner | Offset, mean / sigma (mT/V) | Offset, worst sample (mT/V) | Gain (%/V) |
|---|---|---|---|
| tt | -0.53 / 3.44 | -7.94 | +0.097 |
| ss | -0.57 / 3.81 | -9.37 | +0.072 |
| ff | -0.50 / 3.18 | -6.62 | +0.143 |

## 5. Typical curves

The transfer of one 65536-sample conversion and its deviation from the best straight line are
shown below. They come from the behavioural model sized by block runs at tt (run P6, `make
plots-model`, every leaf extracted), with no noise. The deviation stays within one code, so the MOP
and the modulator add no visible bow over +-100 mT.

![Transfer and INL](plots/transfer_inl.png)

The MOP's input-referred noise with its resistor network and the trim DAC attached is shown below,
from .noise in the same run P6, with the white and 1/f fit that the model uses. The white floor
lies near 91 nV/rtHz and the flicker rises to about 1.7 uV/rtHz at 1 Hz. One conversion averages
this to 0.269 mT rms at tt. Split by device group (record N2 of `make noise-split`, every leaf in
the MOP's path extracted), the two sinks of the folded cascode give 45.4% of the flicker power at
1 Hz, the main pair 25.8% and the aux pair 22.5%, so the sinks set the resolution. The largest
share of the white floor (35.5%) comes from the trim DAC's selector, a chain of four minimum pfets
in series with each aux gate. At code 128 both aux gates read the same tap, so the string's own
noise is common to them and cancels.

![Input noise](plots/input_noise.png)

The trim transfer at the modulator input and the size of each code step against the mid-code
step are shown below for the three corners (run T7, `make trim-sweep`, every leaf extracted).
Every 16th step crosses a coarse segment of the trim DAC and is about 1.5% larger than the fine
steps, because the span switches and the coarse segment add to the fine unit there. The mid-code
step is such a step, so the fine steps lie about 0.8% below it.

![Trim transfer](plots/trim_transfer.png)

## 6. Operation and conversion modes

After rst_n is released, and after any change of the trim code or of osr that reaches the logic,
the logic holds the integrator in reset for 64 clocks and clears code_valid. The 64 clocks cover
the trim DAC's taps moving the aux gates and the MOP output settling with its loop of about
31 kHz. Every pin but clk, rst_n and bit passes through a two-stage synchroniser, so a pin change
acts on the third clock. Conversions then follow back to back, and code_valid stays asserted from
the end of the first one. The integrator is not reset between conversions, so its residual carries
into the next code and no charge is lost.

The osr pins select the number of clocks of a conversion, as given in the table below. 00 is the
reset value and the mode in which every figure of section 4 holds. In a short mode the counter
alone sets the code, so its error is the counter's own quantization (the difference of two
integrator states, shaped from code to code) together with the noise over a shorter average. The
resolutions come from the model of run R14, from back-to-back codes after the first one at 128
fields across +-100 mT. The model's seeded noise is the white and 1/f fit to the MOP's .noise
spectrum. The fit lies below the spectrum between about 10 Hz and 1 kHz at every corner (block
runs of run R17), so the 4096- and 1024-sample figures understate the noise.

| osr | Clocks N | Conversion time at 1 MHz | Code step | Resolution tt / ss / ff (mT rms) | Limit (mT rms) |
|---|---|---|---|---|---|
| 00 | 65536 | 65.5 ms | 1 code, about 2 uT | 0.269 / 0.253 / 0.289 | 1 (specification) |
| 01 | 4096 | 4.1 ms | 16 codes, 0.03 mT | 0.358 / 0.336 / 0.386 | 0.5 (project) |
| 10 | 1024 | 1.0 ms | 64 codes, 0.13 mT | 0.440 / 0.415 / 0.470 | 0.6 (project) |
| 11 | 256 | 0.26 ms | 256 codes, 0.50 mT | 0.687 / 0.647 / 0.758 | 1 (project) |

Note that one count of the sum moves the code by two steps, since each decision adds +1 or -1.

code, code_valid and code_ready change on the rising edge of clk that ends a conversion. code_ready
is high for that one clock, so a controller that samples on the next rising edge sees every code,
including two equal codes in a row, and may read code at any time until the following conversion
ends N clocks later. code_valid rises with the first code and stays high until the next restart
(rst_n, a trim or osr change, or pd), after which no code_ready comes until a whole conversion has
run again. The timing of the logic, counted in rising edges of clk from the event named, is given
in the table below, as the logic's latency testbench checks them in Icarus (tests/logic/latency_tb.sv).

| Event | Clocks to int_rst's fall | Clocks to the first code_ready |
|---|---|---|
| rst_n released, pins at their reset values (osr 00, trim_in 128, test modes off) | 64 | 64 + N |
| rst_n released, any other pin values | 67 | 67 + N |
| Trim, test-mode or osr pin change | 67 | 67 + N |
| pd falls (at the pin) | 66 | 66 + N |
| Each further code | | N |

At 1 MHz the first code after a reset is ready 65.6 ms later in the 65536-sample mode and 0.32 ms
later in the 256-sample mode. The analog part needs far less: from the supply to a settled MOP and
OTA takes at most 2.42 us over the locked corners (start-up row), and from pd's fall 2.75 us
(wake-up row), both inside the 64 clocks of int_rst.

### 6.1 Digital interface timing

The interface figures below come from the routed logic (OpenROAD-flow-scripts on sky130_fd_sc_hd,
the flow bench's interface report in run R16) at its slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty corners, with zero external delay, 0.15 ns input ramps, 20 fF on each
output, the 5% derate and the clock uncertainty of the constraints (0.2 ns for setup, 0.05 ns for
hold). Setup and hold are given at the pin against clk's rising edge, the worst bit of each group,
and for rst_n they are the recovery and removal of its release. bit is internal and given for
information.

| Input | Setup, slow (ns) | Hold, slow (ns) | Setup, fast (ns) | Hold, fast (ns) |
|---|---|---|---|---|
| rst_n (release) | 1.050 | 0.983 | 0.516 | 0.347 |
| trim_in[7:0] | 0.223 | 0.410 | 0.166 | 0.205 |
| tm_shift | 0.221 | 0.334 | 0.166 | 0.200 |
| tm_bitstream | 0.199 | 0.353 | 0.157 | 0.208 |
| osr[1:0] | 0.214 | 0.344 | 0.164 | 0.204 |
| pd | 0.211 | 0.342 | 0.162 | 0.203 |
| spin | 0.215 | 0.339 | 0.163 | 0.202 |
| bit (internal) | 11.257 | 0.037 | 3.586 | 0.100 |

The synchronised inputs may change at any time. One that misses the window above is taken one
clock later, so the figures bound when a change counts, not whether it is safe. The clock-to-output
delays are given in the table below.

| Output | Min, slow (ns) | Max, slow (ns) | Min, fast (ns) | Max, fast (ns) |
|---|---|---|---|---|
| code[17:0] | 1.789 | 2.102 | 0.667 | 0.755 |
| code_valid | 1.801 | 2.080 | 0.673 | 0.746 |
| code_ready | 1.826 | 2.103 | 0.682 | 0.754 |
| test_out | 1.764 | 2.046 | 0.659 | 0.736 |
| int_rst (internal) | 1.822 | 2.419 | 0.660 | 0.842 |
| trim_out[7:0] (internal) | 1.863 | 2.600 | 0.695 | 0.909 |
| s, hold (internal, for current spinning) | 2.000 | 2.733 | 0.727 | 0.956 |

## 7. Power-down

pd is wired to the analog part and to the logic. When it rises, the bias pulls its mirrors' gates
to the rails and opens the start-up pull-up's path, the clock generator holds every phase low so
that every switch rests open and the comparator rests in precharge, and the MOP's first-stage
outputs are tied low. The logic then holds int_rst and clears code_valid. The trim DAC's string is
fed from refp and refn, not from vdd, so it keeps drawing about 1 uA from the references; the
supply current in power-down below leaves the references out. The clock and the logic's inputs may
keep running.

When pd falls, the start-up injector restarts the bias and the MOP and OTA settle within 2.75 us at
every corner (run R14), well inside the 64 clocks that the logic keeps int_rst high after pd's fall
reaches it. The first code after a wake-up, marked by code_ready, comes 66 + N clocks after pd
falls, 65.6 ms in the 65536-sample mode and 0.32 ms in the 256-sample mode.

| Parameter | tt | ss | ff | Unit |
|---|---|---|---|---|
| Supply current in power-down, clock running | 0.0025 | 0.0006 | 1.44 | uA |
| Wake-up to the start-up end condition | 2.75 | 2.75 | 2.75 | us |

## 8. Trim procedure

The offset is trimmed once at 27 C and 1.8 V with no field on the part. The trim code sets an
offset that rises with the code by about 4.4 mT a step, from about -562 mT at code 0 to +559 mT at
code 255 (run T7 at tt, every leaf extracted).

1. Apply trim_in = 128 with tm_shift, tm_bitstream and pd low and osr at 00, and wait for
   code_valid.
2. Search the code by bisection over trim_in, lowering it while the code is positive. Each change
   restarts the conversion, so each step takes one conversion and the reset (about 65.7 ms).
3. Of the two trim codes around the zero, keep the one whose conversion lies nearer to 0.
4. Store that code where it drives trim_in (fuses or a register of the host).

Eight steps and the final comparison take about 0.7 s a part.

## 9. Production test

The test mode checks the electronic gain (MOP and modulator) without a magnet. Under tm_shift the
logic moves the trim code 16 codes toward mid-scale, which steps the offset by an amount equal to
a field of 70.4 mT at typical. The tester reads the code change and infers the gain from it.

1. With the part trimmed to code k, at 27 C and 1.8 V and with no field, read a code C0.
2. Assert tm_shift and read a code C1.
3. The test-mode gain is G_test = 160 mV x |C1 - C0| / (65536 x 70.435 mT).
4. Accept the part if G_test lies within 1.206 to 1.274 mV/mT, that is if |C1 - C0| lies within
   34,793 to 36,754 codes.

The factor of 70.435 mT for 16 codes was fixed once from the typical corner's readings (run C2,
on the schematic) and is the same for every part. The window is the conversion gain's limits at typical (1.203 to
1.277 mV/mT) narrowed by the largest error of the test-mode gain at 27 C and 1.8 V over all 256
trim codes with that factor, 0.22% (run T7), so that an accepted part has its gain within those
limits. The error of the test-mode gain over the corners is given in section 4. Every trim code
from 0 to 255 can be tested, since the test-mode error stays within 3% at every code and corner
(run T7, with the DC factor of that run and with the factor above). The test does not cover the sensor's own sensitivity, which only a field can
check.

tm_bitstream puts the comparator's decision of each clock on test_out, so the tester can also
check the modulator alone, for example its ones density at a known input.

## 10. Area

Every analog leaf is drawn by its own Magic script, and its area is the bounding box that its
sign-off run measures (LEAF.area_um2). The logic's area is the die of its routed block from the
flow. The areas are given in the table below.

| Block | Area (um2) | Basis |
|---|---|---|
| mop_core | 49,709 | drawn (mop_core.area_um2, run R14) |
| sc_int | 25,525 | drawn (sc_int.area_um2, run R14) |
| trim_dac | 24,889 | drawn (trim_dac.area_um2, run R14) |
| mop_fb | 8,362 | drawn (mop_fb.area_um2, run R14) |
| ota | 7,995 | drawn (ota.area_um2, run R14) |
| bias | 3,742 | drawn (bias.area_um2, run R14) |
| comparator | 1,068 | drawn (comparator.area_um2, run R14) |
| clkgen | 315 | drawn (clkgen.area_um2, run R14) |
| mdc_logic | 17,210 | routed die (die_area_um2, run R16) |
| Total | 138,815 | every block drawn or routed |

The total leaves out the wiring between the blocks. The floorplan below places the eight leaves
and the routed logic side by side at one scale, bottom-aligned, with no routing between them
(`make floorplan`, from the GDS of run R16's flow).

![Floorplan](floorplan.png)

The drawn leaves are shown below, at scales of their own. The MOP core holds its main and aux
pairs as common centroids in two rows inside a guard ring. The trim DAC's coarse and fine strings
are arrays of res_high_po strips with a dummy at each end, and its selector sits beside them. The
feedback network interleaves the units of R1 and R2 with both halves mirrored, the integrator
holds Cin and Cref in a common centroid among the units of Ci, and the OTA holds its input and
CMFB pairs as common centroids with its loads and CMFB diode as unit fingers. The bias places its
eight wide units four on each side of the reference unit, the comparator its input pair as ABBA
about the tail with the latch mirrored, and the clock generator its kit cells in one row.

![MOP core layout](mop_core_layout.png)
![Trim DAC layout](trim_dac_layout.png)
![Feedback network layout](mop_fb_layout.png)
![Integrator layout](sc_int_layout.png)
![OTA layout](ota_layout.png)
![Bias layout](bias_layout.png)
![Comparator layout](comparator_layout.png)
![Clock generator layout](clkgen_layout.png)
