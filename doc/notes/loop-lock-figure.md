# Lock figure that could not fail

## What failed

The transistor lock run started from a preset that an ideal source held and that the bench trimmed until ck lay within 100 ppm of 3.0 GHz, so the loop never acquired from what the IP itself leaves before release. Its figure was the largest error over the hold window, which began at the first reference edge from which every error stayed within 20 ps. Any run that settled therefore read under 20 ps against the 30 ps of lock_typical and lock_corners: 19.4 ps at tt in the CI run of commit fdc5427 was the first edge inside the band, while the error at the last edge was -5.1 ps at tt and ss and -8.5 ps, still drifting, at ff.

## Fix

The lock rows now read the settling run, which starts from the IP's own preset (note Loop lock in two runs). The lock figure of each run is its residual, the largest error over its last 20 reference cycles, in a run whose length is a fixed count of reference cycles (400 for the settling run, 32 for the transistor run). A run that has not settled reports the residual it reached with settled = 0, and loop_settled fails. The settling time is printed apart.
