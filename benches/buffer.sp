* Buffer bench

* Supplies, with the 3.0 GHz buffer on its own for power
vdd vdd 0 {vdd}
vfast_supply vdd_fast 0 {vdd}

* Ring clock stand-ins: pulse sources through two inverters, the second a
* two-device stack that gives edges near the ring's 20 ps. The pulses are high
* for the ring's worst ck duty cycle, 47.36 %, which the vco bench gives at
* ss_0v665_125c and -40 C, the furthest from half over every corner and
* temperature
.param ck_duty=0.4736
.subckt bench_inverter a y vdd vss fins=2
Np y a vdd vdd pmos_lvt l=20n nfin={fins} nf=1 asej={1*34n*fins*27n} adej={1*34n*fins*27n} psej={1*68n+1*fins*27n} pdej={1*68n+1*fins*27n}
Nn y a vss vss nmos_lvt l=20n nfin={fins} nf=1 asej={1*34n*fins*27n} adej={1*34n*fins*27n} psej={1*68n+1*fins*27n} pdej={1*68n+1*fins*27n}
.ends
.subckt bench_stack_inverter a y vdd vss fins=1
Np1 p a vdd vdd pmos_lvt l=20n nfin={fins} nf=1 asej={1*34n*fins*27n} adej={1*34n*fins*27n} psej={1*68n+1*fins*27n} pdej={1*68n+1*fins*27n}
Np2 y a p vdd pmos_lvt l=20n nfin={fins} nf=1 asej={1*34n*fins*27n} adej={1*34n*fins*27n} psej={1*68n+1*fins*27n} pdej={1*68n+1*fins*27n}
Nn2 y a n vss nmos_lvt l=20n nfin={fins} nf=1 asej={1*34n*fins*27n} adej={1*34n*fins*27n} psej={1*68n+1*fins*27n} pdej={1*68n+1*fins*27n}
Nn1 n a vss vss nmos_lvt l=20n nfin={fins} nf=1 asej={1*34n*fins*27n} adej={1*34n*fins*27n} psej={1*68n+1*fins*27n} pdej={1*68n+1*fins*27n}
.ends
vfast fast_source 0 pulse(0 {vdd} 100p 20p 20p {ck_duty*333.33p-20p} 333.33p)
xfast1 fast_source fast_inverted vdd 0 bench_inverter fins=1
xfast2 fast_inverted ck_fast vdd 0 bench_stack_inverter fins=2
vslow slow_source 0 pulse(0 {vdd} 100p 20p 20p {ck_duty*666.67p-20p} 666.67p)
xslow1 slow_source slow_inverted vdd 0 bench_inverter fins=1
xslow2 slow_inverted ck_slow vdd 0 bench_stack_inverter fins=2

* The divider's input shares each clock
xdivider_fast ck_fast divider_fast vdd 0 bench_inverter fins=2
xdivider_slow ck_slow divider_slow vdd 0 bench_inverter fins=2
cwire_fast ck_fast 0 {0.15f*cap_spread}
cwire_slow ck_slow 0 {0.15f*cap_spread}

* Buffers and their spines at 3.0 and 1.5 GHz
xfast ck_fast near_fast far_fast vdd_fast 0 buffer
xslow ck_slow near_slow far_slow vdd 0 buffer

.control
tran 1p 12n 0 1p
meas tran supply find v(vdd) at=1n
let half = supply / 2

* Duty cycle at the far end, two cycles of each clock after start-up
meas tran fast_rise_a when v(far_fast)=$&half rise=10
meas tran fast_fall_a when v(far_fast)=$&half fall=10
meas tran fast_next_a when v(far_fast)=$&half rise=11
meas tran fast_rise_b when v(far_fast)=$&half rise=25
meas tran fast_fall_b when v(far_fast)=$&half fall=25
meas tran fast_next_b when v(far_fast)=$&half rise=26
meas tran slow_rise_a when v(far_slow)=$&half rise=5
meas tran slow_fall_a when v(far_slow)=$&half fall=5
meas tran slow_next_a when v(far_slow)=$&half rise=6
meas tran slow_rise_b when v(far_slow)=$&half rise=12
meas tran slow_fall_b when v(far_slow)=$&half fall=12
meas tran slow_next_b when v(far_slow)=$&half rise=13
let duty_fast_a = 100 * (fast_fall_a - fast_rise_a) / (fast_next_a - fast_rise_a)
let duty_fast_b = 100 * (fast_fall_b - fast_rise_b) / (fast_next_b - fast_rise_b)
let duty_slow_a = 100 * (slow_fall_a - slow_rise_a) / (slow_next_a - slow_rise_a)
let duty_slow_b = 100 * (slow_fall_b - slow_rise_b) / (slow_next_b - slow_rise_b)
let duties = vector(4)
let duties[0] = duty_fast_a
let duties[1] = duty_fast_b
let duties[2] = duty_slow_a
let duties[3] = duty_slow_b
let duty_min_pct = vecmin(duties)
let duty_max_pct = vecmax(duties)

* Duty cycle at the buffer's input, which must match the ring's
meas tran in_rise when v(ck_fast)=$&half rise=10
meas tran in_fall when v(ck_fast)=$&half fall=10
meas tran in_next when v(ck_fast)=$&half rise=11
let ck_duty_in_pct = 100 * (in_fall - in_rise) / (in_next - in_rise)

* Swing at the far end
meas tran far_low min v(far_fast) from=4n to=10n
meas tran far_high max v(far_fast) from=4n to=10n
let swing_pct = 100 * (far_high - far_low) / supply

* Clock edge at the buffer's input, 10 to 90 %
let low_level = 0.1 * supply
let high_level = 0.9 * supply
meas tran ck_rise trig v(ck_fast) val=$&low_level rise=10 targ v(ck_fast) val=$&high_level rise=10
meas tran ck_fall trig v(ck_fast) val=$&high_level fall=10 targ v(ck_fast) val=$&low_level fall=10
let ck_edge_ps = 0.5e12 * (ck_rise + ck_fall)

* Power of the 3.0 GHz buffer and spine over 18 whole cycles
meas tran fast_current avg i(vfast_supply) from=4n to=10n
let power_uw = -1e6 * fast_current * supply

print duty_min_pct duty_max_pct power_uw swing_pct ck_edge_ps ck_duty_in_pct
echo montile run complete
.endc
.end
