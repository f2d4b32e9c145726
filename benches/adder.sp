* The routed macro's adder stage through eight vectors, each followed by NULL, with the pad load on every output pin

.include $ROOT/build/parts/adder.spice
.option method=gear klu

.param vdd=0.5
.param pad=5p probe_load=5f
.csparam half={vdd/2}

* The tester's sources count time in TH22 delays, so that the windows follow the corner (design review R6). The
* first transient runs with each delay taken as a second, which holds the stage in reset, and measures a TH22 delay,
* which then sets the time scale of the run.
* Phase k starts 40 + 300 k delays after the start, about twice what a result pin takes to settle. Vector v is DATA
* in phase 2 v and NULL in phase 2 v + 1, with a as bit 0 of v, b as bit 1 and cin as bit 2.
vrst adder_rst 0 pwl(0 {vdd} 20 {vdd} 20.1 0)
vki adder_ki 0 pwl(0 0 40 0 40.1 {vdd} 340 {vdd} 340.1 0 640 0 640.1 {vdd} 940 {vdd} 940.1 0 1240 0 1240.1 {vdd}
+ 1540 {vdd} 1540.1 0 1840 0 1840.1 {vdd} 2140 {vdd} 2140.1 0 2440 0 2440.1 {vdd} 2740 {vdd} 2740.1 0 3040 0
+ 3040.1 {vdd} 3340 {vdd} 3340.1 0 3640 0 3640.1 {vdd} 3940 {vdd} 3940.1 0 4240 0 4240.1 {vdd} 4540 {vdd} 4540.1 0)
va0 adder_a0 0 pwl(0 0 40 0 40.1 {vdd} 340 {vdd} 340.1 0 1240 0 1240.1 {vdd} 1540 {vdd} 1540.1 0 2440 0 2440.1 {vdd}
+ 2740 {vdd} 2740.1 0 3640 0 3640.1 {vdd} 3940 {vdd} 3940.1 0)
va1 adder_a1 0 pwl(0 0 640 0 640.1 {vdd} 940 {vdd} 940.1 0 1840 0 1840.1 {vdd} 2140 {vdd} 2140.1 0 3040 0 3040.1 {vdd}
+ 3340 {vdd} 3340.1 0 4240 0 4240.1 {vdd} 4540 {vdd} 4540.1 0)
vb0 adder_b0 0 pwl(0 0 40 0 40.1 {vdd} 340 {vdd} 340.1 0 640 0 640.1 {vdd} 940 {vdd} 940.1 0 2440 0 2440.1 {vdd}
+ 2740 {vdd} 2740.1 0 3040 0 3040.1 {vdd} 3340 {vdd} 3340.1 0)
vb1 adder_b1 0 pwl(0 0 1240 0 1240.1 {vdd} 1540 {vdd} 1540.1 0 1840 0 1840.1 {vdd} 2140 {vdd} 2140.1 0 3640 0
+ 3640.1 {vdd} 3940 {vdd} 3940.1 0 4240 0 4240.1 {vdd} 4540 {vdd} 4540.1 0)
vcin0 adder_cin0 0 pwl(0 0 40 0 40.1 {vdd} 340 {vdd} 340.1 0 640 0 640.1 {vdd} 940 {vdd} 940.1 0 1240 0 1240.1 {vdd}
+ 1540 {vdd} 1540.1 0 1840 0 1840.1 {vdd} 2140 {vdd} 2140.1 0)
vcin1 adder_cin1 0 pwl(0 0 2440 0 2440.1 {vdd} 2740 {vdd} 2740.1 0 3040 0 3040.1 {vdd} 3340 {vdd} 3340.1 0 3640 0
+ 3640.1 {vdd} 3940 {vdd} 3940.1 0 4240 0 4240.1 {vdd} 4540 {vdd} 4540.1 0)

vpwr vpwr 0 {vdd}
xadder adder_a0 adder_a1 adder_b0 adder_b1 adder_cin0 adder_cin1 adder_ki adder_rst adder_s0 adder_s1 adder_cout0
+ adder_cout1 adder_done vpwr 0 yolt_macro_adder
cs0 adder_s0 0 {pad}
cs1 adder_s1 0 {pad}
ccout0 adder_cout0 0 {pad}
ccout1 adder_cout1 0 {pad}
cdone adder_done 0 {pad}

* lone TH22 from NULL, whose B rises after A
vprobe_a probe_a 0 pwl(0 0 1n 0 2n {vdd})
vprobe_b probe_b 0 pwl(0 0 10n 0 11n {vdd})
xprobe probe_a probe_b 0 0 vpwr vpwr probe_y yolt_th22_1
cprobe probe_y 0 {probe_load}

.control
set num_threads=1
set wr_singlescale
option noinit

* TH22 delay
tran 20u 1m
meas tran th22_delay trig v(probe_b) val=$&half rise=1 targ v(probe_y) val=$&half rise=1
let th22_delay_ns = 1e9 * th22_delay
print th22_delay_ns

* tester's times from TH22 delays to seconds
foreach source vrst vki va0 va1 vb0 vb1 vcin0 vcin1
  let points = @{$source}[pwl]
  let k = 0
  while k < length(points)
    let points[k] = points[k] * th22_delay
    let k = k + 2
  end
  alter @{$source}[pwl] = points
end

* Sixteen phases in steps of one delay at most
let step = th22_delay
let stop = 4840 * th22_delay
tran $&step $&stop 0 $&step
wrdata adder.txt v(adder_ki) v(adder_rst) v(adder_a0) v(adder_a1) v(adder_b0) v(adder_b1) v(adder_cin0) v(adder_cin1)
+ v(adder_s0) v(adder_s1) v(adder_cout0) v(adder_cout1) v(adder_done)
.endc

.end
