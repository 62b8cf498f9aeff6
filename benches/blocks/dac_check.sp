SUIL DAC block check

.include circuit/suil_dac.sp
* Keep gear and reltol=1e-4, because with the default tolerances the weak-inversion tail
* at ss and -40 C appears to settle in half the time.
.option method=gear reltol=1e-4

* Add supply, the two aux replicas at the string's ends, and load
Vdd vdd 0 {vdd}
Ibase 0 vbase 4u
XMbase vbase vbase 0 0 sg13_lv_nmos w=400u l=0.13u ng=80
Itop 0 vtop 46u
XMtop vtop vtop 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
Cload vaux 0 1p

XDAC vtop vbase sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vaux vdd 0 suil_dac

* Count codes 0 to 31 at 2 us each, then step 31 to 0 at 64 us and 0 to 31 at 68 us
Vsel0 sel0 0 PWL(
+ 0 0 2u 0 2.0001u {vdd} 4u {vdd} 4.0001u 0 6u 0 6.0001u {vdd} 8u {vdd} 8.0001u 0 10u 0
+ 10.0001u {vdd} 12u {vdd} 12.0001u 0 14u 0 14.0001u {vdd} 16u {vdd} 16.0001u 0 18u 0
+ 18.0001u {vdd} 20u {vdd} 20.0001u 0 22u 0 22.0001u {vdd} 24u {vdd} 24.0001u 0 26u 0
+ 26.0001u {vdd} 28u {vdd} 28.0001u 0 30u 0 30.0001u {vdd} 32u {vdd} 32.0001u 0 34u 0
+ 34.0001u {vdd} 36u {vdd} 36.0001u 0 38u 0 38.0001u {vdd} 40u {vdd} 40.0001u 0 42u 0
+ 42.0001u {vdd} 44u {vdd} 44.0001u 0 46u 0 46.0001u {vdd} 48u {vdd} 48.0001u 0 50u 0
+ 50.0001u {vdd} 52u {vdd} 52.0001u 0 54u 0 54.0001u {vdd} 56u {vdd} 56.0001u 0 58u 0
+ 58.0001u {vdd} 60u {vdd} 60.0001u 0 62u 0 62.0001u {vdd} 64u {vdd} 64.0001u 0 68u 0
+ 68.0001u {vdd})
Vsel1 sel1 0 PWL(
+ 0 0 4u 0 4.0001u {vdd} 8u {vdd} 8.0001u 0 12u 0 12.0001u {vdd} 16u {vdd} 16.0001u 0
+ 20u 0 20.0001u {vdd} 24u {vdd} 24.0001u 0 28u 0 28.0001u {vdd} 32u {vdd} 32.0001u 0
+ 36u 0 36.0001u {vdd} 40u {vdd} 40.0001u 0 44u 0 44.0001u {vdd} 48u {vdd} 48.0001u 0
+ 52u 0 52.0001u {vdd} 56u {vdd} 56.0001u 0 60u 0 60.0001u {vdd} 64u {vdd} 64.0001u 0
+ 68u 0 68.0001u {vdd})
Vsel2 sel2 0 PWL(
+ 0 0 8u 0 8.0001u {vdd} 16u {vdd} 16.0001u 0 24u 0 24.0001u {vdd} 32u {vdd} 32.0001u 0
+ 40u 0 40.0001u {vdd} 48u {vdd} 48.0001u 0 56u 0 56.0001u {vdd} 64u {vdd} 64.0001u 0
+ 68u 0 68.0001u {vdd})
Vsel3 sel3 0 PWL(
+ 0 0 16u 0 16.0001u {vdd} 32u {vdd} 32.0001u 0 48u 0 48.0001u {vdd} 64u {vdd} 64.0001u 0
+ 68u 0 68.0001u {vdd})
Vsel4 sel4 0 PWL(
+ 0 0 32u 0 32.0001u {vdd} 64u {vdd} 64.0001u 0 68u 0 68.0001u {vdd})
Vselb0 selb0 0 PWL(
+ 0 {vdd} 2u {vdd} 2.0001u 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd}
+ 10u {vdd} 10.0001u 0 12u 0 12.0001u {vdd} 14u {vdd} 14.0001u 0 16u 0 16.0001u {vdd}
+ 18u {vdd} 18.0001u 0 20u 0 20.0001u {vdd} 22u {vdd} 22.0001u 0 24u 0 24.0001u {vdd}
+ 26u {vdd} 26.0001u 0 28u 0 28.0001u {vdd} 30u {vdd} 30.0001u 0 32u 0 32.0001u {vdd}
+ 34u {vdd} 34.0001u 0 36u 0 36.0001u {vdd} 38u {vdd} 38.0001u 0 40u 0 40.0001u {vdd}
+ 42u {vdd} 42.0001u 0 44u 0 44.0001u {vdd} 46u {vdd} 46.0001u 0 48u 0 48.0001u {vdd}
+ 50u {vdd} 50.0001u 0 52u 0 52.0001u {vdd} 54u {vdd} 54.0001u 0 56u 0 56.0001u {vdd}
+ 58u {vdd} 58.0001u 0 60u 0 60.0001u {vdd} 62u {vdd} 62.0001u 0 64u 0 64.0001u {vdd}
+ 68u {vdd} 68.0001u 0)
Vselb1 selb1 0 PWL(
+ 0 {vdd} 4u {vdd} 4.0001u 0 8u 0 8.0001u {vdd} 12u {vdd} 12.0001u 0 16u 0 16.0001u {vdd}
+ 20u {vdd} 20.0001u 0 24u 0 24.0001u {vdd} 28u {vdd} 28.0001u 0 32u 0 32.0001u {vdd}
+ 36u {vdd} 36.0001u 0 40u 0 40.0001u {vdd} 44u {vdd} 44.0001u 0 48u 0 48.0001u {vdd}
+ 52u {vdd} 52.0001u 0 56u 0 56.0001u {vdd} 60u {vdd} 60.0001u 0 64u 0 64.0001u {vdd}
+ 68u {vdd} 68.0001u 0)
Vselb2 selb2 0 PWL(
+ 0 {vdd} 8u {vdd} 8.0001u 0 16u 0 16.0001u {vdd} 24u {vdd} 24.0001u 0 32u 0
+ 32.0001u {vdd} 40u {vdd} 40.0001u 0 48u 0 48.0001u {vdd} 56u {vdd} 56.0001u 0 64u 0
+ 64.0001u {vdd} 68u {vdd} 68.0001u 0)
Vselb3 selb3 0 PWL(
+ 0 {vdd} 16u {vdd} 16.0001u 0 32u 0 32.0001u {vdd} 48u {vdd} 48.0001u 0 64u 0
+ 64.0001u {vdd} 68u {vdd} 68.0001u 0)
Vselb4 selb4 0 PWL(
+ 0 {vdd} 32u {vdd} 32.0001u 0 64u 0 64.0001u {vdd} 68u {vdd} 68.0001u 0)

