Integrator half-circuit loop gain from elements, broken at the OTA input
* Both VCCSs push their current into the node they drive, so v(x)/v(t) is the
* loop gain with its positive sign and the margin is 180 degrees plus its phase.
* SW1 open (g_par = 0) is modelled as 1e15 ohm at X rather than by leaving the
* resistor out, so one deck covers both cases.

* test signal and folding pole
vt t 0 dc 0 ac 1
gfold 0 fold t 0 1
rfold fold 0 1
cfold fold 0 {1 / (6.283185307179586 * $fold_hz)}

* pair and output node
gpair 0 out fold 0 $gm
cload out 0 $c_load
* The output has no DC path through the capacitors, and the operating point fails
* without one. 1e15 ohm puts its pole far below the sweep.
rdc out 0 1e15

* summing node
cint out x $c_int
cs x 0 $c_s
rpar x 0 {1 / max($g_par, 1e-15)}

.control
set num_threads=1
ac dec 200 1e5 1e10
meas ac crossing_hz when vdb(x)=0 fall=last
meas ac crossing_rad find vp(x) when vdb(x)=0 fall=last
let ugbw_hz = crossing_hz
let pm_deg = 180 + crossing_rad * 180 / pi
print ugbw_hz
print pm_deg
.endc
.end
