probe
xr1 a 0 0 sky130_fd_pr__res_high_po w=25 l=0.5
v1 a 0 1
.control
op
let r = 1/(-i(v1))
echo "runit_ohm = $&r"
.endc
.end
