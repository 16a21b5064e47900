* three-device series stack as a three-input nand pull-down: wrong outputs over all vectors
vdd vdd 0 {vdd}
x000 0 0 0 y000 0 vdd detrak__stack3
x001 0 0 vdd y001 0 vdd detrak__stack3
x010 0 vdd 0 y010 0 vdd detrak__stack3
x011 0 vdd vdd y011 0 vdd detrak__stack3
x100 vdd 0 0 y100 0 vdd detrak__stack3
x101 vdd 0 vdd y101 0 vdd detrak__stack3
x110 vdd vdd 0 y110 0 vdd detrak__stack3
x111 vdd vdd vdd y111 0 vdd detrak__stack3
.control
op
let high = 0.9 * v(vdd)
let low = 0.1 * v(vdd)
let wrong = (v(y000) lt high) + (v(y001) lt high) + (v(y010) lt high) + (v(y011) lt high) + (v(y100) lt high) + (v(y101) lt high) + (v(y110) lt high) + (v(y111) gt low)
print wrong
.endc
.end
