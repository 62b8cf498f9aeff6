SUIL whole-circuit function at power-up and after a code step
.include circuit/suil_lna.sp
.include benches/mixer.sp

* Window and step times, written out again in the measures below
.param ten=1.20u ton1=3.10u ton2=5.30u tstep=3.30u twin=30n amp=31.7m

* Amplifier, reference and supply
* The supplies ramp up over 20 ns from zero, and the run starts from that state (uic). Started
* from the operating point with en low, the first time steps stalled with 'timestep too small'
* at one corner or another on the extracted netlists.
Xlna rfin rfout iref en code0 code1 code2 code3 code4 vdd 0 suil_lna
Vdd vdd 0 pwl(0 0 20n {vdd})
Iref 0 iref 50u

* Pins through kit buffers with real edges
* Enable rises at 1.2 us (ten) with the code at 31, then every bit falls at tstep. The buffers
* have their own supply so that the amplifier's supply current with en low is read alone.
Vpins vpins 0 pwl(0 0 20n {vdd})
Ven_in en_in 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Vcode_in code_in 0 pwl(0 0 20n {vdd} {tstep} {vdd} {tstep+100p} 0)
Xbuf_en en en_in vpins 0 sg13g2_buf_1
Xbuf0 code0 code_in vpins 0 sg13g2_buf_1
Xbuf1 code1 code_in vpins 0 sg13g2_buf_1
Xbuf2 code2 code_in vpins 0 sg13g2_buf_1
Xbuf3 code3 code_in vpins 0 sg13g2_buf_1
Xbuf4 code4 code_in vpins 0 sg13g2_buf_1

* Gated 2.44 GHz tone behind 50 ohm
* The tone is on only in two short windows, so power-up and the code step run with large steps.
Vgate gate 0 pwl(0 0 {ton1} 0 {ton1+1n} 1 {ton1+twin} 1 {ton1+twin+1n} 0 {ton2} 0 {ton2+1n} 1 {ton2+twin} 1 {ton2+twin+1n} 0)
Bemf emf 0 v = {amp}*v(gate)*sin(2*pi*2.44e9*time)
Rsrc emf rfin 50
Xmixer rfout 0 suil_mixer_load

* Saturation sense copies
* Each is one finger of the device it watches, driven by its terminal voltages, so its vdss is
* that device's saturation voltage. The drawn cells keep their net names but not their device
* names, so the devices themselves cannot be probed once extracted.
Esm1_d sm1_d 0 xlna.x 0 1
Esm1_g sm1_g 0 xlna.gm 0 1
Esm1_s sm1_s 0 xlna.s 0 1
XSm1 sm1_d sm1_g sm1_s 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
Esm2_d sm2_d 0 xlna.d 0 1
Esm2_g sm2_g 0 xlna.vbc 0 1
Esm2_s sm2_s 0 xlna.x 0 1
XSm2 sm2_d sm2_g sm2_s 0 sg13_lv_nmos w=10u l=0.13u ng=1
Esfeed_d sfeed_d 0 xlna.vbm 0 1
Espbias spbias 0 xlna.xmirror.pbias 0 1
XSfeed sfeed_d spbias vdd vdd sg13_lv_pmos w=48u l=1u ng=1
Estop_d stop_d 0 xlna.vtop 0 1
XStop stop_d spbias vdd vdd sg13_lv_pmos w=48u l=1u ng=1

.option method=gear reltol=1e-4
.save v(rfout) v(emf) v(xlna.vaux) v(xlna.vtop) v(xlna.xdac.tap30) i(Vdd)
.save @n.xsm1.nsg13_lv_nmos[vds] @n.xsm1.nsg13_lv_nmos[vdss]
.save @n.xsm2.nsg13_lv_nmos[vds] @n.xsm2.nsg13_lv_nmos[vdss]
.save @n.xsfeed.nsg13_lv_pmos[vds] @n.xsfeed.nsg13_lv_pmos[vdss]
.save @n.xstop.nsg13_lv_pmos[vds] @n.xstop.nsg13_lv_pmos[vdss]
.tran 10p 5.34u 0 20n uic

.control
run

