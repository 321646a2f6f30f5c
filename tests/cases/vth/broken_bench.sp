* Bench that ngspice rejects: an instance of a subcircuit that does not exist
.include vth_setup.sp
Xdut d g 0 b nosuchdevice
Vd d 0 0.05
.control
op
.endc
.end
