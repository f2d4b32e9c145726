* TH22 in every hold state, entered from NULL and from DATA, with 18 mV Gaussian noise on each input, at 0.5 V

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

* th22 held low, from NULL
xa_th22_10_low a_th22_10_low level_a_th22_10_low hold_input third=1
xb_th22_10_low b_th22_10_low level_b_th22_10_low hold_input
xth22_10_low a_th22_10_low b_th22_10_low 0 0 vpwr vpwr y_th22_10_low yolt_th22_1
cy_th22_10_low y_th22_10_low 0 {load}

xa_th22_01_low a_th22_01_low level_a_th22_01_low hold_input
xb_th22_01_low b_th22_01_low level_b_th22_01_low hold_input third=1
xth22_01_low a_th22_01_low b_th22_01_low 0 0 vpwr vpwr y_th22_01_low yolt_th22_1
cy_th22_01_low y_th22_01_low 0 {load}

* th22 held high, from DATA
xa_th22_10_high a_th22_10_high level_a_th22_10_high hold_input first=1 second=1 third=1
xb_th22_10_high b_th22_10_high level_b_th22_10_high hold_input first=1 second=1
xth22_10_high a_th22_10_high b_th22_10_high 0 0 vpwr vpwr y_th22_10_high yolt_th22_1
cy_th22_10_high y_th22_10_high 0 {load}

xa_th22_01_high a_th22_01_high level_a_th22_01_high hold_input first=1 second=1
xb_th22_01_high b_th22_01_high level_b_th22_01_high hold_input first=1 second=1 third=1
xth22_01_high a_th22_01_high b_th22_01_high 0 0 vpwr vpwr y_th22_01_high yolt_th22_1
cy_th22_01_high y_th22_01_high 0 {load}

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
foreach held 10_low 01_low
  meas tran peak_$held max v(y_th22_$held) from=$&window_from to=$&window_to
  let flips = flips + (peak_$held gt mid)
  let excursion = larger(excursion, peak_$held)
  let counted = counted + (peak_$held eq peak_$held)
end
foreach held 10_high 01_high
  meas tran dip_$held min v(y_th22_$held) from=$&window_from to=$&window_to
  let flips = flips + (dip_$held lt mid)
  let excursion = larger(excursion, rail - dip_$held)
  let counted = counted + (dip_$held eq dip_$held)
end
if counted eq 4
  let excursion_mv = 1000 * excursion
  print flips excursion_mv
end

* input noise over the window, least and greatest rms of all inputs
let noise_least = 1
let noise_greatest = 0
let noise_counted = 0
foreach input a_th22_10_low b_th22_10_low a_th22_01_low b_th22_01_low a_th22_10_high b_th22_10_high a_th22_01_high b_th22_01_high
  let noise_$input = v($input) - v(level_$input)
  meas tran rms_$input rms noise_$input from=$&window_from to=$&window_to
  let noise_least = smaller(noise_least, rms_$input)
  let noise_greatest = larger(noise_greatest, rms_$input)
  let noise_counted = noise_counted + (rms_$input eq rms_$input)
end
if noise_counted eq 8
  let noise_least_mv = 1000 * noise_least
  let noise_greatest_mv = 1000 * noise_greatest
  print noise_least_mv noise_greatest_mv
end
.endc

.end