* Gain over 49 periods at the end of each window
meas tran out1_rms rms v(rfout) from=3.10992u to=3.13u
meas tran out1_avg avg v(rfout) from=3.10992u to=3.13u
meas tran emf1_rms rms v(emf) from=3.10992u to=3.13u
meas tran out2_rms rms v(rfout) from=5.30992u to=5.33u
meas tran out2_avg avg v(rfout) from=5.30992u to=5.33u
meas tran emf2_rms rms v(emf) from=5.30992u to=5.33u

* Settling after enable and after the largest code step
* Settling error in half steps, against tap 31 and then against vss
* It is formed here rather than in the netlist, because before enable the step is near zero.
let step = abs(v(xlna.vtop) - v(xlna.xdac.tap30)) + 1u
let err_up = abs(v(xlna.vaux) - v(xlna.vtop)) / step * 2
let err_down = abs(v(xlna.vaux)) / step * 2
meas tran t_up when err_up=1 fall=last from=1.20u to=3.10u
meas tran t_down when err_down=1 fall=last from=3.30u to=5.30u

* Error left at the end of each interval
meas tran final_error_up find err_up at=3.10u
meas tran final_error_down find err_down at=5.30u

* Supply current with en low, before enable
* The current is still falling after the ramp (0.34 uA at 150 ns and 0.05 uA at 1 us, at tt), so
* en is held low until 1.2 us and the current is read over the 195 ns before it rises. The steps
* are long there, and avg needs more points than it gets, so the current is integrated.
let supply_ua = -i(Vdd)*1e6
meas tran supply_off_charge integ supply_ua from=1.00u to=1.195u

* Least headroom of M1, M2 and the mirror outputs that carry current while the tone is on
let head_m1 = @n.xsm1.nsg13_lv_nmos[vds] - @n.xsm1.nsg13_lv_nmos[vdss]
let head_m2 = @n.xsm2.nsg13_lv_nmos[vds] - @n.xsm2.nsg13_lv_nmos[vdss]
let head_feed = abs(@n.xsfeed.nsg13_lv_pmos[vds]) - abs(@n.xsfeed.nsg13_lv_pmos[vdss])
let head_top = abs(@n.xstop.nsg13_lv_pmos[vds]) - abs(@n.xstop.nsg13_lv_pmos[vdss])
meas tran head1_m1 min head_m1 from=3.10u to=3.13u
meas tran head1_m2 min head_m2 from=3.10u to=3.13u
meas tran head2_m1 min head_m1 from=5.30u to=5.33u
meas tran head2_m2 min head_m2 from=5.30u to=5.33u
meas tran head_feed_min min head_feed from=3.10u to=3.13u
meas tran head_top_min min head_top from=3.10u to=3.13u

* Remove the rectified offset from each output
let gain_powerup_db = db(sqrt(out1_rms*out1_rms - out1_avg*out1_avg)/emf1_rms)
let gain_step_db = db(sqrt(out2_rms*out2_rms - out2_avg*out2_avg)/emf2_rms)
let gain_db = (gain_powerup_db + gain_step_db - abs(gain_powerup_db - gain_step_db))/2

* Take the slower settling, the larger final error and the least headroom
let settle_up = t_up - 1.20e-6
let settle_down = t_down - 3.30e-6
let settle_ns = (settle_up + settle_down + abs(settle_up - settle_down))/2*1e9
let final_error = (final_error_up + final_error_down + abs(final_error_up - final_error_down))/2
let settle_error_lsb = final_error/2
let head1 = (head1_m1 + head1_m2 - abs(head1_m1 - head1_m2))/2
let head2 = (head2_m1 + head2_m2 - abs(head2_m1 - head2_m2))/2
let head_rf = (head1 + head2 - abs(head1 - head2))/2
let head_bias = (head_feed_min + head_top_min - abs(head_feed_min - head_top_min))/2
let headroom_mv = (head_rf + head_bias - abs(head_rf - head_bias))/2*1e3
let supply_off_ua = supply_off_charge/195e-9
print gain_powerup_db gain_step_db gain_db settle_ns settle_error_lsb headroom_mv supply_off_ua
.endc
.end
