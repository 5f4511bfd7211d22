routes:
- {name: link_n4, net: n4, kind: link, ohm: 1.0, anchor: VINN}
- {name: link_nx, net: nx, kind: link, ohm: 1.0, anchor: VINN}
- {name: link_n5, net: n5, kind: link, ohm: 2.0, anchor: VINN}
- {name: tap_n3, net: n3, kind: tap, ohm: 1.0, anchor: VINN, landing: lower, gate: "SEL[3]"}
