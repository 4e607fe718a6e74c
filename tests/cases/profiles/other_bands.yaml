name: other_bands
bands_ghz: [2.0, 4.5]
band_edges_ghz: [[1.95, 2.05], [4.4, 4.6]]
lna_current: 8mA
buffer_current: 3mA
tile_current_budget: 12mA
supply: 1.2V
pin_side: west
pad_pitch: 100um
