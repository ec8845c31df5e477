.subckt phase_inv in out vdd vss wn=0.42 wp=0.84 len=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={len} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={len} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_inv

.subckt phase_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends phase_nand2

.subckt phase_nand3 a b c y vdd vss
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends phase_nand3

.subckt phase_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends phase_nor2

* about 180 kohm and 1 pf give 100 ns to 190 ns over the corners, and the long-channel inverter limits crowbar current on the slow edge
.subckt phase_delay in out vdd vss
xr in node vss sky130_fd_pr__res_high_po w=0.35 l=180
xc node vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xi node out vdd vss phase_inv wn=0.42 wp=1.2 len=1
.ends phase_delay

.subckt phase trk cmpreq ph0 ph1 ph2 clkc vdd vss

* input inverters
xit trk trkb vdd vss phase_inv
xir cmpreq reqb vdd vss phase_inv
xbt trkb trkbuf vdd vss phase_inv
xbr reqb req vdd vss phase_inv

* delay stages
xd0 trkbuf late0b vdd vss phase_delay
xd1 req late1b vdd vss phase_delay
xl1 late1b late1 vdd vss phase_inv
xd2 late1 late2b vdd vss phase_delay

* ph1 and ph2 open together one delay after clkc falls, so the comparator reset lands on all 16 pf
xo0 trkb late0b ph0 vdd vss phase_nand2
xo1 trkb late1b ph1 vdd vss phase_nand2
xo2 trkb reqb late1b ph2 vdd vss phase_nand3
xoc reqb late2b clkc vdd vss phase_nor2

.ends phase
