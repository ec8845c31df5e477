phase generator delays over one frame, loaded by the core
.param vdd=1.8
.include ../cells/phase.spice
.include ../cells/core.spice

vsp vddp 0 {vdd}
vsc vddc 0 {vdd}
vhalf half 0 {vdd/2}

* frame: six track cycles, then ten bit cycles of 2.5 us
vtrk trk 0 pulse(0 {vdd} -5n 5n 5n 14.995u 40u)
vreq cmpreq 0 pulse(0 {vdd} 16.25u 5n 5n 1.245u 2.5u 0 10)

xphase trk cmpreq ph0 ph1 ph2 clkc vddp 0 phase

* core with its channel loads
vsrc src 0 0.9
rsrc src vin 1k
vdsrc dsrc 0 0.9
rdac dsrc vdac 7k
xcdac vdac 0 sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
xcore vin vdac ph0 ph1 ph2 clkc cmp vddc 0 core

.save v(half) v(ph0) v(ph1) v(ph2) v(clkc) i(vsp) i(vsc)
.option method=gear
.tran 2n 40u

* sampling edge
.meas tran ph1_fall when v(ph1)=v(half) fall=1
.meas tran ph2_fall when v(ph2)=v(half) fall=1
.meas tran ph0_fall when v(ph0)=v(half) fall=1

* first and last bit cycles
.meas tran ph2_rise1 when v(ph2)=v(half) rise=1
.meas tran ph1_rise1 when v(ph1)=v(half) rise=1
.meas tran clk_rise1 when v(clkc)=v(half) rise=1
.meas tran clk_fall1 when v(clkc)=v(half) fall=1
.meas tran ph1_fall1 when v(ph1)=v(half) fall=2
.meas tran ph2_rise10 when v(ph2)=v(half) rise=10
.meas tran ph1_rise10 when v(ph1)=v(half) rise=10
.meas tran clk_rise10 when v(clkc)=v(half) rise=10

.meas tran delta0_ns param='(ph0_fall - ph1_fall)*1e9'
.meas tran skew12_ns param='(ph2_fall - ph1_fall)*1e9'
.meas tran delta1_ns param='(ph1_rise1 - ph2_rise1)*1e9'
.meas tran delta2_ns param='(clk_rise1 - ph1_rise1)*1e9'
.meas tran reset_lead_ns param='(ph1_fall1 - clk_fall1)*1e9'
.meas tran delta1_last_ns param='(ph1_rise10 - ph2_rise10)*1e9'
.meas tran delta2_last_ns param='(clk_rise10 - ph1_rise10)*1e9'
.meas tran delay_min_ns param='min(min(delta0_ns, delta1_ns), min(min(delta2_ns, delta1_last_ns), delta2_last_ns))'
.meas tran delay_max_ns param='max(max(delta0_ns, delta1_ns), max(max(delta2_ns, delta1_last_ns), delta2_last_ns))'

* power over the frame
.meas tran phase_current avg i(vsp) from=0 to=40u
.meas tran core_current avg i(vsc) from=0 to=40u
.meas tran phase_uw param='-phase_current*vdd*1e6'
.meas tran core_uw param='-core_current*vdd*1e6'

.end
