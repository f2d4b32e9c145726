* TH22 and TH23 in every hold state, entered from NULL and from DATA, with 18 mV Gaussian noise on each input, at 0.5 V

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

* A failed measure leaves its window uncounted, and a figure is printed only once every window behind it counted.
* th22 windows
let th22_flips = 0
let th22_excursion = 0
let th22_counted = 0
foreach held 10_low 01_low
  meas tran th22_peak_$held max v(y_th22_$held) from=$&window_from to=$&window_to
  let th22_flips = th22_flips + (th22_peak_$held gt mid)
  let th22_excursion = larger(th22_excursion, th22_peak_$held)
  let th22_counted = th22_counted + (th22_peak_$held eq th22_peak_$held)
end
foreach held 10_high 01_high
  meas tran th22_dip_$held min v(y_th22_$held) from=$&window_from to=$&window_to
  let th22_flips = th22_flips + (th22_dip_$held lt mid)
  let th22_excursion = larger(th22_excursion, rail - th22_dip_$held)
  let th22_counted = th22_counted + (th22_dip_$held eq th22_dip_$held)
end
if th22_counted eq 4
  let th22_excursion_mv = 1000 * th22_excursion
  print th22_flips th22_excursion_mv
end

* th23 windows
let th23_flips = 0
let th23_excursion = 0
let th23_counted = 0
foreach held 100_low 010_low 001_low
  meas tran th23_peak_$held max v(y_th23_$held) from=$&window_from to=$&window_to
  let th23_flips = th23_flips + (th23_peak_$held gt mid)
  let th23_excursion = larger(th23_excursion, th23_peak_$held)
  let th23_counted = th23_counted + (th23_peak_$held eq th23_peak_$held)
end
foreach held 001_high 100_high 010_high
  meas tran th23_dip_$held min v(y_th23_$held) from=$&window_from to=$&window_to
  let th23_flips = th23_flips + (th23_dip_$held lt mid)
  let th23_excursion = larger(th23_excursion, rail - th23_dip_$held)
  let th23_counted = th23_counted + (th23_dip_$held eq th23_dip_$held)
end
if th23_counted eq 6
  let th23_excursion_mv = 1000 * th23_excursion
  print th23_flips th23_excursion_mv
end

* input noise over the window, least and greatest rms of all inputs
let noise_least = 1
let noise_greatest = 0
let noise_counted = 0
foreach input a_th22_10_low b_th22_10_low a_th22_01_low b_th22_01_low a_th22_10_high b_th22_10_high a_th22_01_high b_th22_01_high a_th23_100_low b_th23_100_low c_th23_100_low a_th23_010_low b_th23_010_low c_th23_010_low a_th23_001_low b_th23_001_low c_th23_001_low a_th23_001_high b_th23_001_high c_th23_001_high a_th23_100_high b_th23_100_high c_th23_100_high a_th23_010_high b_th23_010_high c_th23_010_high
  let noise_$input = v($input) - v(level_$input)
  meas tran rms_$input rms noise_$input from=$&window_from to=$&window_to
  let noise_least = smaller(noise_least, rms_$input)
  let noise_greatest = larger(noise_greatest, rms_$input)
  let noise_counted = noise_counted + (rms_$input eq rms_$input)
end
if noise_counted eq 26
  let noise_least_mv = 1000 * noise_least
  let noise_greatest_mv = 1000 * noise_greatest
  print noise_least_mv noise_greatest_mv
end
.endc

.end
