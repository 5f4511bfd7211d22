Two-pole differential macromodel in resistive feedback, broken by Tian's probe
* Each side of a stage carries half of its gm, so a stage's differential gain is gm R.
* The probe sits between the second stage (output resistance r2) and the feedback
* network, so the network loads the stage and the probe has to account for it.

* first stage, pole p1
G1p 0 o1p ip in {$gm1 / 2}
G1n 0 o1n in ip {$gm1 / 2}
R1p o1p 0 $r1
R1n o1n 0 $r1
C1p o1p 0 $c1
C1n o1n 0 $c1

* second stage, pole p2 with the network's loading
G2p 0 op o1p o1n {$gm2 / 2}
G2n 0 on o1n o1p {$gm2 / 2}
R2p op 0 $r2
R2n on 0 $r2
C2p op 0 $c2
C2n on 0 $c2

* probe
Vloop_p lp op dc 0 ac 1
Vloop_n ln on dc 0 ac 1 180
Iloop_p 0 op dc 0 ac 0
Iloop_n 0 on dc 0 ac 0 180

* feedback network, crossed for negative feedback
Rfp lp in $rf
Rgp in 0 $rg
Rfn ln ip $rf
Rgn ip 0 $rg

* the same loop single-ended, probed as the bench probes its CMFB loop
G1c 0 o1c 0 sin $gm1
R1c o1c 0 $r1
C1c o1c 0 $c1
G2c 0 oc o1c 0 $gm2
R2c oc 0 $r2
C2c oc 0 $c2
Vloop_c lc oc dc 0 ac 1
Iloop_c 0 oc dc 0 ac 0
Rfc lc sin $rf
Rgc sin 0 $rg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
alter @vloop_p[acmag] = 1
alter @vloop_n[acmag] = 1
alter @vloop_c[acmag] = 1
alter @iloop_p[acmag] = 0
alter @iloop_n[acmag] = 0
alter @iloop_c[acmag] = 0
ac dec 10 1 1e9
let a = -(v(op) - v(on)) / (v(lp) - v(ln))
let cm = -v(oc) / v(lc)
wrdata loop_v_1 a cm
destroy all

* current injection
alter @vloop_p[acmag] = 0
alter @vloop_n[acmag] = 0
alter @vloop_c[acmag] = 0
alter @iloop_p[acmag] = 1
alter @iloop_n[acmag] = 1
alter @iloop_c[acmag] = 1
ac dec 10 1 1e9
let a = (2 + (i(vloop_p) - i(vloop_n))) / -(i(vloop_p) - i(vloop_n))
let cm = (1 + i(vloop_c)) / -i(vloop_c)
wrdata loop_i_1 a cm
destroy all
.endc

.end
