Two-pole loop of ideal elements with a known phase margin
* =============================================================================
* loop_known.sp  two-pole loop with a known phase margin
* =============================================================================

* --- Amplifier: gm1 R1 = 100, poles at 1 kHz and 1 MHz, E3 = -10 ----------
G1    0   n1  b   0   1m
R1    n1  0   100k
C1    n1  0   1.5915n
E2    n2  0   n1  0   1
R2    n2  n3  1k
C2    n3  0   159.15p
E3    e   0   n3  0   -10
Rs    e   a   20k

* --- Break and load --------------------------------------------------------------
Vz    b   a   dc 0 ac {vinj}
Iz    0   b   dc 0 ac {iinj}
Vl    b   bl  0
Rl    bl  0   60k
Cl    bl  0   2p

.param vinj=1 iinj=0

.control
ac dec 40 1 1e9
let va = v(a)
let vb = v(b)
wrdata loop_dm_v.data va vb
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1 1e9
let ia = i(vz)
let ib = i(vl)
wrdata loop_dm_i.data ia ib
.endc
.end
