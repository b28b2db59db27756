# PFD and pump at the crossings of process and temperature

The pfd bench and the pump window were run once outside CI at two crossings that the specification's ranges allow: slow process at -40 C and 0.665 V (ss_0v665_125c with temp=-40), and fast process at 125 C and 0.665 V (ff_0v735_m40c with temp=125 and vdd=0.665). All figures are schematic-level.

| Crossing | `reset_ps` | `reset_ref_first_ps` | `reset_fb_first_ps` | `skew_ps` | Pump window at code 6 | Worst mismatch |
|---|---|---|---|---|---|---|
| ss, -40 C, 0.665 V | 147.7 | 146.1 | 145.1 | 1.4 | 0.069 to 0.608 V | 2.6 % |
| ff, 125 C, 0.665 V | 36.3 | 32.5 | 31.6 | 1.7 | 0.108 to 0.600 V | 3.4 % |

## What failed

The reset overlap leaves the 40 to 60 ps window at both crossings. At the slow cold crossing the overlap is three times its typical value, and at the fast hot one it is 8 ps short.

The operating point of the pfd bench did not converge at the slow cold crossing either, and neither did the pump window's sweep at 0 V.

## Cause

The reset delay owes its flatness over the three signoff corners to a starved stage whose current rises with temperature. That cancels the spread of the other gates only where process and temperature pull in opposite directions, as they do at ss_0v665_125c and ff_0v735_m40c. At the crossings they pull the same way, so the starved stage adds to the spread instead. A delay made of gates or of the ideal R and C spans more than the window's factor of 1.5 on these models, and the pfd has no bias input from which a steadier delay could be derived.

The operating point fails because Newton's method, started from all nodes at zero, wanders through states where the PFD's outputs turn the pump's switches on.

## Fix

The pfd bench sets `.nodeset` on the PFD's outputs at their idle levels, and the pump window's sweep now starts at 0.05 V. These hints did not mend the operating point at ss, -40 C, 0.665 V, which failed again later. The note Operating point at the slow cold crossing gives its cause and its mend.

The reset overlap at the crossings is not mended and stays listed here. At the slow cold crossing the static phase error from mismatch grows in proportion to the overlap. Whether the 32 ps overlap at the fast hot crossing still turns the pump fully on was not checked, since the pump bench was not run at the crossings. A steady reset delay needs a bias current into the PFD, which its ports do not have.
