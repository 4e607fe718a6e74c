# A made-up table for the zf unmet tests: one row of each kind, each asked at two PVT points.
nf_convention: 'IEEE: source noise at T0 = 290 K'
supply_v: [1.08, 1.2, 1.32]
temps_c: [-40, 27, 125]
corners: [tt, ss, ff, sf, fs]
rows:
- {id: k_max, block: blk, param: a maximum, unit: dB, kind: max, requested: 10, limit: 10,
   conditions: {corners: [tt, ss], temps: [27], vdd: [1.2]}, conditions_why: two points for the test}
- {id: k_min, block: blk, param: a minimum, unit: dB, kind: min, requested: 5, limit: 5,
   conditions: {corners: [tt, ss], temps: [27], vdd: [1.2]}, conditions_why: two points for the test}
- {id: k_range, block: blk, param: a window, unit: V, kind: range, requested: 0.6, limit: [0.5, 0.7],
   reason: a made-up window around the made-up nominal,
   conditions: {corners: [tt, ss], temps: [27], vdd: [1.2]}, conditions_why: two points for the test}
- {id: k_absmax, block: blk, param: a magnitude, unit: "%", kind: absmax, requested: 10, limit: 10,
   conditions: {corners: [tt, ss], temps: [27], vdd: [1.2]}, conditions_why: two points for the test}
