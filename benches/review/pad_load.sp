* INV_4 driving a 5 pF pad load, tt 25 C and ss -40 C at 0.5 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.option gmin=1e-15

* inverter, four fingers each
XN out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.11 l=0.15 m=4
CL out 0 5p

VDD vdd 0 0.5
VIN in 0 PULSE(0 0.5 1u 10n 10n 100u 200u)

.control
set num_threads=1

* tt 25 C
* The combined library keeps every corner offset of these two devices behind
* corner_factor, so the ss section with corner_factor = 0 is the tt corner.
alterparam corner_factor=0
reset
option temp=25
tran 10n 200u 0 100n
meas tran fall_delay_tt trig v(in) val=0.25 rise=1 targ v(out) val=0.25 fall=1
meas tran rise_delay_tt trig v(in) val=0.25 fall=1 targ v(out) val=0.25 rise=1
meas tran fall_slew_tt trig v(out) val=0.45 fall=1 targ v(out) val=0.05 fall=1
meas tran rise_slew_tt trig v(out) val=0.05 rise=1 targ v(out) val=0.45 rise=1
let half_period_tt = 1.05e-6
let fall_over_half_period_tt = fall_delay_tt / half_period_tt
let rise_over_half_period_tt = rise_delay_tt / half_period_tt
print fall_over_half_period_tt rise_over_half_period_tt

* ss -40 C
alterparam corner_factor=1
reset
option temp=-40
alter @vin[pulse] = [ 0 0.5 1u 10n 10n 10m 20m ]
tran 1u 20m 0 10u
meas tran fall_delay_ss trig v(in) val=0.25 rise=1 targ v(out) val=0.25 fall=1
meas tran rise_delay_ss trig v(in) val=0.25 fall=1 targ v(out) val=0.25 rise=1
meas tran fall_slew_ss trig v(out) val=0.45 fall=1 targ v(out) val=0.05 fall=1
meas tran rise_slew_ss trig v(out) val=0.05 rise=1 targ v(out) val=0.45 rise=1
let half_period_ss = 108e-6
let fall_over_half_period_ss = fall_delay_ss / half_period_ss
let rise_over_half_period_ss = rise_delay_ss / half_period_ss
print fall_over_half_period_ss rise_over_half_period_ss
.endc

.end
