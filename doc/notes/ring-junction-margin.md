# Ring margins with junction areas

## What failed

Once every device carried its junction areas and perimeters, the `vco` bench at ss_0v665_125c and 125 C put the top of band 7 at 3.50 GHz, against 3.67 GHz before. The row holds it at 3.2 GHz at least, and the self-test at N0 = 12 runs at 3.125 GHz on average, so about half of the margin had gone. At tt_0v70_25c the top band fell from 5.40 to 5.16 GHz at 25 C and from 5.89 to 5.63 GHz at -40 C. The band overlap, the oscillator gain and the window moved little (52.5 % against 51 %, 3.55 against 3.54 f0/V and 160 mV at ss_0v665_125c and 125 C). These are the `vco` bench on the ring and regulator as they were, run with `signoff sim` at each corner.

## Cause

In band 7 every load is switched off, so a ring node carries its fixed base load, the stages' own devices and each open load's capacitor in series with its switch's drain. The drain junctions of the stacked inverters and of the seven open switches added a few femtofarads to each node, about 5 % of it.

## Fix

The fixed base load on each stage is now 10.6 fF instead of 12.6 fF. With the noise-sized regulator, whose window at ss_0v665_125c and 125 C ends 5 mV lower, band 7 reaches 3.68 GHz there again, and 7.73 GHz at ff_0v735_m40c and -40 C, where it was 7.70 GHz before the junction areas. At tt_0v70_25c it reaches 5.46 GHz at 25 C and 5.96 GHz at -40 C. The lower bands gain less, since their switched loads are most of each node, and the least band overlap is now 62.8 % (ss_0v665_125c, 125 C). The divider must count at the fastest of these, as before. These are the `vco` bench with the final ring and regulator, `signoff sim` at each corner.
