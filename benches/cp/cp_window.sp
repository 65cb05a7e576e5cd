* Charge pump single windows into the loop capacitor
.param vdd=1.8
.param tr=50p

* supplies: bias and pump apart
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vss vss 0 0

* real bias, enabled through 1 kohm
Ren vddb bias_en 1k
xbias bias_en ibias vbn vbp vmid vddb vss bias

* windows of 0.625 ns: both, up, then down at code 11, at code 31 and with trickle, then 1.25 ns trickle windows,
* then a both window at code 31 whose complements lag as the detector's do
.param skuon=15p skuoff=6p skdon=19p skdoff=4p
Vup up_s 0 pwl(0 0
+ 800n 0 {800n+tr} {vdd} 800.625n {vdd} {800.625n+tr} 0
+ 900n 0 {900n+tr} {vdd} 900.625n {vdd} {900.625n+tr} 0
+ 1600n 0 {1600n+tr} {vdd} 1600.625n {vdd} {1600.625n+tr} 0
+ 1700n 0 {1700n+tr} {vdd} 1700.625n {vdd} {1700.625n+tr} 0
+ 2400n 0 {2400n+tr} {vdd} 2400.625n {vdd} {2400.625n+tr} 0
+ 2500n 0 {2500n+tr} {vdd} 2500.625n {vdd} {2500.625n+tr} 0
+ 2700n 0 {2700n+tr} {vdd} 2701.25n {vdd} {2701.25n+tr} 0
+ 3400n 0 {3400n+tr} {vdd} 3400.625n {vdd} {3400.625n+tr} 0)
Vupb upb_s 0 pwl(0 {vdd}
+ 800n {vdd} {800n+tr} 0 800.625n 0 {800.625n+tr} {vdd}
+ 900n {vdd} {900n+tr} 0 900.625n 0 {900.625n+tr} {vdd}
+ 1600n {vdd} {1600n+tr} 0 1600.625n 0 {1600.625n+tr} {vdd}
+ 1700n {vdd} {1700n+tr} 0 1700.625n 0 {1700.625n+tr} {vdd}
+ 2400n {vdd} {2400n+tr} 0 2400.625n 0 {2400.625n+tr} {vdd}
+ 2500n {vdd} {2500n+tr} 0 2500.625n 0 {2500.625n+tr} {vdd}
+ 2700n {vdd} {2700n+tr} 0 2701.25n 0 {2701.25n+tr} {vdd}
+ {3400n+skuon} {vdd} {3400n+skuon+tr} 0 {3400.625n+skuoff} 0 {3400.625n+skuoff+tr} {vdd})
Vdn dn_s 0 pwl(0 0
+ 800n 0 {800n+tr} {vdd} 800.625n {vdd} {800.625n+tr} 0
+ 1000n 0 {1000n+tr} {vdd} 1000.625n {vdd} {1000.625n+tr} 0
+ 1600n 0 {1600n+tr} {vdd} 1600.625n {vdd} {1600.625n+tr} 0
+ 1800n 0 {1800n+tr} {vdd} 1800.625n {vdd} {1800.625n+tr} 0
+ 2400n 0 {2400n+tr} {vdd} 2400.625n {vdd} {2400.625n+tr} 0
+ 2600n 0 {2600n+tr} {vdd} 2600.625n {vdd} {2600.625n+tr} 0
+ 2800n 0 {2800n+tr} {vdd} 2801.25n {vdd} {2801.25n+tr} 0
+ 3400n 0 {3400n+tr} {vdd} 3400.625n {vdd} {3400.625n+tr} 0)
Vdnb dnb_s 0 pwl(0 {vdd}
+ 800n {vdd} {800n+tr} 0 800.625n 0 {800.625n+tr} {vdd}
+ 1000n {vdd} {1000n+tr} 0 1000.625n 0 {1000.625n+tr} {vdd}
+ 1600n {vdd} {1600n+tr} 0 1600.625n 0 {1600.625n+tr} {vdd}
+ 1800n {vdd} {1800n+tr} 0 1800.625n 0 {1800.625n+tr} {vdd}
+ 2400n {vdd} {2400n+tr} 0 2400.625n 0 {2400.625n+tr} {vdd}
+ 2600n {vdd} {2600n+tr} 0 2600.625n 0 {2600.625n+tr} {vdd}
+ 2800n {vdd} {2800n+tr} 0 2801.25n 0 {2801.25n+tr} {vdd}
+ {3400n+skdon} {vdd} {3400n+skdon+tr} 0 {3400.625n+skdoff} 0 {3400.625n+skdoff+tr} {vdd})

