# Bias start-up released too early

The first start-up circuit sensed vbn. Its pull-up had its gate on vbn and the unit nfet xmk, also on vbn, pulled s down. vbn is a small node fed by xmp3a/b, so it rose within nanoseconds of the kick while node a (the gates of M1, M2 and xmn3, about 47 pF) was still near ground. The kick ended at once and the core was left at about 20 nA, where its loop gain is above one but the growth time is C·n·VT/I, about 70 us. With the 1 ms ramp the core never left the near-zero state within the run (IB 1 nA at the end, tt).

The fix senses the slow node instead. xmk is now an lvt nfet of half the width of M1 with its gate on a, so it sinks IB/4 only once a is near its final level, and the pull-up has its gate on vss so that it stays on whatever vbn does. After the change every supply case starts at tt, ss_cold and ff_hot.
