* two-stage miller op-amp of the pga

.subckt opamp in_p in_m out ibias bias_ok vdd vss

* bias mirror
* 2 um fingers at l = 4 throughout, so the tail takes 6 uA and the sink 24 uA
xm8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=3.48 as=3.48 pd=13.74 ps=13.74

* input pair and mirror load
* weak inversion at 3 uA a side, gm about 68 uS, area for flicker noise
xm1 d1 in_m tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=3 ad=8.7 as=8.7 pd=30.87 ps=30.87
xm2 x1 in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=3 ad=8.7 as=8.7 pd=30.87 ps=30.87
* lvt load keeps d1 and x1 at 0.9 V or more at ss_cold, so the pair stays saturated up to 1.1 V in
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 x1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output stage
* eight times the load device for eight times its current, so no systematic offset
xm6 out x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=23.2 as=23.2 pd=82.32 ps=82.32
* 24 uA sinks the feedback leg and pulls 16 pF down by 1 V in under 1 us
xm7 out ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=24 ad=13.92 as=13.92 pd=54.96 ps=54.96
* about 4 pf on the output holds it while the half switches open at sampling. Without it the loop's output
* impedance at their edge sent more of their charge onto c1 and c2, and the held value bowed by 0.57 lsb at ff_hot
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* compensation
* rz of about 18 kohm puts the zero in the left half plane near the output pole, which
* buys the phase margin lost to the input capacitance against the 55 kohm gain-1 tap
xrz x1 cz vss sky130_fd_pr__res_high_po w=1 l=55
* cc about 4.3 pF
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=46 l=46

* bias-present detector
* a 2 uA copy of the bias against a pull-up of 0.4 uA to 0.7 uA
xm9 det ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=4.58 ps=4.58
* two devices in series, because one pfet_01v8 at l = 20 stops ngspice at ss_cold (pclm < 0)
xm10 det vss pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11 pu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 bias_ok det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm13 bias_ok det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends opamp
