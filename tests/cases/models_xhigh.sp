sky130_fd_pr__res_xhigh_po resistance and noise at tt, $WHICH
* Each device is fed about 10 mV of dc from its current source, so the body's
* voltage coefficient stays near 1. The same source carries the ac probe.
* tests/test_models.py runs this deck with the correction read first and again
* with the stock model alone, for the figures printed beside the corrected ones.
$CORRECTION
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

iwide 0 wide dc 38e-6 ac 1
xwide wide 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=0.66
inarrow 0 narrow dc 112e-9 ac 1
xnarrow narrow 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=12.23

.control
let step = 0
foreach temp_c -40 27 125
  set temp = $$temp_c
  echo temp_c_$$&step = $$temp_c

  * dc resistance
  op
  let ohm = v(wide) / 38e-6
  echo wide_ohm_$$&step = $$&ohm
  let ohm = v(narrow) / 112e-9
  echo narrow_ohm_$$&step = $$&ohm

  * small-signal resistance
  ac lin 1 1k 1k
  let ohm = real(v(wide))
  echo wide_ac_ohm_$$&step = $$&ohm
  let ohm = real(v(narrow))
  echo narrow_ac_ohm_$$&step = $$&ohm

  * noise of one device at a time
  noise v(wide) iwide lin 1 1k 1k
  echo wide_noise_$$&step = $$&onoise_spectrum
  noise v(narrow) inarrow lin 1 1k 1k
  echo narrow_noise_$$&step = $$&onoise_spectrum

  let step = step + 1
end
.endc
.end
