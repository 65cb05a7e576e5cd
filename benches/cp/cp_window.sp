* Charge pump single windows into the loop capacitor
.param vdd=1.8
.param tr=50p

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias stand-in: 10 uA bench current into the pump's ibias diode, vmid from 0.85 V through 20 kohm
Vdds vdds 0 {vdd}
Ibias vdds ibias 10u
Vmid vmid_s 0 0.85
Rmid vmid_s vmid 20k

* windows of 0.625 ns, both, up, then down, at code 11, code 31 and trickle, then 1.25 ns trickle windows
Vup up_s 0 pwl(0 0
+ 800n 0 {800n+tr} {vdd} 800.625n {vdd} {800.625n+tr} 0
+ 900n 0 {900n+tr} {vdd} 900.625n {vdd} {900.625n+tr} 0
+ 1200n 0 {1200n+tr} {vdd} 1200.625n {vdd} {1200.625n+tr} 0
+ 1300n 0 {1300n+tr} {vdd} 1300.625n {vdd} {1300.625n+tr} 0
+ 1800n 0 {1800n+tr} {vdd} 1800.625n {vdd} {1800.625n+tr} 0
+ 1900n 0 {1900n+tr} {vdd} 1900.625n {vdd} {1900.625n+tr} 0
+ 2100n 0 {2100n+tr} {vdd} 2101.25n {vdd} {2101.25n+tr} 0)
Vupb upb_s 0 pwl(0 {vdd}
+ 800n {vdd} {800n+tr} 0 800.625n 0 {800.625n+tr} {vdd}
+ 900n {vdd} {900n+tr} 0 900.625n 0 {900.625n+tr} {vdd}
+ 1200n {vdd} {1200n+tr} 0 1200.625n 0 {1200.625n+tr} {vdd}
+ 1300n {vdd} {1300n+tr} 0 1300.625n 0 {1300.625n+tr} {vdd}
+ 1800n {vdd} {1800n+tr} 0 1800.625n 0 {1800.625n+tr} {vdd}
+ 1900n {vdd} {1900n+tr} 0 1900.625n 0 {1900.625n+tr} {vdd}
+ 2100n {vdd} {2100n+tr} 0 2101.25n 0 {2101.25n+tr} {vdd})
Vdn dn_s 0 pwl(0 0
+ 800n 0 {800n+tr} {vdd} 800.625n {vdd} {800.625n+tr} 0
+ 1000n 0 {1000n+tr} {vdd} 1000.625n {vdd} {1000.625n+tr} 0
+ 1200n 0 {1200n+tr} {vdd} 1200.625n {vdd} {1200.625n+tr} 0
+ 1400n 0 {1400n+tr} {vdd} 1400.625n {vdd} {1400.625n+tr} 0
+ 1800n 0 {1800n+tr} {vdd} 1800.625n {vdd} {1800.625n+tr} 0
+ 2000n 0 {2000n+tr} {vdd} 2000.625n {vdd} {2000.625n+tr} 0
+ 2200n 0 {2200n+tr} {vdd} 2201.25n {vdd} {2201.25n+tr} 0)
Vdnb dnb_s 0 pwl(0 {vdd}
+ 800n {vdd} {800n+tr} 0 800.625n 0 {800.625n+tr} {vdd}
+ 1000n {vdd} {1000n+tr} 0 1000.625n 0 {1000.625n+tr} {vdd}
+ 1200n {vdd} {1200n+tr} 0 1200.625n 0 {1200.625n+tr} {vdd}
+ 1400n {vdd} {1400n+tr} 0 1400.625n 0 {1400.625n+tr} {vdd}
+ 1800n {vdd} {1800n+tr} 0 1800.625n 0 {1800.625n+tr} {vdd}
+ 2000n {vdd} {2000n+tr} 0 2000.625n 0 {2000.625n+tr} {vdd}
+ 2200n {vdd} {2200n+tr} 0 2201.25n 0 {2201.25n+tr} {vdd})

* code 11 (01011) until 1110 ns, then 31, trickle from 1600 ns, preset until 700 ns
Vg4 g4_s 0 pwl(0 0 1110n 0 {1110n+tr} {vdd})
Vg3 g3_s 0 {vdd}
Vg2 g2_s 0 pwl(0 0 1110n 0 {1110n+tr} {vdd})
Vg1 g1_s 0 {vdd}
Vg0 g0_s 0 {vdd}
Vtr tr_s 0 pwl(0 0 1600n 0 {1600n+tr} {vdd})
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
tran 5p 2300n 0 20p

* preset settling
meas tran t_preset_ns when v(vctrl)=0.849 cross=1
let t_preset_ns = t_preset_ns*1e9

* idle drift over 70 or 80 ns, scaled to 10 ns
meas tran v_a find v(vctrl) at=720n
meas tran v_b find v(vctrl) at=790n
let drift_g11_uv_10ns = (v_b - v_a)*1e6/7
meas tran v_c find v(vctrl) at=1510n
meas tran v_d find v(vctrl) at=1590n
let drift_g31_uv_10ns = (v_d - v_c)*1e6/8
meas tran v_e find v(vctrl) at=1710n
meas tran v_f find v(vctrl) at=1790n
let drift_t_uv_10ns = (v_f - v_e)*1e6/8

* vctrl 1 ns before each window and at the end
meas tran w01 find v(vctrl) at=799n
meas tran w02 find v(vctrl) at=899n
meas tran w03 find v(vctrl) at=999n
meas tran w04 find v(vctrl) at=1099n
meas tran w05 find v(vctrl) at=1199n
meas tran w06 find v(vctrl) at=1299n
meas tran w07 find v(vctrl) at=1399n
meas tran w08 find v(vctrl) at=1499n
meas tran w09 find v(vctrl) at=1799n
meas tran w10 find v(vctrl) at=1899n
meas tran w11 find v(vctrl) at=1999n
meas tran w12 find v(vctrl) at=2099n
meas tran w13 find v(vctrl) at=2199n
meas tran w14 find v(vctrl) at=2299n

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
print t_preset_ns drift_g11_uv_10ns drift_g31_uv_10ns drift_t_uv_10ns
print step_both_g11_mv step_up_g11_mv step_dn_g11_mv step_both_g31_mv step_up_g31_mv step_dn_g31_mv
print step_both_t_mv step_up_t_mv step_dn_t_mv step_up_t_full_mv step_dn_t_full_mv
.endc
.end