* Scale settling error to half steps
* vaux has no DC load, so it ends exactly at vss for code 0 and at vtop for code 31.
Berrdown errdown 0 V=abs(v(vaux))*62/(v(vtop)-v(vbase))
Berrup errup 0 V=abs(v(vaux)-v(vtop))*62/(v(vtop)-v(vbase))

* Run counting and full-scale steps
.tran 10n 72u

* Sample the output at the end of each code
.meas tran vcode0 FIND v(vaux) AT=1.98u
.meas tran vcode1 FIND v(vaux) AT=3.98u
.meas tran vcode2 FIND v(vaux) AT=5.98u
.meas tran vcode3 FIND v(vaux) AT=7.98u
.meas tran vcode4 FIND v(vaux) AT=9.98u
.meas tran vcode5 FIND v(vaux) AT=11.98u
.meas tran vcode6 FIND v(vaux) AT=13.98u
.meas tran vcode7 FIND v(vaux) AT=15.98u
.meas tran vcode8 FIND v(vaux) AT=17.98u
.meas tran vcode9 FIND v(vaux) AT=19.98u
.meas tran vcode10 FIND v(vaux) AT=21.98u
.meas tran vcode11 FIND v(vaux) AT=23.98u
.meas tran vcode12 FIND v(vaux) AT=25.98u
.meas tran vcode13 FIND v(vaux) AT=27.98u
.meas tran vcode14 FIND v(vaux) AT=29.98u
.meas tran vcode15 FIND v(vaux) AT=31.98u
.meas tran vcode16 FIND v(vaux) AT=33.98u
.meas tran vcode17 FIND v(vaux) AT=35.98u
.meas tran vcode18 FIND v(vaux) AT=37.98u
.meas tran vcode19 FIND v(vaux) AT=39.98u
.meas tran vcode20 FIND v(vaux) AT=41.98u
.meas tran vcode21 FIND v(vaux) AT=43.98u
.meas tran vcode22 FIND v(vaux) AT=45.98u
.meas tran vcode23 FIND v(vaux) AT=47.98u
.meas tran vcode24 FIND v(vaux) AT=49.98u
.meas tran vcode25 FIND v(vaux) AT=51.98u
.meas tran vcode26 FIND v(vaux) AT=53.98u
.meas tran vcode27 FIND v(vaux) AT=55.98u
.meas tran vcode28 FIND v(vaux) AT=57.98u
.meas tran vcode29 FIND v(vaux) AT=59.98u
.meas tran vcode30 FIND v(vaux) AT=61.98u
.meas tran vcode31 FIND v(vaux) AT=63.98u

