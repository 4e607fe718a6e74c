name: t
bands_ghz: [2.45, 12.0]
band_edges_ghz: [[2.4, 2.5], [11.8, 12.2]]
lna_current: 8mA
buffer_current: 3mA
tile_current_budget: 12mA
supply: 1.2V
pin_side: west
pad_pitch: 100um
