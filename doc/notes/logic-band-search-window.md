# Band search counts over 65 reference cycles

## What was seen

In the logic bench's cold start at N = 12 (recorded typical parameters, RTL as it stood at the bench's first runs), the band search kept band 5 where the plant's frequencies make band 6 the nearer. With vctrl held at the middle preset, the plant runs band 5 at 2.82 GHz and band 6 at 3.23 GHz against a search goal of 12.25 x 250 MHz = 3.0625 GHz, so 64 reference cycles hold 58.9 and 67.5 feedback cycles, 5.1 and 3.5 from 64. The logic read 60 and 69, 4 and 5 from 64, and kept band 5. The relocks to 12 in the case relock_searched and the retune after a reset in reset_mid_run showed the same choice.

## Cause

`band_search` took `window_start` from `fb_total` on the last edge of its settling wait, stayed in its count state for 64 edges, and compared `fb_total - window_start` with 64 on the edge after that. The difference therefore spanned 65 reference cycles, so every count read 1.6 % high. The comparison with 64 moved each band's boundary by that much, and the neighbour comparison could swap bands whose counts lay within about one count of a tie.

## Fix

The count state now ends one edge earlier (at timer 62), so the difference spans 64 cycles. The lock detector's 32-cycle windows were exact and needed no change. With the fix, the logic bench's cold start, relock and reset cases keep the band whose count lies nearest 64, within one count.
