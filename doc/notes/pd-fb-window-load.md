# Detector load on fb that changed with the window

With the detector whose two replicas both take `fb` (pd 2fbcd5e), the ring's periods around every window were 1301, 1236, 1227, 1225 and 1268 ps against 1276 ps in the other cycles (ring, counter and reference buffer with the real `pd` on `fb`, band 0, vmid, tt). That is 126 ps a reference cycle with no reference at all. The replicas' fb devices conduct only while `win` opens their tails, so the Miller load on `fb` changes in the window cycle, and their floating internal nodes take about three periods to settle after it. In the closed loop the pattern repeated every reference cycle: the loop bench's static error, taken from the median period, read +47 ps while the ring ran 1% fast, and the loop lost the reference (loop sweeps, the run on the mux with the reference gated inside it).

`pd` now takes `fb` and `ref` through `pdin`, two equal two-inverter chains (0.75/1.5 µm, then 3/6 µm). `fb` carries the first inverter and a fixed copy of the mux's four fb devices wired as an inverter, which is the load the ring's window replica and the nf trim were set for, so the ring and window benches keep their stand-in. The `ref` chain drives a dummy of the replicas' fb gates, so both chains carry equal loads. With the buffers the periods around the window stay within the ring's slow start-up drift (1251 to 1259 ps over the same run), and the window rows hold at three corners (window sweeps).
