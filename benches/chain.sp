* The routed macro's TH23 chain passing a rising and a falling edge, with the pad load on chain_out and chain_copy

.include $ROOT/build/parts/chain.spice
.option method=gear klu

.param vdd=0.5
.param pad=5p probe_load=5f
.csparam half={vdd/2}

* The tester's sources count time in TH22 delays, so that the windows follow the corner (design review R6). The
* first transient runs with each delay taken as a second, which holds chain_in low, and measures a TH22 delay,
* which then sets the time scale of the run.
vin chain_in 0 pwl(0 0 20 0 20.1 {vdd} 320 {vdd} 320.1 0)

vpwr vpwr 0 {vdd}
xchain chain_in chain_out chain_copy vpwr 0 yolt_macro_chain
cout chain_out 0 {pad}
ccopy chain_copy 0 {pad}

* From zero, Newton finds the operating point of the 32 held stages only through gmin or source stepping, about 15 s
* at each of the deck's two transients, so it starts from the chain at NULL.
.nodeset v(xchain.chain0)=0 v(xchain.chain1)=0 v(xchain.chain2)=0 v(xchain.chain3)=0 v(xchain.chain4)=0
+ v(xchain.chain5)=0 v(xchain.chain6)=0 v(xchain.chain7)=0 v(xchain.chain8)=0 v(xchain.chain9)=0 v(xchain.chain10)=0
+ v(xchain.chain11)=0 v(xchain.chain12)=0 v(xchain.chain13)=0 v(xchain.chain14)=0 v(xchain.chain15)=0
+ v(xchain.chain16)=0 v(xchain.chain17)=0 v(xchain.chain18)=0 v(xchain.chain19)=0 v(xchain.chain20)=0
+ v(xchain.chain21)=0 v(xchain.chain22)=0 v(xchain.chain23)=0 v(xchain.chain24)=0 v(xchain.chain25)=0
+ v(xchain.chain26)=0 v(xchain.chain27)=0 v(xchain.chain28)=0 v(xchain.chain29)=0 v(xchain.chain30)=0
+ v(xchain.chain31)=0 v(chain_out)={vdd} v(chain_copy)={vdd}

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
foreach source vin
  let points = @{$source}[pwl]
  let k = 0
  while k < length(points)
    let points[k] = points[k] * th22_delay
    let k = k + 2
  end
  alter @{$source}[pwl] = points
end

* Each edge has 300 delays, about four times what the chain and the pad driver take at either corner, in steps of a
* quarter delay at most.
let step = th22_delay / 4
let stop = 620 * th22_delay
tran $&step $&stop 0 $&step
wrdata chain.txt v(chain_in) v(chain_out) v(chain_copy) v(xchain.chain0) v(xchain.chain1) v(xchain.chain2)
+ v(xchain.chain3) v(xchain.chain4) v(xchain.chain5) v(xchain.chain6) v(xchain.chain7) v(xchain.chain8)
+ v(xchain.chain9) v(xchain.chain10) v(xchain.chain11) v(xchain.chain12) v(xchain.chain13) v(xchain.chain14)
+ v(xchain.chain15) v(xchain.chain16) v(xchain.chain17) v(xchain.chain18) v(xchain.chain19) v(xchain.chain20)
+ v(xchain.chain21) v(xchain.chain22) v(xchain.chain23) v(xchain.chain24) v(xchain.chain25) v(xchain.chain26)
+ v(xchain.chain27) v(xchain.chain28) v(xchain.chain29) v(xchain.chain30) v(xchain.chain31)
.endc

.end
