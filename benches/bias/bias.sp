* Bias generator start-up, outputs and supply current
.param vdd=1.8
.param tr=50p
.csparam vdd={vdd}

* supplies: bias and pump apart, so each one's current can be read
Vddb vddb 0 {vdd}
Vddp vddp 0 {vdd}
Vss vss 0 0

* bias_en rises at 200 ns through 1 kohm
Ven en_s 0 pwl(0 0 200n 0 {200n+tr} {vdd})
Ren en_s bias_en 1k
xbias bias_en ibias_b vbn vbp vmid vddb vss bias

* the real pump takes ibias and vmid: code 11, idle, preset from 1500 ns to 2000 ns
Vib ibias_b ibias 0
Vpre pre_s 0 pwl(0 0 1500n 0 {1500n+tr} {vdd} 2000n {vdd} {2000n+tr} 0)
Rpre pre_s pre 1k
Rup up vss 1k
Rupb upb vddp 1k
Rdn dn vss 1k
Rdnb dnb vddp 1k
Rg4 g4 vss 1k
Rg3 g3 vddp 1k
Rg2 g2 vss 1k
Rg1 g1 vddp 1k
Rg0 g0 vddp 1k
Rtr tr vss 1k
xcp up upb dn dnb g4 g3 g2 g1 g0 tr pre vmid ibias vctrl vddp vss cp
xloop vctrl vss loopcap
.ic v(vctrl)=0.45

* ring stand-in: one L=1 mirror on each of vbn and vbp into 0.9 V, and 100 fF of gate load each
Vrn rn 0 0.9
Vrp rp 0 0.9
Vddm vddm 0 {vdd}
Xrn rn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrp rp vbp vddm vddm sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Crn vbn vss 100f
Crp vbp vddm 100f

* supply ramp over 2 us with bias_en tied to the supply, into a stand-in for the pump's ibias diode
Vddr vddr 0 pwl(0 0 100n 0 2100n {vdd})
Renr vddr bias_en_r 1k
xbiasr bias_en_r ibias_r vbn_r vbp_r vmid_r vddr vss bias
Vibr ibias_r ibias_rd 0
Xdr ibias_rd ibias_rd vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80

.control
set num_threads=1
option method=trap
tran 100p 3000n 0 2n

* off state, before bias_en
meas tran ibias_off_na avg i(vib) from=100n to=150n
let ibias_off_na = ibias_off_na*1e9
meas tran vbn_off_v find v(vbn) at=150n
meas tran vbp_off_v find v(vbp) at=150n
meas tran vmid_off_v find v(vmid) at=150n
meas tran idd_off_na avg i(vddb) from=100n to=150n
let idd_off_na = -idd_off_na*1e9

* outputs once settled, averaged over 100 ns because trap rings on the supply currents
meas tran ibias_a avg i(vib) from=1300n to=1400n
let ibias_ua = ibias_a*1e6
meas tran vbn_v avg v(vbn) from=1300n to=1400n
meas tran vbp_v avg v(vbp) from=1300n to=1400n
meas tran vmid_v avg v(vmid) from=1300n to=1400n
meas tran i_ring_n_ua avg i(vrn) from=1300n to=1400n
let i_ring_n_ua = -i_ring_n_ua*1e6
meas tran i_ring_p_ua avg i(vrp) from=1300n to=1400n
let i_ring_p_ua = i_ring_p_ua*1e6
meas tran idd_bias_ua avg i(vddb) from=1300n to=1400n
let idd_bias_ua = -idd_bias_ua*1e6
meas tran idd_cp_ua avg i(vddp) from=1300n to=1400n
let idd_cp_ua = -idd_cp_ua*1e6
let power_bias_uw = idd_bias_ua*vdd
let power_cp_g11_uw = idd_cp_ua*vdd

* start-up from bias_en, to 90% of the settled ibias
let i90 = 0.9*ibias_a
meas tran t_en_a when i(vib)=i90 cross=1
let t_start_en_ns = (t_en_a - 200n)*1e9

* start-up from the supply ramp
meas tran ibias_r_a avg i(vibr) from=2800n to=2900n
let ibias_ramp_ua = ibias_r_a*1e6
let i90r = 0.9*ibias_r_a
meas tran t_r_a when i(vibr)=i90r cross=1
let t_start_ramp_ns = (t_r_a - 100n)*1e9
meas tran vdd_at_start_v find v(vddr) at=t_r_a

* preset of the loop capacitor from 0.45 V through the real vmid, to 1 mV of vmid
meas tran v_before find v(vctrl) at=1499n
meas tran v_final find v(vctrl) at=1990n
let v_1mv = v_final - 1e-3
meas tran t_pre_a when v(vctrl)=v_1mv cross=1 from=1500n
let t_preset_ns = (t_pre_a - 1500n)*1e9

print ibias_off_na vbn_off_v vbp_off_v vmid_off_v idd_off_na
print ibias_ua vbn_v vbp_v vmid_v i_ring_n_ua i_ring_p_ua
print idd_bias_ua idd_cp_ua power_bias_uw power_cp_g11_uw
print t_start_en_ns ibias_ramp_ua t_start_ramp_ns vdd_at_start_v v_before t_preset_ns
.endc
.end
