# Coomag magnetic-to-digital converter

Coomag is a magnetic-to-digital converter IP for a SKY130 brushless-motor controller. A split-drain
MAGFET forms the input pair of a fully differential magnetic operational amplifier (MOP) with a
closed-loop gain of 101. A first-order switched-capacitor delta-sigma modulator at 1 MHz converts
the MOP output, and an up-down counter averages its bitstream over 65536 samples. An auxiliary pair
driven by an 8-bit resistor-string DAC trims the offset at 27 C. Full scale is +-129 mT at a
+-160 mV bench reference. The design follows the MOP and modulator of "CMOS Oversampling
Delta-Sigma Magnetic to Digital Converters" (Ho, Chen, Kuo and Liu, sections 2.2 and 3.1).

## 1. Block diagram

The blocks and their connections are shown below. Each analog leaf is one hand-written SPICE file
in cells/, and the parents mop, modulator and mdc only connect leaves.

```
 bench: B -> I = (gm_sum/4) x 12.4 uV/mT x B  between magp and magn
                 |
 refp, refn --> [trim_dac] -- auxp/auxn --+
                                          v
 vdd --> [bias] -- ib_mop --> [mop_core: MAGFET pair, aux pair, folded cascode,
                               Miller outputs, CT CMFB] <--> [mop_fb: R1 to vcm, R2]
                                          | outp/outn
                                     [sc_int: Rf, Cb, Cin, Cref, Ci, switches] <--> [ota] <-- ib_ota
 clk --> [clkgen] -- phases --------------^     | integrator output
                                     [comparator: StrongARM and SR latch] --> bit
```

## 2. Results

The table below gives each row of the specification with its latest figure. Every figure comes
from the schematic (transistors with junction areas and estimated wire loads), since no block is
drawn yet, and names the run that made it. The runs are listed in section 4.

| Row | Limit | tt 27 C 1.8 V | ss -40 C 1.62 V | ff 125 C 1.98 V | Run | Status |
|---|---|---|---|---|---|---|
| Conversion gain (mV/mT) | 1.203 to 1.277 at tt, 1.155 to 1.328 | | 1.2520 | | S2 | |
| Supply current (mA) | at most 0.7 at tt | | 0.168 | | S2 | |

## 3. Commands

On a fresh machine with the kit under $PDK_ROOT, ngspice and `signoff` installed, one reading of
the converter at the typical corner for a field given in mT is made by

```
python3 benches/convert.py --field 50
```

which prints the number of ones in 256 clocks, the reading, the code a 65536-sample conversion
gives and the field read back. The tests of the measurement code run with

```
make test
```

The project's sign-off is the command `signoff`, a tool that the project needs and does not
provide. `make signoff` runs it whole on signoff/mdc.toml, and `make bench BENCH=mop_loop
CORNER=tt_27C_1v80` runs one bench at one corner. Only a run whose last line is SIGNOFF PASS is
signed off. Rows not met yet, and parts not built yet, are listed in signoff/pending, which CI
prints.

## 4. Runs

The figures above were made by the runs below, on the schematic.

| Run | Command | Commit |
|---|---|---|
| S2 | `signoff sim signoff/mdc.toml convert --corner ss_m40C_1v62` | |
