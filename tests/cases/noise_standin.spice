* Behavioural stand-ins of TH22 and TH23 for tests of the noise benches' figures

* The state node s integrates toward DATA or NULL and holds in between. Y departs from the rail that s holds by
* depart_a, depart_b and depart_c volts for each input that is high, so every hold window has a known excursion.
.param depart_a=0 depart_b=0 depart_c=0

.subckt yolt_th22_1 A B VGND VNB VPB VPWR Y
bstate 0 s i = 1u * ((v(a) > 0.25 && v(b) > 0.25) ? (0.5 - v(s)) : ((v(a) < 0.25 && v(b) < 0.25) ? -v(s) : 0))
cstate s 0 1p
bout y 0 v = v(s) + (1 - 4 * v(s)) * ((v(a) > 0.25) * depart_a + (v(b) > 0.25) * depart_b)
.ends

.subckt yolt_th23_1 A B C VGND VNB VPB VPWR Y
bstate 0 s i = 1u * (((v(a) > 0.25) + (v(b) > 0.25) + (v(c) > 0.25) > 1.5) ? (0.5 - v(s))
+ : ((v(a) < 0.25 && v(b) < 0.25 && v(c) < 0.25) ? -v(s) : 0))
cstate s 0 1p
bout y 0 v = v(s) + (1 - 4 * v(s)) * ((v(a) > 0.25) * depart_a + (v(b) > 0.25) * depart_b + (v(c) > 0.25) * depart_c)
.ends
