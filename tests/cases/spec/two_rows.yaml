# a two-row table for the zf check tests (rows copied from spec/spec.yaml)
nf_convention: 'IEEE: source noise at T0 = 290 K; F = total output noise / output
  noise of a 290 K 50-ohm source'
supply_v:
- 1.08
- 1.2
- 1.32
temps_c:
- -40
- 27
- 125
corners:
- tt
- ss
- ff
- sf
- fs
rows:
- id: tile_w
  block: tile
  param: Tile width (x)
  unit: um
  kind: max
  requested: 1000
  limit: 1000
  conditions: {}
  conditions_why: a dimension of the drawn tile
- id: tile_h
  block: tile
  param: Tile height (y)
  unit: um
  kind: max
  requested: 900
  limit: 900
  conditions: {}
  conditions_why: a dimension of the drawn tile
