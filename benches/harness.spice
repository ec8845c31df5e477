* bench around one coquina channel, less the bridge

.param range_select=0 bias_current=1u

* sources of the bench
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vrefp vrefp 0 1.4
vrefn vrefn 0 0.4
ibias vdd ibias {bias_current}

* 400 khz clock through a kit inverter, first rising edge at 0.25 us
* the inverter has a supply of its own, so the channel's power leaves it out
vclockdd clockdd 0 {vdd}
vclock clock_n 0 pulse({vdd} 0 0.25u 2n 2n 1.248u 2.5u)
xclock clock_n 0 0 clockdd clockdd clk sky130_fd_sc_hd__inv_1

* rst_n held over two rising edges, so range has passed its synchroniser
* before g8 stops following it; the first frame is published at 47.75 us
vreset rst_n 0 pwl(0 0 3u 0 3.002u {vdd})
vrange range 0 {range_select*vdd}

xdut inp inn range clk rst_n vcm vrefp vrefn ibias
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 code_range valid vdd 0 coquina
