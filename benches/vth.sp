* Gate voltage of one MOS device at a drain current criterion, |Vds| = 50 mV
* pairedrail/vth.py writes vth_setup.sp beside this deck with the corner, the
* device as subcircuit dut and every parameter below
.include vth_setup.sp

* Every bias is the NMOS one times polarity, so a PMOS has its source at the
* high side, gate and drain below it and its well vsb above it.
.csparam polarity={polarity}
.csparam target={target}
.csparam search={search}
.csparam window={window}
.csparam sweep_stop={polarity*vdd}
.csparam sweep_coarse={polarity*coarse}
.csparam sweep_fine={polarity*fine}
.csparam check_gate={polarity*gate}
.csparam check_next={polarity*(gate+further)}

* DEVICE AND BIAS
Xdut d g 0 b dut
Vd d 0 {polarity*vds}
Vg g 0 0
Vb b 0 {-polarity*vsb}

.control
if search = 1
  * coarse sweep, kept for the extrapolation
  dc Vg 0 $&sweep_stop $&sweep_coarse
  let current = -polarity*i(Vd)
  let magnitude = polarity*v(g)
  meas dc vrough find magnitude when current=$&target cross=1
  wrdata vth_curve.dat current

  * fine sweep around the crossing
  let low = polarity*(vrough - window)
  let high = polarity*(vrough + window)
  dc Vg $&low $&high $&sweep_fine
  let current = -polarity*i(Vd)
  let magnitude = polarity*v(g)
  meas dc vgate find magnitude when current=$&target cross=1
else
  * operating points at gate and gate + further
  alter Vg dc = $&check_gate
  op
  let check_vg = v(g)
  let check_vd = v(d)
  let check_id = -i(Vd)
  print check_vg check_vd check_id
  alter Vg dc = $&check_next
  op
  let next_id = -i(Vd)
  print next_id
end
.endc

.end