* Take adjacent steps from code 1 upward
.meas tran step2 param='vcode2-vcode1'
.meas tran step3 param='vcode3-vcode2'
.meas tran step4 param='vcode4-vcode3'
.meas tran step5 param='vcode5-vcode4'
.meas tran step6 param='vcode6-vcode5'
.meas tran step7 param='vcode7-vcode6'
.meas tran step8 param='vcode8-vcode7'
.meas tran step9 param='vcode9-vcode8'
.meas tran step10 param='vcode10-vcode9'
.meas tran step11 param='vcode11-vcode10'
.meas tran step12 param='vcode12-vcode11'
.meas tran step13 param='vcode13-vcode12'
.meas tran step14 param='vcode14-vcode13'
.meas tran step15 param='vcode15-vcode14'
.meas tran step16 param='vcode16-vcode15'
.meas tran step17 param='vcode17-vcode16'
.meas tran step18 param='vcode18-vcode17'
.meas tran step19 param='vcode19-vcode18'
.meas tran step20 param='vcode20-vcode19'
.meas tran step21 param='vcode21-vcode20'
.meas tran step22 param='vcode22-vcode21'
.meas tran step23 param='vcode23-vcode22'
.meas tran step24 param='vcode24-vcode23'
.meas tran step25 param='vcode25-vcode24'
.meas tran step26 param='vcode26-vcode25'
.meas tran step27 param='vcode27-vcode26'
.meas tran step28 param='vcode28-vcode27'
.meas tran step29 param='vcode29-vcode28'
.meas tran step30 param='vcode30-vcode29'
.meas tran step31 param='vcode31-vcode30'

* Report step figures in mV
.meas tran step_mv param='(vcode31-vcode1)/30*1e3'
.meas tran steplo1 param='min(step2,min(step3,min(step4,min(step5,min(step6,min(step7,min(step8,min(step9,min(step10,min(step11,min(step12,min(step13,min(step14,min(step15,step16))))))))))))))'
.meas tran steplo2 param='min(step17,min(step18,min(step19,min(step20,min(step21,min(step22,min(step23,min(step24,min(step25,min(step26,min(step27,min(step28,min(step29,min(step30,step31))))))))))))))'
.meas tran stephi1 param='max(step2,max(step3,max(step4,max(step5,max(step6,max(step7,max(step8,max(step9,max(step10,max(step11,max(step12,max(step13,max(step14,max(step15,step16))))))))))))))'
.meas tran stephi2 param='max(step17,max(step18,max(step19,max(step20,max(step21,max(step22,max(step23,max(step24,max(step25,max(step26,max(step27,max(step28,max(step29,max(step30,step31))))))))))))))'
.meas tran step_max_mv param='max(stephi1,stephi2)*1e3'
.meas tran step_min_mv param='min(steplo1,steplo2)*1e3'

* Time full-scale settling to half a step
.meas tran tdown WHEN v(errdown)=1 CROSS=LAST FROM=64u TO=68u
.meas tran tup WHEN v(errup)=1 CROSS=LAST FROM=68u TO=72u
.meas tran settle_ns param='max(tdown-64e-6,tup-68e-6)*1e9'

.end
