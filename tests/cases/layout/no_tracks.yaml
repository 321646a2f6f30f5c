kit: ihp-sg13g2
site: {name: CoreSite, width: 0.48, height: 3.78}
rails:
  VDD: {layer: Metal1, y: [3.56, 4.0]}
  VSS: {layer: Metal1, y: [-0.22, 0.22]}
pin_band: {layer: Metal1, y: [1.21, 2.47]}