* code 11 (01011) until 1100 ns, then 31, trickle from 1900 to 2900 ns, preset until 700 ns
Vg4 g4_s 0 pwl(0 0 1100n 0 {1100n+tr} {vdd})
Vg3 g3_s 0 {vdd}
Vg2 g2_s 0 pwl(0 0 1100n 0 {1100n+tr} {vdd})
Vg1 g1_s 0 {vdd}
Vg0 g0_s 0 {vdd}
Vtr tr_s 0 pwl(0 0 1900n 0 {1900n+tr} {vdd} 2900n {vdd} {2900n+tr} 0)
Vpre pre_s 0 pwl(0 {vdd} 700n {vdd} {700n+tr} 0)

* controls through 1 kohm
Rup up_s up 1k
Rupb upb_s upb 1k
Rdn dn_s dn 1k
Rdnb dnb_s dnb 1k
Rg4 g4_s g4 1k
Rg3 g3_s g3 1k
Rg2 g2_s g2 1k
Rg1 g1_s g1 1k
Rg0 g0_s g0 1k
Rtr tr_s trk 1k
Rpre pre_s pre 1k

xcp up upb dn dnb g4 g3 g2 g1 g0 trk pre vmid ibias vctrl vdd vss cp
xloop vctrl vss loopcap

* preset starts from the bottom of the fine range
.ic v(vctrl)=0.45

.control
set num_threads=1
option method=trap
tran 5p 3500n 0 20p

* preset settling to 1 mV of its final level
meas tran v_final find v(vctrl) at=699n
let v_1mv = v_final - 1e-3
meas tran t_pre when v(vctrl)=v_1mv cross=1
let t_preset_ns = t_pre*1e9

* idle drift over 70 or 80 ns, scaled to 10 ns
meas tran v_a find v(vctrl) at=720n
meas tran v_b find v(vctrl) at=790n
let drift_g11_uv_10ns = (v_b - v_a)*1e6/7
meas tran v_c find v(vctrl) at=1510n
meas tran v_d find v(vctrl) at=1590n
let drift_g31_uv_10ns = (v_d - v_c)*1e6/8
meas tran v_e find v(vctrl) at=2310n
meas tran v_f find v(vctrl) at=2390n
let drift_t_uv_10ns = (v_f - v_e)*1e6/8

* vctrl 1 ns before each window and at the end
meas tran w01 find v(vctrl) at=799n
meas tran w02 find v(vctrl) at=899n
meas tran w03 find v(vctrl) at=999n
meas tran w04 find v(vctrl) at=1099n
meas tran w05 find v(vctrl) at=1599n
meas tran w06 find v(vctrl) at=1699n
meas tran w07 find v(vctrl) at=1799n
meas tran w08 find v(vctrl) at=1899n
meas tran w09 find v(vctrl) at=2399n
meas tran w10 find v(vctrl) at=2499n
meas tran w11 find v(vctrl) at=2599n
meas tran w12 find v(vctrl) at=2699n
meas tran w13 find v(vctrl) at=2799n
meas tran w14 find v(vctrl) at=2899n
meas tran w15 find v(vctrl) at=3399n
meas tran w16 find v(vctrl) at=3499n

* steps in mV
let step_both_g11_mv = (w02 - w01)*1e3
let step_up_g11_mv = (w03 - w02)*1e3
let step_dn_g11_mv = (w04 - w03)*1e3
let step_both_g31_mv = (w06 - w05)*1e3
let step_up_g31_mv = (w07 - w06)*1e3
let step_dn_g31_mv = (w08 - w07)*1e3
let step_both_t_mv = (w10 - w09)*1e3
let step_up_t_mv = (w11 - w10)*1e3
let step_dn_t_mv = (w12 - w11)*1e3
let step_up_t_full_mv = (w13 - w12)*1e3
let step_dn_t_full_mv = (w14 - w13)*1e3
let step_both_skew_g31_mv = (w16 - w15)*1e3

* vctrl moved by the code change and by trickle, 500 ns each, idle
let shift_code_mv = (w05 - w04)*1e3
let shift_trickle_mv = (w09 - w08)*1e3

* static offset: the both step as a time of the one-sided window
let offset_g11_ps = 625*step_both_g11_mv/step_up_g11_mv
let offset_g31_ps = 625*step_both_g31_mv/step_up_g31_mv
let offset_skew_g31_ps = 625*step_both_skew_g31_mv/step_up_g31_mv

* frequency step of a full 800 MHz trickle window at K_rel 1.9 /V, vctrl seen by the pump alone
let trickle_df_pct = 0.19*max(abs(step_up_t_full_mv), abs(step_dn_t_full_mv))
print t_preset_ns drift_g11_uv_10ns drift_g31_uv_10ns drift_t_uv_10ns
print step_both_g11_mv step_up_g11_mv step_dn_g11_mv step_both_g31_mv step_up_g31_mv step_dn_g31_mv
print step_both_t_mv step_up_t_mv step_dn_t_mv step_up_t_full_mv step_dn_t_full_mv
print shift_code_mv shift_trickle_mv offset_g11_ps offset_g31_ps trickle_df_pct
print step_both_skew_g31_mv offset_skew_g31_ps
.endc
.end
