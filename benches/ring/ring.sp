* Ledam ring: tuning curves of the 16 bands
*
* The real bias block gives vbn, vbp and vmid from its own supply, so that the supply current is
* the ring's and its loads'. Stand-ins for the next stages, which the bench does not instantiate:
*   ibias    the pump's unit diode, 80 nfet_01v8 W=1 L=4
*   ck       selcnt's counter, outgate's flip-flops and latch and a controller flop: four kit
*            inverters, nfet W=2 L=0.15 and pfet W=4 L=0.15, about 40 fF in all
*   p2       selcnt's select gate input: nfet_01v8_lvt W=2 and pfet_01v8 W=8, L=0.15 (selcnt leaves
*            p1 unconnected)
*   fb       the detector's input buffer: a copy of the four mux transistors on fb wired as an
*            inverter, and the buffer's first inverter
*   won, late  controller synchronisers: one kit inverter each, nfet W=0.42, pfet W=0.84, L=0.15

.include $ROOT/spice/ring.spice

* supplies and bias
vdd vdd 0 {vdd}
vdb vdb 0 {vdd}
vss vss 0 0
vbe be 0 {vdd}
rbe be bias_en 1k
xbias bias_en ibias vbn vbp vmid vdb vss bias
xid ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=80 m=80

* controls through 1 kohm, reference through 50 ohm, all held low but ring_en, so no window opens
vvc vc 0 0.85
rvc vc vctrl 1k
vb3 b3 0 0
rb3 b3 band3 1k
vb2 b2 0 0
rb2 b2 band2 1k
vb1 b1 0 0
rb1 b1 band1 1k
vb0 b0 0 0
rb0 b0 band0 1k
vre re 0 pwl(0 0 0.2n 0 0.25n {vdd})
rre re ring_en 1k
vsl sl 0 0
rsl sl sel 1k
vwe we 0 0
rwe we en 1k
vaq aq 0 0
raq aq acq 1k
vrf rf 0 0
rrf rf ref 50

xring ref sel en acq vctrl band3 band2 band1 band0 ring_en vbn vbp ck fb p1 p2 won late early n0d nfd vdd vss
+ ring

* ck stand-in load
xlk1n k1 ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=4 m=4
xlk1p k1 ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4

* p2 stand-in load
xlp2n q2 p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xlp2p q2 p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* detector stand-in: the edge-select NAND inputs that n0d and nfd drive
xld1 qd1 n0d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xld2 qd1 n0d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xld3 qd2 nfd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xld4 qd2 nfd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
cqd1 qd1 vss 2f
cqd2 qd2 vss 2f

* won, late and early stand-in loads
xlwn qw won vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xlwp qw won vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xlln ql late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xllp ql late vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xlen qe early vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xlep qe early vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1

.option klu
.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
op
let vdd_now = v(vdd)
let vmid_now = v(vmid)
set vddtext = $&vdd_now
set vmidtext = $&vmid_now
setplot const
let vdd_v = $vddtext
let vmid_v = $vmidtext
let tbase = 19.5e-9
let tmax0 = 8e-12
echo file code vctrl > tune_index.txt
echo vmid $&vmid_v >> tune_index.txt
let below = vmid_v - 0.1
let above = vmid_v + 0.1
compose points values 0.45 $&below $&vmid_v $&above 1.25
compose shorten values 1 0.93 0.82 0.72 0.62

* Run each band at each vctrl point, ring free with ref and sel low
* A run holds at least 14 periods of the schematic ring's band at ss_hot, and 50 steps of a period
* at 1.25 V at ff_cold; the faster vctrl points get shorter runs. ring_post reads the files listed
* in tune_index.txt and stops on a run with fewer than 13 rising edges of fb.
* A slower ring, such as the drawn one, is sized by count instead: a run that ends with fewer than
* 14 rising edges is run again, longer by the edges missing, and every later run keeps that stretch.
* A run cannot be resumed here, since ngspice refuses a stop before the time of the last paused run.
let edges_needed = 14
let vhalf = vdd_v/2
let stretch = 1
let code = 0
while code < 16
  let tband = tbase*(1 + 3.2*code/15)
  let tmax = tmax0*(1 + 2.2*code/15)
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*bit3
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  let v3 = bit3*vdd_v
  let v2 = bit2*vdd_v
  let v1 = bit1*vdd_v
  let v0 = bit0*vdd_v
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  let k = 0
  while k < 5
    let vnow = points[k]
    let tstop = tband*shorten[k]*stretch
    let again = 0
    alter vvc dc = $&vnow
    tran $&tmax $&tstop 0 $&tmax

    * Count the rising edges of fb and run again longer where they are too few
    * The loop's own vectors are set in const, since each run's plot is destroyed.
    while again < 3
      let high = v(fb) gt vhalf
      let last = length(high) - 1
      let before = last - 1
      let rising = (high[1,$&last] - high[0,$&before]) gt 0.5
      let count = mean(rising)*length(rising)
      if count >= edges_needed | count < 2
        break
      end
      set counttext = $&count
      set lastplot = $curplot
      setplot const
      destroy $lastplot
      let longer = (edges_needed + 1)/$counttext
      let stretch = stretch*longer
      let tstop = tstop*longer
      let again = again + 1
      echo band $&code point $&k has $counttext rising edges of fb and runs again for $&tstop s
      tran $&tmax $&tstop 0 $&tmax
    end
    set codetext = $&code
    set pointtext = $&k
    set fname = tune_{$codetext}_{$pointtext}.txt
    wrdata $fname v(fb) v(ck) i(vdd)
    echo $fname $&code $&vnow >> tune_index.txt
    set lastplot = $curplot
    setplot const
    destroy $lastplot
    let k = k + 1
  end
  let code = code + 1
end
.endc

.end
