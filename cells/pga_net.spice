* pga gain network, two tapped legs with kelvin tap switches

.subckt pga_net inp inn vcm out vip vim g8 vdd vss

* gain select inverters
xmi1 g8b g8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi2 g8b g8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3 g8i g8b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi4 g8i g8b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverting leg
* 18 units of about 12 kohm (w = 1, l = 36). A 218 kohm leg costs 4 % of gain 8 against the
* 1 kohm bridge arm and draws at most 2.3 uA, and the pga noise on the held charge stays at
* 0.25 to 0.31 LSB rms in .noise. Every unit is its own instance so that units mismatch.
xrm1 inn m1 vss sky130_fd_pr__res_high_po w=1 l=36
xrm2 m1 m2 vss sky130_fd_pr__res_high_po w=1 l=36
xrm3 m2 m3 vss sky130_fd_pr__res_high_po w=1 l=36
xrm4 m3 m4 vss sky130_fd_pr__res_high_po w=1 l=36
xrm5 m4 m5 vss sky130_fd_pr__res_high_po w=1 l=36
xrm6 m5 m6 vss sky130_fd_pr__res_high_po w=1 l=36
xrm7 m6 m7 vss sky130_fd_pr__res_high_po w=1 l=36
xrm8 m7 m8 vss sky130_fd_pr__res_high_po w=1 l=36
xrm9 m8 m9 vss sky130_fd_pr__res_high_po w=1 l=36
xrm10 m9 m10 vss sky130_fd_pr__res_high_po w=1 l=36
xrm11 m10 m11 vss sky130_fd_pr__res_high_po w=1 l=36
xrm12 m11 m12 vss sky130_fd_pr__res_high_po w=1 l=36
xrm13 m12 m13 vss sky130_fd_pr__res_high_po w=1 l=36
xrm14 m13 m14 vss sky130_fd_pr__res_high_po w=1 l=36
xrm15 m14 m15 vss sky130_fd_pr__res_high_po w=1 l=36
xrm16 m15 m16 vss sky130_fd_pr__res_high_po w=1 l=36
xrm17 m16 m17 vss sky130_fd_pr__res_high_po w=1 l=36
xrm18 m17 out vss sky130_fd_pr__res_high_po w=1 l=36

* non-inverting leg
xrp1 inp p1 vss sky130_fd_pr__res_high_po w=1 l=36
xrp2 p1 p2 vss sky130_fd_pr__res_high_po w=1 l=36
xrp3 p2 p3 vss sky130_fd_pr__res_high_po w=1 l=36
xrp4 p3 p4 vss sky130_fd_pr__res_high_po w=1 l=36
xrp5 p4 p5 vss sky130_fd_pr__res_high_po w=1 l=36
xrp6 p5 p6 vss sky130_fd_pr__res_high_po w=1 l=36
xrp7 p6 p7 vss sky130_fd_pr__res_high_po w=1 l=36
xrp8 p7 p8 vss sky130_fd_pr__res_high_po w=1 l=36
xrp9 p8 p9 vss sky130_fd_pr__res_high_po w=1 l=36
xrp10 p9 p10 vss sky130_fd_pr__res_high_po w=1 l=36
xrp11 p10 p11 vss sky130_fd_pr__res_high_po w=1 l=36
xrp12 p11 p12 vss sky130_fd_pr__res_high_po w=1 l=36
xrp13 p12 p13 vss sky130_fd_pr__res_high_po w=1 l=36
xrp14 p13 p14 vss sky130_fd_pr__res_high_po w=1 l=36
xrp15 p14 p15 vss sky130_fd_pr__res_high_po w=1 l=36
xrp16 p15 p16 vss sky130_fd_pr__res_high_po w=1 l=36
xrp17 p16 p17 vss sky130_fd_pr__res_high_po w=1 l=36
xrp18 p17 vcm vss sky130_fd_pr__res_high_po w=1 l=36

* tap switches
* unit 9 for gain 1, unit 2 for gain 8. They carry only the op-amp gate current, so minimum
* lvt gates serve
xsm1n vim g8b m9 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm1p vim g8i m9 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm8n vim g8i m2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm8p vim g8b m2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1n vip g8b p9 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1p vip g8i p9 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp8n vip g8i p2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp8p vip g8b p2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pga_net
