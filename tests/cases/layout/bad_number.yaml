kit: ihp-sg13g2
site: {name: CoreSite, width: wide, height: 3.78}
rails:
  VDD: {layer: Metal1, y: [3.56, 4.0]}
  VSS: {layer: Metal1, y: [-0.22, 0.22]}
tracks:
  VLL: {layer: Metal2, y: [0.4, 0.7], net: VLL}
  PHIB: {layer: Metal2, y: [0.91, 1.21], net: PHIB}
  PHI: {layer: Metal2, y: [2.47, 2.77], net: PHI}
  VLH: {layer: Metal2, y: [2.98, 3.28], net: VLH}
pin_band: {layer: Metal1, y: [1.21, 2.47]}
