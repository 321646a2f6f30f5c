* Divider that runs cleanly and prints one value
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.control
op
let half = v(out)
print half
.endc
.end
