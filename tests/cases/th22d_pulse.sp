* yolt_th22d_1 held in NULL with one input high, then one RST pulse of the given width at tt 25 C
.include setup.sp
.include cell.spice
.option seed=1 gmin=1e-18 klu method=gear reltol=1e-3
.temp 25
.param vdd=0.5 ramp=16.6667n start=5u

vvpwr vpwr 0 0.5
vvpb vpb 0 0.5
vvgnd vgnd 0 0
vvnb vnb 0 0

* copy a holds NULL on A alone, copy b on B alone
va_a a_a 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
vb_a b_a 0 0
va_b a_b 0 0
vb_b b_b 0 pwl(0 0 1u 0 {1u+ramp} {vdd})

* RST rises at start and falls width later, both crossing 50% half a ramp in
vrst rst 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {start+width} {vdd} {start+width+ramp} 0)

xa a_a b_a rst vgnd vnb vpb vpwr y_a yolt_th22d_1
xb a_b b_b rst vgnd vnb vpb vpwr y_b yolt_th22d_1
cload_a y_a 0 1f
cload_b y_b 0 1f

.control
set num_threads=1
option noinit
tran 1n 20u
meas tran before_a find v(y_a) at=4.9u
meas tran before_b find v(y_b) at=4.9u
meas tran after_a find v(y_a) at=20u
meas tran after_b find v(y_b) at=20u
quit
.endc
.end
