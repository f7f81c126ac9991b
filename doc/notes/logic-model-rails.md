# The model locks a ring that cannot reach its target

The logic bench's first run of ring_too_slow (every band 40 % slow, divide-by-11) ended locked in band 0, where lock_fail and band_fail were expected. Band 0 then runs at 403 MHz with vctrl at 0.3 V and would need about -0.3 V to reach 550 MHz. The time-domain model (filar/model.py) has no supply rails: its filter integrates the pump charge without limit, and its ring extends each band's curve along the end slope, so the loop settled with vctrl below ground. ring_too_fast did the same above vdd.

The bench now runs the model through filar.sequence.RailedLoop, which clamps vctrl and the C1 node between ground and vdd (the window's top plus 0.4 V) after every pump substep, and both cases end in RUN with lock_fail and band_fail. A clamp once a reference period did not help, because one period of full pump current moves C2 by about 2 V, and within that period the ring ran fast enough to count 64. The model's equations are unchanged. The clamp stands in for the pump's output range, which the model does not carry, so a bench that relies on the model near the rails must add the same limit.
