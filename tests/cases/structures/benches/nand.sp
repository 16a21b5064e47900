* two-input nand from two neighbouring contacted gates: wrong outputs over all vectors
vdd vdd 0 {vdd}
x00 0 0 y00 0 vdd detrak__gates2
x01 0 vdd y01 0 vdd detrak__gates2
x10 vdd 0 y10 0 vdd detrak__gates2
x11 vdd vdd y11 0 vdd detrak__gates2
.control
op
let high = 0.9 * v(vdd)
let low = 0.1 * v(vdd)
let wrong = (v(y00) lt high) + (v(y01) lt high) + (v(y10) lt high) + (v(y11) gt low)
print wrong
.endc
.end
