# ring: won read a reference win long after fb had risen

## What failed

The first won sampler was a static master-slave flip-flop with data `fbb` (fb through a 0.42/0.84 µm inverter) and clock `inj`. In a sweep of the reference edge against a fb edge from two ring stages with their banks (band 8, tt), won stayed high until `inj` came 180 ps after fb, where it should have fallen as `inj` passed fb.

## Cause

The ring's fb edge takes about a fifth of the period from 20% to 80% (440 ps in band 8), while `inj` comes from a stiff driver in about 40 ps. The small sense inverter tripped the slow fb edge about 130 ps after its half-supply crossing, and the master's transmission gate kept passing the falling data through its pfet until the clock's second phase, so the data path lost to the clock path by far more than the flip-flop's setup.

## Fix

won now comes from a NAND mutex on fb and inj, each through two inverters, and a flip-flop clocked well after `inj` holds the mutex's verdict. The sense inverters are 2/1.2 µm, so they trip near half supply on a slow edge, and the inj side reaches the mutex two small inverters later to cover the rest of the slope. won now falls when `inj` leads fb by 5 to 12 ps at tt in bands 0 and 15, so it errs on the side that keeps injection. The sense inverters are loads on `inj` and `fb` that the detector copies (see the sweeps of the ring).
