name: t
bands_ghz: [2.45, 5.3
