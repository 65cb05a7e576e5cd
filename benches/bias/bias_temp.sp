* Bias generator and pump unit against temperature and supply
.param vdd=1.8
.csparam vdd={vdd}

* supplies
Vddb vddb 0 {vdd}
Vddm vddm 0 {vdd}
Vddp vddp 0 {vdd}
Vss vss 0 0

* enabled through 1 kohm
Ren vddb bias_en 1k
xbias bias_en ibias_b vbn vbp vmid vddb vss bias

* the real pump on ibias, vctrl held at 0.85 V, controls through 1 kohm
Vib ibias_b ibias 0
Vctrl vctrl 0 0.85
Vup up_s 0 0
Vupb upb_s 0 {vdd}
Vdn dn_s 0 0
Vdnb dnb_s 0 {vdd}
Vg4 g4_s 0 0
Vg3 g3_s 0 0
Vg2 g2_s 0 0
Vg1 g1_s 0 0
Vg0 g0_s 0 0
Vtr tr_s 0 0
Rup up_s up 1k
Rupb upb_s upb 1k
Rdn dn_s dn 1k
Rdnb dnb_s dnb 1k
Rg4 g4_s g4 1k
Rg3 g3_s g3 1k
Rg2 g2_s g2 1k
Rg1 g1_s g1 1k
Rg0 g0_s g0 1k
Rtr tr_s tr 1k
Rpre pre vss 1k
xcp up upb dn dnb g4 g3 g2 g1 g0 tr pre vmid ibias vctrl vddp vss cp

* ring stand-in: one L=1 mirror on each of vbn and vbp into 0.9 V
Vrn rn 0 0.9
Vrp rp 0 0.9
Xrn rn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrp rp vbp vddm vddm sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
let ib = 0
let irn = 0
let irp = 0
let vm = 0
let iu = 0
let id = 0
let unit = 0
let i0 = 0
let i31 = 0
let k = 0

* temperature at the corner's supply
set temps = ( -40 0 27 85 125 )
let k = 0
foreach tag m40 0 27 85 125
  let k = k + 1
  set temp = $temps[$&k]

  * trickle unit, up then down
  alter vtr dc = vdd
  alter vup dc = vdd
  alter vupb dc = 0
  op
  let iu = i(vctrl)*1e6
  let ib = i(vib)*1e6
  let irn = -i(vrn)*1e6
  let irp = i(vrp)*1e6
  let vm = v(vmid)
  alter vup dc = 0
  alter vupb dc = vdd
  alter vdn dc = vdd
  alter vdnb dc = 0
  op
  let id = -i(vctrl)*1e6
  let unit = (iu + id)/2
  alter vdn dc = 0
  alter vdnb dc = vdd
  alter vtr dc = 0

  * up current at codes 0 and 31
  alter vup dc = vdd
  alter vupb dc = 0
  op
  let i0 = i(vctrl)*1e6
  foreach bitno 4 3 2 1 0
    alter vg$bitno dc = vdd
  end
  op
  let i31 = i(vctrl)*1e6
  foreach bitno 4 3 2 1 0
    alter vg$bitno dc = 0
  end
  alter vup dc = 0
  alter vupb dc = vdd

  echo "ibias_ua_t$tag = $&ib"
  echo "i_unit_ua_t$tag = $&unit"
  echo "i_g0_ua_t$tag = $&i0"
  echo "i_g31_ua_t$tag = $&i31"
  echo "i_ring_n_ua_t$tag = $&irn"
  echo "i_ring_p_ua_t$tag = $&irp"
  echo "vmid_v_t$tag = $&vm"
end

* supply at 27 C
set temp = 27
alter vtr dc = vdd
alter vup dc = vdd
alter vupb dc = 0
set supplies = ( 1.71 1.8 1.89 )
let k = 0
foreach tag 171 180 189
  let k = k + 1
  set v = $supplies[$&k]
  alter vddb dc = $v
  alter vddm dc = $v
  alter vddp dc = $v
  op
  let ib = i(vib)*1e6
  let iu = i(vctrl)*1e6
  let vm = v(vmid)
  echo "ibias_ua_v$tag = $&ib"
  echo "i_unit_up_ua_v$tag = $&iu"
  echo "vmid_v_v$tag = $&vm"
end
.endc
.end
