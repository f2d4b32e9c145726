* The routed macro's ring released from reset, with its divider and the pad load on ring_out

.include $ROOT/build/parts/ring.spice
.option method=gear klu

.param vdd=0.5
.param pad=5p probe_load=5f
.csparam half={vdd/2}

* The tester's sources count time in TH22 delays, so that the windows follow the corner (design review R6). The
* first transient runs with each delay taken as a second, which holds the ring in reset, and measures a TH22 delay,
* which then sets the time scale of the run.
vrst ring_rst 0 pwl(0 {vdd} 20 {vdd} 20.1 0)

vpwr vpwr 0 {vdd}
xring ring_rst ring_out vpwr 0 yolt_macro_ring
cpad ring_out 0 {pad}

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
foreach source vrst
  let points = @{$source}[pwl]
  let k = 0
  while k < length(points)
    let points[k] = points[k] * th22_delay
    let k = k + 2
  end
  alter @{$source}[pwl] = points
end

* The run goes on for 200 delays after the release, about ten laps of the ring, in steps of a quarter delay at most.
let step = th22_delay / 4
let stop = 220 * th22_delay
tran $&step $&stop 0 $&step
wrdata ring.txt v(ring_rst) v(xring.ring0_rail0) v(xring.ring0_rail1) v(xring.ring0_complete) v(xring.ring0_request)
+ v(xring.ring1_rail0) v(xring.ring1_rail1) v(xring.ring1_complete) v(xring.ring1_request)
+ v(xring.ring2_rail0) v(xring.ring2_rail1) v(xring.ring2_complete) v(xring.ring2_request)
.endc

.end
