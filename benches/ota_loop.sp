Coomag integrator OTA loop gain in the integrating phase
* =============================================================================
* ota_loop.sp  integrator OTA loop gain, integrating phase
* =============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param av = 1
.param ai = 0
.param phase_n = 180

* --- Supplies and references -------------------------------------------------
Vdd      vdd      0        {vdd}
Vdd_ota  vdd_ota  0        {vdd}
Vrefp    refp_src 0        0.98
Vrefn    refn_src 0        0.82
Vvcm     vcm_src  0        0.90
Rrefp    refp_src refp     100
Rrefn    refn_src refn     100
Rvcm     vcm_src  vcm      100
Crefp    refp     0        10n
Crefn    refn     0        10n
Cvcm     vcm      0        10n
Vmp      mp       0        0.90
Vmn      mn       0        0.90

* --- Bias block --------------------------------------------------------------
* The OTA's ib comes from the bias block on the main supply, as in the converter,
* so the loop sees the mirror's output impedance. ib_mop is loaded by a diode
* equal to the MOP core's ib input.
Xbias    vdd      0        ib_mop   ib_ota   0        bias
Vib      ib_ota   ib       0
XMmop    ib_mop   ib_mop   0        0        sky130_fd_pr__nfet_01v8 L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* --- Integrating phase held by DC levels -------------------------------------
Vp1      p1       0        0
Vp1b     p1b      0        {vdd}
Vp1d     p1d      0        0
Vp1db    p1db     0        {vdd}
Vp2      p2       0        {vdd}
Vp2b     p2b      0        0
Vp2d     p2d      0        {vdd}
Vp2db    p2db     0        0
Vbit     bit      0        {vdd}
Vbitb    bitb     0        0
Vrst     rst_src  0        0
Xrstbuf  rst_src  0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Vcmpclk  cmp_clk  0        0

* --- Circuit -----------------------------------------------------------------
Xota        vdd_ota 0 ota_inp ota_inn ap an vcm ib bp bn ota
Xsc_int     vdd 0 mp mn refp refn vcm p1 p1b p1d p1db p2 p2b p2d p2db
+           bit bitb rst ota_inp ota_inn bp bn sc_int
Xcomparator vdd 0 bp bn cmp_clk cmp_bit cmp_bitb comparator

* The virtual ground floats at DC in this phase. A 1 GOhm path across each Ci
* gives it the level that the last reset left, and acts only below 100 Hz.
Rdcp     bp       ota_inn  1G
Rdcn     bn       ota_inp  1G

* --- Loop break at the OTA outputs -------------------------------------------
Vmap     xp       ap       0
Vmbp     yp       bp       0
Vinjp    yp       xp       DC 0 AC {av}
Iinjp    0        xp       DC 0 AC {ai}
Vman     xn       an       0
Vmbn     yn       bn       0
Vinjn    yn       xn       DC 0 AC {av} {phase_n}
Iinjn    0        xn       DC 0 AC {ai} {phase_n}

.control
set num_threads=1
op
let ota_current_ua = -i(vdd_ota) * 1e6
let out_cm_mv = (v(ap) + v(an)) / 2 * 1000
let out_dm_mv = (v(ap) - v(an)) * 1000
let ib_ua = i(vib) * 1e6
print ota_current_ua out_cm_mv out_dm_mv ib_ua

* differential mode
ac dec 20 1 1e9
let va = v(ap) - v(an)
let vb = v(yp) - v(yn)
wrdata loop_dm_v.data va vb
alterparam av = 0
alterparam ai = 1
reset
ac dec 20 1 1e9
let ia = i(vmap) - i(vman)
let ib = i(vmbp) - i(vmbn)
wrdata loop_dm_i.data ia ib

* common mode
alterparam av = 1
alterparam ai = 0
alterparam phase_n = 0
reset
ac dec 20 1 1e9
let va = v(ap) + v(an)
let vb = v(yp) + v(yn)
wrdata loop_cm_v.data va vb
alterparam av = 0
alterparam ai = 1
reset
ac dec 20 1 1e9
let ia = i(vmap) + i(vman)
let ib = i(vmbp) + i(vmbn)
wrdata loop_cm_i.data ia ib
.endc

.end
