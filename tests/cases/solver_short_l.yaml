# Solver input with l below 0.51 um
gain_network:
  r_ref_ohm: 3920
  r_ref_tolerance: 0.05
  resistor:
    model: sky130_fd_pr__res_xhigh_po_5p73
    w_um: 5.73
    l_um: 0.50
  devices_per_unit: [5]
  seed:
    rb_units: 74
    code0_units: 53
  tap_switch:
    model: sky130_fd_pr__nfet_01v8
    w_um: 20.0
    l_um: 0.15
    fingers: 2
    r_on_ohm: 30.0
  rz_switch:
    model: sky130_fd_pr__nfet_01v8
    w_um: 40.0
    l_um: 0.15
    fingers: 8
    r_on_ohm: 15.0
