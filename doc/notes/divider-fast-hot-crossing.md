# Divider at the fast, hot, low-supply crossing

The divider bench (see the note Divider at the ring's fastest and slowest frequency) runs in sign-off at the three corners only. The crossing of fast devices with 125 C and the low supply of 0.665 V was run once outside CI, because there the ring is still fast while the divider's own gates have the least overdrive. You can repeat it with this command.

```
signoff sim signoff/montile.toml divider --corner ff_0v735_m40c --at temp=125 --at vdd=0.665 -j 2 --out build/sim/blocks/divider-crossing
```

## Result

Every figure is from that run, on the schematic with junction areas on every device.

| Figure | Value |
|---|---|
| Ring's fastest (band 7, vctrl at the rail) | 6.43 GHz |
| Top run, 1.1 times the fastest | 7.07 GHz, 33 cycles checked |
| Ring's slowest (band 0 at the window's low edge, 0.350 V) | 0.965 GHz, 11 cycles checked |
| Cycles of the wrong length, top and slow | 0 and 0 |
| Cycles set by the wrong word | 0 |
| Least `fb` high time | 2.004 ck cycles (at least 2) |
| Regulator input range in that run | 0.350 to 0.545 V |
| Wall and CPU time | 447 s and 768 s |

The divider works at this crossing and every divider row is met, so no change was needed. The least `fb` high time, 2.004 ck cycles, leaves little margin to its limit of two.

The held supply step put the top of the regulator's range at 0.545 V there, 10 mV below where the ramps put it, with 31.0 dB at 0.555 V and 33.7 dB at 0.545 V.
