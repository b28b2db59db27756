* montile core

.subckt montile_core ref ibias band2 band1 band0 trim3 trim2 trim1 trim0 preset1 preset0
+ n_prog3 n_prog2 n_prog1 n_prog0 fb late vctrl vreg ck spine_near spine_far vdd vss

* Bias
xbias ibias ibias_pump ibias_reg vdd vss bias

* Phase detector, pump and filter
xpfd ref fb up upb dn dnb vdd vss pfd
xpump up upb dn dnb trim3 trim2 trim1 trim0 preset1 preset0 vctrl ibias_pump vdd vss chargepump
xfilter vctrl vss loopfilter

* Oscillator
xregulator vctrl vreg ibias_reg vdd vss regulator
xring vreg band2 band1 band0 ck vdd vss ring

* Feedback and threshold sampler
xdivider ck n_prog3 n_prog2 n_prog1 n_prog0 fb vdd vss divider
xsampler ref fb late vdd vss sampler

* Spine driver
xbuffer ck spine_near spine_far vdd vss buffer

.ends montile_core
