RC step with a measure that fails
v1 in 0 pulse(0 1.8 1n 0.1n 0.1n 5n 10n)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 0.25n 5n
meas tran t_half when v(out)=0.9 rise=1
meas tran t_over when v(out)=2.5 rise=1
print t_half
.endc
.end
