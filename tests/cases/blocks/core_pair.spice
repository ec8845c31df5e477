* core, extracted by Magic
.subckt core vin vdac ph0 ph1 ph2 clkc cmp vdd vss
X17 dip vs tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.0875 pd=7.79 as=2.175 ps=15.58 w=7.5 l=1
X24 dim vdac tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=1
X54 tail vdac dim vss sky130_fd_pr__nfet_01v8_lvt ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=1
X61 tail vs dip vss sky130_fd_pr__nfet_01v8_lvt ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=1
X35 top1 ph1n vs vss sky130_fd_pr__nfet_01v8_lvt ad=1.0875 pd=8.08 as=0.54375 ps=4.04 w=3.75 l=0.15
X20 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
Cw217 dip vs 3.70159e-15
.ends

.subckt other a b
X1 dip vs tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends
