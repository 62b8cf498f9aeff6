SUIL RF core block check, gm and the DC third-order null
.include circuit/suil_rf.sp
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* Core at the main bias, drain at vdd less 0.3 V
Xrf d gm ga vbc s x 0 suil_rf
Vdrain d 0 {vdd-0.3}
Vcascode vbc 0 {vdd-0.01}
Vsource s 0 0
Vaux ga 0 0

* Main gate from a replica of one M1 unit at 208 uA
Iref 0 vbm 208u
XMreplica vbm vbm 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
Vgate gm vbm 0

.control
set num_threads=1

* Take gm with the aux device off
dc Vgate -2m 2m 1m
let drain_current = -i(Vdrain)
let gm_ms = (drain_current[4] - drain_current[0]) / 4m * 1e3
let m1_current_ma = drain_current[2] * 1e3
print gm_ms m1_current_ma

* Sweep the source node at each aux gate voltage for the third-order fit
dc Vsource -20m 20m 1m Vaux 0 0.48 5m
write core_check_null.raw i(Vdrain)
.endc
.end
