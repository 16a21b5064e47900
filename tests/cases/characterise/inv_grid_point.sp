* detrak__inv_1 by hand at one grid point: slew 15 ns, load 8 fF
{models}
.include "{netlist}"

* rising input into copy 1, falling input into copy 2, both 20-80% in 15 ns
vin1 a1 0 pwl(0 0 10n 0 35n 0.6 1 0.6)
vin2 a2 0 pwl(0 0.6 10n 0.6 35n 0 1 0)
vq1 a1 g1 0
vdd1 p1 0 0.6
vdd2 p2 0 0.6
x1 g1 y1 0 0 p1 p1 detrak__inv_1
x2 a2 y2 0 0 p2 p2 detrak__inv_1
cl1 y1 0 8f
cl2 y2 0 8f

.control
tran 0.05n 1u 0 0.05n
meas tran fall_mid when v(y1)=0.3 fall=last
meas tran fall_low when v(y1)=0.12 fall=last
meas tran fall_high when v(y1)=0.48 fall=last
meas tran rise_mid when v(y2)=0.3 rise=last
meas tran rise_low when v(y2)=0.12 rise=last
meas tran rise_high when v(y2)=0.48 rise=last
meas tran charge_rise integ i(vq1) from=0 to=1u
let cell_fall = fall_mid - 22.5n
let fall_transition = fall_low - fall_high
let cell_rise = rise_mid - 22.5n
let rise_transition = rise_high - rise_low
let rise_capacitance = charge_rise / 0.6
print cell_fall fall_transition cell_rise rise_transition rise_capacitance
destroy all
option gmin=1e-19
op
let leakage_low = -0.6 * i(vdd1)
print leakage_low
.endc
.end
