name: band_edge_off_grid
bands_ghz: [2.45, 5.3]
band_edges_ghz: [[2.41, 2.5], [5.15, 5.35]]
lna_current: 8mA
buffer_current: 3mA
tile_current_budget: 12mA
supply: 1.2V
pin_side: west
pad_pitch: 100um
