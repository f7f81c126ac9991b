# Ring lag trace

The ring answers a vctrl step 4.7 ns late at slow, about five times the delay of the 177 MHz pole that the AC response of vbp gives. Most of that lag builds up in the control follower of the vco's bias, at its gate node follow_gate (the drain of the PMOS follower M32), ahead of vbn and vbp. The same node starts the ring the wrong way.

## How the step is traced

filar/steptrace.py runs the step deck of the model's step fit (`fit.step_deck`) with the bias nodes of the vco saved beside the ring's outputs. The step comes at 65 ns, once the bias has settled from the supply ramp. Each node is averaged over one ring period, which removes the ring's own ripple, and its lag is the area between a unit step at the step's time and the node's share of its final change. For a node that moves one way only, that lag is its dead time plus its time constant. The wrong-way share is the most negative share of the final change in the first 5 ns. The ring's lag is where its phase lines before and after the step meet, as in the model's step fit, with the later line drawn over the last 10 ns of the run. A node whose change is under 0.1 mV, or under four times what its average still swings in the 8 ns before the step, is printed as too little to time.

```
python -m filar.steptrace --corner slow --band 2 --before 0.586 --after 0.546
python -m filar.steptrace --corner slow --band 0 --before 0.3 --after 0.8 --stop 135
```

Add `--read` to read a run's step.dat again without ngspice.

## The lock-point step at slow

The first command steps vctrl down by 40 mV around 0.566 V in band 2, the slow corner's lock point at divide by 11. It was run on commit e5294a6 and read again with `--read` on commit 0558cae (2026-12-24, schematic, 119 s of CPU).

| Node | Change (mV) | Lag (ns) | Most wrong way |
|---|---|---|---|
| follow (M32 source) | −39.58 | 1.75 | none |
| follow_gate (M32 drain, gates of M34 and M35) | +13.34 | 2.52 | −22 % |
| control (diode M36) | −14.51 | 3.12 | −19 % |
| vbn | +2.61 | 3.70 | −16 % |
| vbp | −3.41 | 4.10 | −15 % |
| vbn_buffer | +2.05 | 4.32 | −15 % |
| ring frequency (543.57 MHz, +12.71 MHz) | | 4.67 | −7.5 % |

The model's own step fit reads 4.64 ns on the same run. The nodes of the replica amplifier (replica_tail, amp_tail, amp_mirror) lie between vbn and vbp in lag. The replica node moves by 0.2 mV, as its amplifier holds it, and the tail of the first stage is moved by the ring's swing as well as by vbn, so the lags printed for those two mean nothing.

The lag builds up along the control path as follows:

| Stage | Lag added (ns) |
|---|---|
| Follower loop, vctrl to follow | 1.75 |
| follow_gate beyond follow, most of it its wrong-way start | 0.77 |
| Control mirror M36 and M37 into vbn | 1.18 |
| Replica amplifier, vbn to vbp | 0.40 |
| Ring, vbn and vbp to frequency | 0.57 |

The follower and its gate node give 2.5 of the 4.7 ns. The follower M32 runs at the 0.5 uA of M33, so its gate node follow_gate is charged by a fraction of a microampere. That node carries the gates of the shunt M34 and its copy M35 (4 by 1 um each, 8 um² together) and the gate-drain capacitance of the 20 um wide M32. The lag of follow, 1.75 ns with no wrong-way start, is the follower loop's time constant. When vctrl falls, the gate-drain capacitance of M32 pulls follow_gate down by 22 % of its final rise before the loop lifts it. M35 then passes less current, and control, vbn and vbp all move the wrong way by 15 to 19 % of their change, so the ring's first period after the step is 7.5 % of its step slower, not faster.

## The large step at slow

The second command steps vctrl up from 0.3 to 0.8 V in band 0 and runs to 135 ns, so that the bias settles before the last 10 ns (commit 0558cae, 2026-12-24, schematic, 152 s of CPU). The model's step fit refuses this run, as its lag of 15.0 ns lies past its 10 ns bound.

| Node | Change (mV) | Lag (ns) | Most wrong way |
|---|---|---|---|
| follow | +489.98 | 14.40 | −12 % |
| follow_gate | −186.26 | 16.61 | −32 % |
| control | +201.78 | 17.37 | −31 % |
| vbn | −32.04 | 16.10 | −46 % |
| vbp | +41.91 | 16.48 | −44 % |
| vbn_buffer | −25.17 | 16.76 | −42 % |
| ring frequency (823.61 MHz, −194.22 MHz) | | 16.93 | −38 % |

The ring first runs faster by 38 % of its step, 74 MHz or 9 % of its frequency, before it falls. The trace times whole periods, so a single half-period can read more. The cause is the same node. The rising vctrl lifts follow_gate through the gate-drain capacitance of M32 by 32 % of its fall, M34 pulls follow down and M35 pulls control up, and vbn rises before it falls. After that the step is slew-limited. The rising gate turns M32 off, so follow_gate can fall only as fast as the 0.5 uA of M33 discharges it, and follow, control and vbn follow it about 15 ns late.

## What the bias rebuild must change

The ring's lag costs phase margin in the loop (the model carries it as one delay), and the wrong-way start is carried in that delay too. To cut both, the rebuilt bias should:

- run the control follower at several microamperes, not 0.5 uA, or drive follow_gate from a stage of its own, so that its loop settles well under 1 ns;
- make the shunt M34 and its copy M35 small, since their 8 um² of gate is the follower's load;
- shrink the follower M32, or cascode its drain, so that a vctrl step no longer couples into follow_gate through its gate-drain capacitance;
- keep the control mirror (M36, M37) fast, as it adds 1.2 ns into vbn.

A larger follower current raises the follower's Vsg, which the twin (M38 to M41) cancels only if it is scaled alike, and it lowers the top of the control window. The rebuild should check the step again with this trace at slow, where the lag is longest.
