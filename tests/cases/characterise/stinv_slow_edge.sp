* detrak__stinv_1 at one slow slew, input rising into copies 1 and 2 and falling into 3 and 4
{models}
.include "{netlist}"

vrise ar 0 pwl(0 0 {start} 0 {end} 0.6)
vfall af 0 pwl(0 0.6 {start} 0.6 {end} 0)
vdd p 0 0.6
x1 ar y1 0 0 p p detrak__stinv_1
x2 ar y2 0 0 p p detrak__stinv_1
x3 af y3 0 0 p p detrak__stinv_1
x4 af y4 0 0 p p detrak__stinv_1
cl1 y1 0 1f
cl2 y2 0 2f
cl3 y3 0 1f
cl4 y4 0 2f
.option gmin=1e-19 abstol=1e-13

.control
tran {first} {stop} 0 {step}
meas tran cell_fall_1 trig at={middle} targ v(y1) val=0.3 fall=last
meas tran cell_fall_2 trig at={middle} targ v(y2) val=0.3 fall=last
meas tran fall_transition_1 trig v(y1) val=0.48 fall=last targ v(y1) val=0.12 fall=last
meas tran fall_transition_2 trig v(y2) val=0.48 fall=last targ v(y2) val=0.12 fall=last
meas tran cell_rise_1 trig at={middle} targ v(y3) val=0.3 rise=last
meas tran cell_rise_2 trig at={middle} targ v(y4) val=0.3 rise=last
meas tran rise_transition_1 trig v(y3) val=0.12 rise=last targ v(y3) val=0.48 rise=last
meas tran rise_transition_2 trig v(y4) val=0.12 rise=last targ v(y4) val=0.48 rise=last
let final_1 = v(y1)[length(time) - 1]
let final_3 = v(y3)[length(time) - 1]
print cell_fall_1 cell_fall_2 fall_transition_1 fall_transition_2 cell_rise_1 cell_rise_2 rise_transition_1 rise_transition_2 final_1 final_3
.endc
.end
