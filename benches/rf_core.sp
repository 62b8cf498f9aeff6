SUIL RF core gm and M1 current from a DC sweep of the main gate
.include circuit/suil_rf.sp

* Core with the aux device off
Xrf d gm ga vbc s x 0 suil_rf
Vdrain d 0 {vdd-0.3}
Vcascode vbc 0 {vdd-0.01}
Vsource s 0 0
Vaux ga 0 0

* Main gate from a replica of one M1 unit
* 208 uA is 5 mA divided by 24, the ratio of M1 to the replica. The bench holds it
* fixed, so the figures follow the core and the corner but not the mirror.
Iref 0 vbm 208u
XMreplica vbm vbm 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
Vgate gm vbm 0

.control
set num_threads=1

* Sweep the gate 2 mV either side of the replica's voltage
dc Vgate -2m 2m 1m
let drain_current = -i(Vdrain)

* Print gm in mS and M1's current in mA
* Points 0, 2 and 4 of the sweep are -2, 0 and +2 mV.
let gm_ms = (drain_current[4] - drain_current[0]) / 4m * 1e3
let m1_current_ma = drain_current[2] * 1e3
print gm_ms m1_current_ma
.endc

.end
