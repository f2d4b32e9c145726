* TH23 in every hold state, entered from NULL and from DATA, with 18 mV Gaussian noise on each input, at 0.5 V

.param vdd=0.5
.param edge=10n sigma=18m step=10n load=2.5f

* Each hold state has its own copy of the cell, and all copies share one window. An input takes three levels, each for
* one settle, and the window of the last level follows. The settle is about eight times the 26 us that Y takes to reach
* DATA at ss -40 C. A window is judged against the rail that its state should hold, so a flip during the settle that
* leads into it still counts.
.param settle=200u hold=50u
.param window_start={3*settle} window_end={3*settle+hold}

.csparam window_from={window_start}
.csparam window_to={window_end}
.csparam rail={vdd}

* Noise starts with the window, so that the settle is not cut into 10 ns steps by the noise breakpoints.
* Type 2 of trrandom is Gaussian with sigma as its standard deviation. Type 1 is uniform over plus and minus sigma
* and gives only 10.4 mV rms.
.subckt hold_input in level first=0 second=0 third=0
vlevel level 0 pwl(0 {vdd*first} {settle} {vdd*first} {settle+edge} {vdd*second}
+ {2*settle} {vdd*second} {2*settle+edge} {vdd*third})
vnoise in level dc 0 trrandom(2 {step} {window_start} {sigma} 0)
.ends

vpwr vpwr 0 {vdd}

* th23 held low, from NULL
xa_th23_100_low a_th23_100_low level_a_th23_100_low hold_input third=1
xb_th23_100_low b_th23_100_low level_b_th23_100_low hold_input
xc_th23_100_low c_th23_100_low level_c_th23_100_low hold_input
xth23_100_low a_th23_100_low b_th23_100_low c_th23_100_low 0 0 vpwr vpwr y_th23_100_low yolt_th23_1
cy_th23_100_low y_th23_100_low 0 {load}

xa_th23_010_low a_th23_010_low level_a_th23_010_low hold_input
xb_th23_010_low b_th23_010_low level_b_th23_010_low hold_input third=1
xc_th23_010_low c_th23_010_low level_c_th23_010_low hold_input
xth23_010_low a_th23_010_low b_th23_010_low c_th23_010_low 0 0 vpwr vpwr y_th23_010_low yolt_th23_1
cy_th23_010_low y_th23_010_low 0 {load}

xa_th23_001_low a_th23_001_low level_a_th23_001_low hold_input
xb_th23_001_low b_th23_001_low level_b_th23_001_low hold_input
xc_th23_001_low c_th23_001_low level_c_th23_001_low hold_input third=1
xth23_001_low a_th23_001_low b_th23_001_low c_th23_001_low 0 0 vpwr vpwr y_th23_001_low yolt_th23_1
cy_th23_001_low y_th23_001_low 0 {load}

* th23 held high, from DATA with one input dropped at a time
xa_th23_001_high a_th23_001_high level_a_th23_001_high hold_input first=1
xb_th23_001_high b_th23_001_high level_b_th23_001_high hold_input first=1 second=1
xc_th23_001_high c_th23_001_high level_c_th23_001_high hold_input first=1 second=1 third=1
xth23_001_high a_th23_001_high b_th23_001_high c_th23_001_high 0 0 vpwr vpwr y_th23_001_high yolt_th23_1
cy_th23_001_high y_th23_001_high 0 {load}

xa_th23_100_high a_th23_100_high level_a_th23_100_high hold_input first=1 second=1 third=1
xb_th23_100_high b_th23_100_high level_b_th23_100_high hold_input first=1 second=1
xc_th23_100_high c_th23_100_high level_c_th23_100_high hold_input first=1
xth23_100_high a_th23_100_high b_th23_100_high c_th23_100_high 0 0 vpwr vpwr y_th23_100_high yolt_th23_1
cy_th23_100_high y_th23_100_high 0 {load}

xa_th23_010_high a_th23_010_high level_a_th23_010_high hold_input first=1
xb_th23_010_high b_th23_010_high level_b_th23_010_high hold_input first=1 second=1 third=1
xc_th23_010_high c_th23_010_high level_c_th23_010_high hold_input first=1 second=1
xth23_010_high a_th23_010_high b_th23_010_high c_th23_010_high 0 0 vpwr vpwr y_th23_010_high yolt_th23_1
cy_th23_010_high y_th23_010_high 0 {load}

* The largest step only bounds the settle, since the noise breakpoints set the step inside the window.
.tran {step} {window_end} 0 1u

.control
set num_threads=1
run

* In a command line > redirects the output, so the comparisons below are written gt and lt.
define larger(x, y) x gt y ? x : y
define smaller(x, y) x lt y ? x : y
let mid = rail / 2

* hold windows
* A failed measure leaves its window uncounted, and a figure is printed only once every window behind it counted.
let flips = 0
let excursion = 0
let counted = 0
foreach held 100_low 010_low 001_low
  meas tran peak_$held max v(y_th23_$held) from=$&window_from to=$&window_to
  let flips = flips + (peak_$held gt mid)
  let excursion = larger(excursion, peak_$held)
  let counted = counted + (peak_$held eq peak_$held)
end
foreach held 001_high 100_high 010_high
  meas tran dip_$held min v(y_th23_$held) from=$&window_from to=$&window_to
  let flips = flips + (dip_$held lt mid)
  let excursion = larger(excursion, rail - dip_$held)
  let counted = counted + (dip_$held eq dip_$held)
end
if counted eq 6
  let excursion_mv = 1000 * excursion
  print flips excursion_mv
end

* input noise over the window, least and greatest rms of all inputs
let noise_least = 1
let noise_greatest = 0
let noise_counted = 0
foreach input a_th23_100_low b_th23_100_low c_th23_100_low a_th23_010_low b_th23_010_low c_th23_010_low a_th23_001_low b_th23_001_low c_th23_001_low a_th23_001_high b_th23_001_high c_th23_001_high a_th23_100_high b_th23_100_high c_th23_100_high a_th23_010_high b_th23_010_high c_th23_010_high
  let noise_$input = v($input) - v(level_$input)
  meas tran rms_$input rms noise_$input from=$&window_from to=$&window_to
  let noise_least = smaller(noise_least, rms_$input)
  let noise_greatest = larger(noise_greatest, rms_$input)
  let noise_counted = noise_counted + (rms_$input eq rms_$input)
end
if noise_counted eq 18
  let noise_least_mv = 1000 * noise_least
  let noise_greatest_mv = 1000 * noise_greatest
  print noise_least_mv noise_greatest_mv
end
.endc

.end
