# Injection moves only part of the edge

Near the detector's balance the reference does not replace the ring's edge. It helps pull the tail of the falling n0, after fb's branch has already brought it past half supply, so the next fb edge moves by only 0.2 to 0.3 ps for each ps that the reference comes earlier (loop bench injection runs, tt: alpha 0.21 to 0.30). The plan's loop equation, e[k+1] = (1 - g) e[k], assumes that the whole edge is replaced.

With a share alpha, the skew u and the ring's drift v per reference cycle obey u' = (1 - alpha - g) u - v and v' = v + g u, whose poles have a product of 1 - alpha. Whenever they are complex, which holds for g from about alpha^2 / 4 up to well past 1, the error therefore decays by sqrt(1 - alpha) per reference cycle (0.84 to 0.89 at tt), whatever the pump gain. So the loop takes about 30 reference cycles rather than 10 to settle from 40 ps, and the ring's own noise is pulled back by alpha a cycle rather than replaced. On the early side no injection occurs (alpha is zero), and only the detector's trim offset pumps DN.

The loop bench now measures alpha and the detector gain against the advance of the ring's edge (the static error) with single reference edges, sets the pump for g = 0.215 on that gain, and runs 40 reference cycles. A stronger reference branch in the mux, which would raise alpha toward 1 near the tie, is an open item of the mux.
