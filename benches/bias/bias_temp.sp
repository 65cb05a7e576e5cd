* Bias generator currents against temperature and supply
.param vdd=1.8
.csparam vdd={vdd}

* supplies
Vddb vddb 0 {vdd}
Vddm vddm 0 {vdd}
Vss vss 0 0

* enabled through 1 kohm
Ren vddb bias_en 1k
xbias bias_en ibias_b vbn vbp vmid vddb vss bias

* stand-in for the pump's ibias diode (nfet W=1 L=1, 10 in parallel)
Vib ibias_b ibias 0
Xd ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10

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
let k = 0

* temperature at the corner's supply
set temps = ( -40 0 27 85 125 )
let k = 0
foreach tag m40 0 27 85 125
  let k = k + 1
  set temp = $temps[$&k]
  op
  let ib = i(vib)*1e6
  let irn = -i(vrn)*1e6
  let irp = i(vrp)*1e6
  let vm = v(vmid)
  echo "ibias_ua_t$tag = $&ib"
  echo "i_ring_n_ua_t$tag = $&irn"
  echo "i_ring_p_ua_t$tag = $&irp"
  echo "vmid_v_t$tag = $&vm"
end

* supply at 27 C
set temp = 27
set supplies = ( 1.71 1.8 1.89 )
let k = 0
foreach tag 171 180 189
  let k = k + 1
  set v = $supplies[$&k]
  alter vddb dc = $v
  alter vddm dc = $v
  op
  let ib = i(vib)*1e6
  let vm = v(vmid)
  echo "ibias_ua_v$tag = $&ib"
  echo "vmid_v_v$tag = $&vm"
end
.endc
.end
