# Reduced template.yaml whose tt corner has no mos_lib, input of tests/test_vth.py
kit: ihp-sg13g2
site:
  name: CoreSite
  width: 0.48
  height: 3.78
tracks:
  VLL:
    layer: Metal2
    y: [0.4, 0.7]
    net: VLL
  VLH:
    layer: Metal2
    y: [2.98, 3.28]
    net: VLH
corners:
  tt:
    process: tt
    vdd: 1.2
    temp: 25.0
    vth_n: null
    vth_p: null
    vth_n_body: null
    vth_p_body: null
    vlh: null
    vll: null
  ss:
    process: ss
    vdd: 1.08
    temp: 125.0
    mos_lib: mos_ss
    vth_n: null
    vth_p: null
    vth_n_body: null
    vth_p_body: null
    vlh: null
    vll: null
