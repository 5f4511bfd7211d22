routes:
- {name: link_n1, net: n1, kind: link, ohm: 10.0, anchor: VINN}
- {name: link_n2, net: n2, kind: link, ohm: 10.0, anchor: VINN}
- {name: link_n3, net: n3, kind: link, ohm: 1.0, anchor: VINN}
- {name: link_n4, net: n4, kind: link, ohm: 1.0, anchor: VINN}
