* tgate probe
.include $ROOT/build/xschem/tgate_bias.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
va a 0 0.85
ib b 0 100u
x1 a b en en_b vdd 0 tgate_bias
.control
op
let drop = v(a) - v(b)
print drop
.endc
.end
