# Ring start moves a floating vctrl

The closed loop starts from `vctrl` set by `.ic`, with the pump idle until the loop is enabled about 35 ns later. In that time the ring's start moved `vctrl` from its preset of 0.8521 V to 0.8565 V (tt, band 0), through the gates of the starving devices, so the ring began 0.8% fast, about 80 ps a reference cycle, against the 40 ps slow start that the bench intends.

The loop bench now holds `vctrl` at its preset through a bench switch (1 kohm) until the loop is enabled, which stands in for the frequency search that leaves `vctrl` there. The mean of `vctrl` over each reference period then stays within 0.1 mV of the preset until the switch opens.
