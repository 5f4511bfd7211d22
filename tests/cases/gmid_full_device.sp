pfet_01v8 of W 2000 um, L 1 um at 150 uA, ss 125 C, Vds 0.5 V
* 200 fingers of 10 um, each with half of a 0.29 um stripe on either side.
* gm and Cgg are read from AC currents and the noise from .noise, not from the
* model's operating-point parameters that the tables store.
* The tests fill this deck in as a string.Template, which turns the doubled dollar sign
* before &vbias into one.
.include $XHIGH_PO
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125

vsource s 0 dc 1.8
vgate g 0 dc 1.0 ac 0
vdrain d 0 dc 1.3 ac 0
hsense out 0 vdrain 1
xdut d g s s sky130_fd_pr__pfet_01v8 w=2000 l=1 nf=200 ad=290 as=290 pd=2058 ps=2058

.control
set num_threads=1
dc vgate 1.3 0.5 -0.0002
meas dc vbias when i(vdrain)=150u
alter vgate dc = $$&vbias
op
let drain_ua = i(vdrain) * 1e6
print drain_ua

alter vgate ac = 1
ac lin 1 1e3 1e3
let gm_ms = abs(i(vdrain)) * 1e3
print gm_ms
ac lin 1 1e6 1e6
let cgg_pf = abs(imag(i(vgate))) / (2 * pi * 1e6) * 1e12
print cgg_pf

destroy all
noise v(out) vgate lin 2 1e4 1e7
setplot noise1
let noise_nv = inoise_spectrum[0] * 1e9
print noise_nv
.endc
.end
