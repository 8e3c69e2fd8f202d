* tgate_alone: one unit switch, closed, at VCM
.option num_threads=1
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VA A 0 {vdd/2}
VB B 0 {vdd/2 - 1m}
XDUT A B EN VDD 0 tgate
.control
set num_threads=1
op
let ron_ohm = -1m / i(va)
print ron_ohm
.endc
.end
