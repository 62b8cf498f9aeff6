SUIL aux bias block check at codes 15 to 17
.include circuit/suil_mirror.sp
.include circuit/suil_dac.sp
.include circuit/suil_rf.sp
.option method=gear reltol=1e-4

* Supplies, reference and enable
Vdd vdd 0 {vdd}
Iref 0 iref 50u
Ven bias_en 0 {vdd}
Venb bias_en_b 0 0
XMIR iref vbm vbc vtop vbase bias_en bias_en_b vdd 0 suil_mirror
Cvbc vbc 0 20p

* Tree at code 16, stepped below
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 {vdd}
Vselb0 selb0 0 {vdd}
Vselb1 selb1 0 {vdd}
Vselb2 selb2 0 {vdd}
Vselb3 selb3 0 {vdd}
Vselb4 selb4 0 0
XDAC vtop vbase sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vaux vdd 0 suil_dac

* Core with M1 off, so the drain current is MA's alone
XRaux vaux ga 0 rppd w=1u l=93u b=0
Vdrain d 0 {vdd}
Xcore d 0 ga vbc 0 x 0 suil_rf

.control
set num_threads=1

* Read MA's current at codes 16, 15 and 17
* Each op makes a plot of its own, so the readings are kept as variables.
op
let aux16 = -i(Vdrain)
set aux16 = "$&aux16"
let supply = v(vdd)
set supply_level = "$&supply"
alter Vsel0 dc = $supply_level
alter Vselb0 dc = 0
alter Vsel1 dc = $supply_level
alter Vselb1 dc = 0
alter Vsel2 dc = $supply_level
alter Vselb2 dc = 0
alter Vsel3 dc = $supply_level
alter Vselb3 dc = 0
alter Vsel4 dc = 0
alter Vselb4 dc = $supply_level
op
let aux15 = -i(Vdrain)
set aux15 = "$&aux15"
alter Vsel0 dc = 0
alter Vselb0 dc = $supply_level
alter Vsel1 dc = 0
alter Vselb1 dc = $supply_level
alter Vsel2 dc = 0
alter Vselb2 dc = $supply_level
alter Vsel3 dc = 0
alter Vselb3 dc = $supply_level
alter Vsel4 dc = $supply_level
alter Vselb4 dc = 0
alter Vsel0 dc = $supply_level
alter Vselb0 dc = 0
op
let aux17 = -i(Vdrain)
set aux17 = "$&aux17"
let step_mv = (v(vtop) - v(vbase)) / 31 * 1e3
let ma_current_ua = $aux16 * 1e6
let code_ratio = sqrt($aux17 / $aux15)
print ma_current_ua code_ratio step_mv
.endc
.end
