# Seed counts of the gain network (M = 74, N_k = 53 - k), a fixed test input
resistor: {model: sky130_fd_pr__res_xhigh_po_5p73, w_um: 5.73, l_um: 0.66, r_device_ohm: 265.0}
devices_per_unit: 5
rb: {units: 74, devices: 14, step_units: 4}
fixed: {units: 22, devices: 4, step_units: 2}
string_units: 31
