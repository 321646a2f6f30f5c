* Divider whose control block reads a vector that does not exist
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.control
op
echo $&nosuchvector
.endc
.end
