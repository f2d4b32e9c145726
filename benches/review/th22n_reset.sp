* TH22N reset release from DATA with A high and B low, ss -40 C and tt 25 C at 0.5 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.option gmin=1e-15

.subckt th22n A B RST VGND VNB VPB VPWR Y

* goto data
XN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 Z A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* hold data
XN3 Z Y n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* goto null
XP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
XP2 Z A p1 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15

* hold null
XP3 Z Y p2 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
XP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
XP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15

* output inverter with reset
XP6 p3 RST VPWR VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
XP0 Y Z p3 VPB sky130_fd_pr__pfet_01v8 w=1.11 l=0.15
XN0 Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 Y RST VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends th22n

XGATE a b rst 0 0 vdd vdd y th22n
CY y 0 5f

VDD vdd 0 0.5
VA a 0 PULSE(0 0.5 10u 10n 10n 1 2)
VB b 0 PULSE(0 0.5 10u 10n 10n 200u 2)
VRST rst 0 PULSE(0 0.5 410u 10n 10n 1 2)

.control
set num_threads=1

foreach corner ss tt

* corner setup
* The combined library keeps every corner offset of these two devices behind
* corner_factor, so the ss section with corner_factor = 0 is the tt corner.
* We build the timing vectors in the const plot so every later transient sees them.
  setplot const
  strcmp not_tt $corner tt
  if $not_tt = 0
    alterparam corner_factor=0
    reset
    option temp=25
    let unit = 10e-9
  else
    option temp=-40
    let unit = 1e-6
  end

* stimulus times per corner
* We set DATA with A and B, then drop B and wait 200 units, so RST meets the
* state held by HOLD DATA rather than a gate still settling.
  let edge = 0.01 * unit
  let t_data = 10 * unit
  let t_hold = 200 * unit
  let t_reset = 410 * unit
  let settle = 300 * unit
  let t_step = 0.1 * unit
  let t_max = 0.05 * unit
  let t_stop = t_reset + settle
  alter @va[pulse] = [ 0 0.5 $&t_data $&edge $&edge 1 2 ]
  alter @vb[pulse] = [ 0 0.5 $&t_data $&edge $&edge $&t_hold 2 ]

* RST held high
  alter @vrst[pulse] = [ 0 0.5 $&t_reset $&edge $&edge 1 2 ]
  tran $&t_step $&t_stop 0 $&t_max
  meas tran y_before_{$corner} find v(y) at=$&t_reset
  meas tran z_before_{$corner} find v(xgate.z) at=$&t_reset
  meas tran assert_delay_{$corner} trig v(rst) val=0.25 rise=1 targ v(y) val=0.25 fall=1
  meas tran z_rise_{$corner} trig v(rst) val=0.25 rise=1 targ v(xgate.z) val=0.25 rise=1
  let assert = assert_delay_$corner
  set assert = $&assert

* short RST pulse, 1.5 times the assert delay
  setplot const
  let width = 1.5 * $assert
  let t_end = t_reset + width + settle
  alter @vrst[pulse] = [ 0 0.5 $&t_reset $&edge $&edge $&width 1 ]
  tran $&t_step $&t_end 0 $&t_max
  meas tran y_after_{$corner} find v(y) at=$&t_end
  meas tran z_after_{$corner} find v(xgate.z) at=$&t_end

* pulse width search
  set min_width = 0
  foreach factor 1 2 5 10 20 50
    setplot const
    let width = $factor * $assert
    let t_end = t_reset + width + settle
    alter @vrst[pulse] = [ 0 0.5 $&t_reset $&edge $&edge $&width 1 ]
    tran $&t_step $&t_end 0 $&t_max
    set tag = {$corner}_x$factor
    meas tran y_end_$tag find v(y) at=$&t_end
    if $min_width = 0
      if y_end_$tag < 0.25
        set min_width = $&const.width
      end
    end
  end
  setplot const
  let min_rst_width_us_{$corner} = $min_width / 1e-6
  print min_rst_width_us_{$corner}

end
.endc

.end
