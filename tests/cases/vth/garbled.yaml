# Garbled template.yaml, input of tests/test_vth.py
kit: ihp-sg13g2
corners:
  tt: {process: tt, vdd: 1.2
  ss: [
