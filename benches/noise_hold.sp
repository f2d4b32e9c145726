* TH22 entering every hold state from NULL and from DATA, with 18 mV Gaussian noise on each input, at 0.5 V

.param vdd=0.5
.param edge=10n sigma=18m step=10n load=2.5f

* Each input state lasts one slot, and the last 50 us of a hold state's slot is its hold window. The settle before it
* is about eight times the 26 us that Y takes to reach DATA at ss -40 C, so every corner and temperature holds for the
* same 50 us. A window is judged against the rail that its state should hold, so a flip during the settle still counts.
.param settle=200u hold=50u slot={settle+hold} slots=14

.csparam slot_length={slot}
.csparam settle_length={settle}
.csparam rail={vdd}

vpwr vpwr 0 {vdd}

* th22 inputs
* The operating point starts the gate in NULL. Slots 0 to 2 visit (1,0) held low, NULL and (0,1) held low,
* and slots 3 to 6 visit DATA, (1,0) held high, DATA and (0,1) held high.
va_th22 a_th22_level 0 pwl(0 0 {edge} {vdd} {1*slot} {vdd} {1*slot+edge} 0
+ {3*slot} 0 {3*slot+edge} {vdd} {6*slot} {vdd} {6*slot+edge} 0)
vb_th22 b_th22_level 0 pwl(0 0 {2*slot} 0 {2*slot+edge} {vdd}
+ {4*slot} {vdd} {4*slot+edge} 0 {5*slot} 0 {5*slot+edge} {vdd})

* th22 input noise
* Type 2 of trrandom is Gaussian with sigma as its standard deviation. Type 1 is uniform over plus and minus sigma
* and gives only 10.4 mV rms.
vnoise_a_th22 a_th22 a_th22_level dc 0 trrandom(2 {step} 0 {sigma} 0)
vnoise_b_th22 b_th22 b_th22_level dc 0 trrandom(2 {step} 0 {sigma} 0)

* th22
xth22 a_th22 b_th22 0 0 vpwr vpwr y_th22 yolt_th22_1
cload_th22 y_th22 0 {load}

* th23 inputs
* Slots 0 to 4 visit (1,0,0), (0,1,0) and (0,0,1) from NULL, held low. Slots 5 to 13 drop inputs one at a time
* from DATA to (0,0,1), (1,0,0) and (0,1,0), held high.
va_th23 a_th23_level 0 pwl(0 0 {edge} {vdd} {1*slot} {vdd} {1*slot+edge} 0 {5*slot} 0 {5*slot+edge} {vdd}
+ {6*slot} {vdd} {6*slot+edge} 0 {8*slot} 0 {8*slot+edge} {vdd} {13*slot} {vdd} {13*slot+edge} 0)
vb_th23 b_th23_level 0 pwl(0 0 {2*slot} 0 {2*slot+edge} {vdd} {3*slot} {vdd} {3*slot+edge} 0 {5*slot} 0
+ {5*slot+edge} {vdd} {7*slot} {vdd} {7*slot+edge} 0 {8*slot} 0 {8*slot+edge} {vdd} {9*slot} {vdd}
+ {9*slot+edge} 0 {11*slot} 0 {11*slot+edge} {vdd})
vc_th23 c_th23_level 0 pwl(0 0 {4*slot} 0 {4*slot+edge} {vdd} {10*slot} {vdd} {10*slot+edge} 0 {11*slot} 0
+ {11*slot+edge} {vdd} {12*slot} {vdd} {12*slot+edge} 0)

* th23 input noise
vnoise_a_th23 a_th23 a_th23_level dc 0 trrandom(2 {step} 0 {sigma} 0)
vnoise_b_th23 b_th23 b_th23_level dc 0 trrandom(2 {step} 0 {sigma} 0)
vnoise_c_th23 c_th23 c_th23_level dc 0 trrandom(2 {step} 0 {sigma} 0)

* th23
xth23 a_th23 b_th23 c_th23 0 0 vpwr vpwr y_th23 yolt_th23_1
cload_th23 y_th23 0 {load}

.tran {step} {slots*slot}

.control
set num_threads=1
run

* In a command line > redirects the output, so the comparisons below are written gt and lt.
define larger(x, y) x gt y ? x : y
let mid = rail / 2

* th22 hold windows
foreach n 0 2
  let window_start = $n * slot_length + settle_length
  let window_end = ($n + 1) * slot_length
  meas tran th22_peak_$n max v(y_th22) from=$&window_start to=$&window_end
end
foreach n 4 6
  let window_start = $n * slot_length + settle_length
  let window_end = ($n + 1) * slot_length
  meas tran th22_dip_$n min v(y_th22) from=$&window_start to=$&window_end
end

* th22 figures, from each window's departure toward mid-rail
let th22_flips = (th22_peak_0 gt mid) + (th22_peak_2 gt mid) + (th22_dip_4 lt mid) + (th22_dip_6 lt mid)
let th22_excursion_mv = 1000 * larger(larger(th22_peak_0, th22_peak_2), larger(rail - th22_dip_4, rail - th22_dip_6))
print th22_flips th22_excursion_mv

* th23 hold windows
foreach n 0 2 4
  let window_start = $n * slot_length + settle_length
  let window_end = ($n + 1) * slot_length
  meas tran th23_peak_$n max v(y_th23) from=$&window_start to=$&window_end
end
foreach n 7 10 13
  let window_start = $n * slot_length + settle_length
  let window_end = ($n + 1) * slot_length
  meas tran th23_dip_$n min v(y_th23) from=$&window_start to=$&window_end
end

* th23 figures
let th23_flips = (th23_peak_0 gt mid) + (th23_peak_2 gt mid) + (th23_peak_4 gt mid) + (th23_dip_7 lt mid) + (th23_dip_10 lt mid) + (th23_dip_13 lt mid)
let th23_low = larger(larger(th23_peak_0, th23_peak_2), th23_peak_4)
let th23_high = larger(larger(rail - th23_dip_7, rail - th23_dip_10), rail - th23_dip_13)
let th23_excursion_mv = 1000 * larger(th23_low, th23_high)
print th23_flips th23_excursion_mv
.endc

.end
