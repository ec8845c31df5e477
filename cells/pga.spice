* pga, gain network around the op-amp

.subckt pga inp inn vcm out g8 ibias bias_ok vdd vss
xnet inp inn vcm out vip vim g8 vdd vss pga_net
xamp vip vim out ibias bias_ok vdd vss opamp
.ends pga
