on-resistance and off-leakage of the core switches
.param vdd=1.8
.param level=0.9 across=0.1
.include ../cells/core.spice

* the private switch cells of the core, gates at the rails as the local inverters drive them
vsup vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* on-resistance: 10 ua through each switch
vlevel lev 0 {level}
ion0 0 a0 10u
xsample0 a0 lev on off vdd 0 core_sample
ionh 0 ah 10u
xhalf ah lev on off vdd 0 core_half

* leakage: sampling switch off with vin 0.1 v above or below the held side, both inside the 0.4 v to 1.4 v range
vhold hold 0 {level}
vplus inp hold {across}
vminus hold inm {across}
vmeasp hold heldp 0
vmeasm hold heldm 0
xleakp inp heldp off on vdd 0 core_sample
xleakm inm heldm off on vdd 0 core_sample

.control
set num_threads=1
dc vlevel 0.4 1.4 0.02 
let r0 = (v(a0) - v(lev))/10e-6
let rh = (v(ah) - v(lev))/10e-6
let ron_kohm = max(vecmax(r0), vecmax(rh))/1e3
let ron_sample_kohm = vecmax(r0)/1e3
let ron_half_kohm = vecmax(rh)/1e3
print ron_kohm ron_sample_kohm ron_half_kohm
dc vhold 0.4 1.4 0.02
let above = abs(i(vmeasp)[0,45])
let below = abs(i(vmeasm)[5,50])
let leak_pa = max(vecmax(above), vecmax(below))*1e12
print leak_pa
.endc
.end
