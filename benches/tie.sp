* TIE holding HI at VPWR and LO at VGND after the supply ramps up, with the heaviest load of the grid on each output

.param vdd=0.5
.param ramp=1u load=97.656f

* HI comes within 1 mV of VPWR about 0.26 ms after the ramp at ss -40 C, so the settle is about eight times that.
.param settle=2m hold=1m
.param window_start={ramp+settle} window_end={ramp+settle+hold}

.csparam ramp_end={ramp}
.csparam window_from={window_start}
.csparam window_to={window_end}

vpwr vpwr 0 pwl(0 0 {ramp} {vdd})
xtie 0 0 vpwr vpwr hi lo yolt_tie_1
chi hi 0 {load}
clo lo 0 {load}

.tran 10n {window_end} 0 1u

.control
set num_threads=1
run

* A distance is taken as a magnitude, because a settled output sits within solver noise of its rail on either side.
let hi_distance = abs(v(vpwr) - v(hi))
let lo_distance = abs(v(lo))
meas tran hi_worst max hi_distance from=$&window_from to=$&window_to
meas tran lo_worst max lo_distance from=$&window_from to=$&window_to
let tie_hi_mv = 1000 * hi_worst
let tie_lo_mv = 1000 * lo_worst
print tie_hi_mv tie_lo_mv

* HI starts at VGND, so it always crosses 1 mV below VPWR on its way up.
meas tran hi_settled when hi_distance=1m fall=last
let tie_settle_us = 1e6 * (hi_settled - ramp_end)
print tie_settle_us
.endc

.end
