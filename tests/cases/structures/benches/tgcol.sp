* cut transmission-gate column: each half passes its strong level alone, both off block
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
van an 0 0.05
vanoff anoff 0 0.05
vap ap 0 {vdd-0.05}
vapoff apoff 0 {vdd-0.05}
xn an low vdd vdd 0 vdd detrak__tgcol
xnoff anoff low 0 vdd 0 vdd detrak__tgcol
xp ap high 0 0 0 vdd detrak__tgcol
xpoff apoff high 0 vdd 0 vdd detrak__tgcol
.control
op
let n_on_off = abs(i(van)) / abs(i(vanoff))
let p_on_off = abs(i(vap)) / abs(i(vapoff))
print n_on_off p_on_off
.endc
.end
