routes:
- {name: link_sp, net: sp, kind: link, ohm: 3.0, anchor: VINN}
- {name: link_br, net: br, kind: link, ohm: 1.4, anchor: VINN}
- {name: tap_1u, net: tp1, kind: tap, ohm: 1.9643, anchor: VINN, landing: upper, gate: "SEL[0]"}
- {name: tap_1l, net: tp1, kind: tap, ohm: 1.6786, anchor: VINN, landing: lower, gate: "SEL[0]"}
- {name: tap_0, net: tp0, kind: tap, ohm: 0.75, anchor: VINN, landing: upper, gate: "SEL[1]"}
