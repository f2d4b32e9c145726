* Lone extracted stages of the central block's slowest path at tt 25 C, beside the Liberty arcs (doc/macro.rst)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/extracted/yolt_inv_1.spice
.include ../../build/extracted/yolt_th22n_1.spice
.include ../../build/extracted/yolt_th23_1.spice
.option gmin=1e-18 klu method=gear reltol=1e-3
.temp 25

vvpwr vpwr 0 0.5
vvgnd vgnd 0 0

* slews and loads of the timed path, 20% to 80% slews stretched to whole ramps
.param ki_ramp={426.762n/0.6} held_ramp={332.670n/0.6} ack_ramp={36.822n/0.6}
vhigh high 0 pwl(0 0 50n 0 60n 0.5)
vlow low 0 0

* TH22N take_a0 from a straight ramp on B
vramp ramp 0 pwl(0 0 1u 0 {1u+ki_ramp} 0.5)
xtake_ramp high ramp low vgnd vgnd vpwr vpwr y_ramp yolt_th22n_1
cy_ramp y_ramp 0 13.128f

* TH22N take_a0 from INV_1 into the 41.4 fF of ki, less the B pin of this gate
vack ack 0 pwl(0 0.5 1u 0.5 {1u+ack_ramp} 0)
xrequest ack vgnd vgnd vpwr vpwr ki yolt_inv_1
cki ki 0 {41.364f-3.427f}
xtake_ki high ki low vgnd vgnd vpwr vpwr y_ki yolt_th22n_1
cy_ki y_ki 0 13.128f

* TH23 carry0 with A alone rising, and with A and B rising together
vheld held 0 pwl(0 0 1u 0 {1u+held_ramp} 0.5)
xcarry_one held high low vgnd vgnd vpwr vpwr y_one yolt_th23_1
cy_one y_one 0 8.815f
xcarry_two held held low vgnd vgnd vpwr vpwr y_two yolt_th23_1
cy_two y_two 0 8.815f

.control
set num_threads=1
tran 1n 4u
meas tran take_from_ramp trig v(ramp) val=0.25 rise=1 targ v(y_ramp) val=0.25 rise=1
meas tran take_from_ki trig v(ki) val=0.25 rise=1 targ v(y_ki) val=0.25 rise=1
meas tran ki_slew trig v(ki) val=0.1 rise=1 targ v(ki) val=0.4 rise=1
meas tran carry_one_input trig v(held) val=0.25 rise=1 targ v(y_one) val=0.25 rise=1
meas tran carry_two_inputs trig v(held) val=0.25 rise=1 targ v(y_two) val=0.25 rise=1
quit
.endc
.end
