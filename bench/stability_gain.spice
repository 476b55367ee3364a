* stability_gain placeholder
vdd vdd 0 {vdd}
r1 vdd 0 1k
.control
op
let x = i(vdd)
print x
.endc
.end
