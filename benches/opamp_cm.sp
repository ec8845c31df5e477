Op-amp open-loop gain against input common mode
.param vdd=1.8
.include ../cells/opamp.spice
.include ../cells/pga_net.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vbridge bridge 0 0.9
ib vdd ibias 1u

* gain-8 network and 16 pF as the output load
rp bridge inp 1k
rn bridge inn 1k
xnet inp inn vcm out tapp tapm vdd vdd 0 pga_net
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4

* op-amp under test
vic ic 0 0.9
vid in_p ic dc 0 ac 1
xamp in_p in_m out ibias ok vdd 0 opamp

* ideal dc servo holds out at 0.9 V and is open at 10 Hz
vref ref 0 0.9
eerr err 0 out ref 1
rlp err lp 1g
clp lp 0 1
eservo in_m ic lp 0 1

.control
set num_threads=1
save v(out)
let levels = vector(9) * 0.05 + 0.7
let gains = vector(9)
let k = 0
while k < 9
  alter vic dc = levels[k]
  ac lin 1 10 10
  let gdb = db(v(out))
  let gains[k] = gdb
  let k = k + 1
end
let gain_min_db = vecmin(gains)
let gain_0v9_db = gains[4]
print levels gains
print gain_min_db gain_0v9_db
.endc
.end
