* montile pfd bench
* Three copies of the PFD, each loaded by a charge pump at code 6 with vctrl held by the
* pump's own mid-window preset: aligned inputs, ref first by 200 ps, fb first by 200 ps.

.param period=4n edge=20p lead=200p

* Supplies and bias
vdd vdd 0 {vdd}
ibias_a vdd ibias_a 10u
ibias_b vdd ibias_b 10u
ibias_c vdd ibias_c 10u

* Input clocks, each a pulse source through two inverters
vref_a ref_a_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vfb_a fb_a_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vref_b ref_b_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vfb_b fb_b_src 0 pulse(0 {vdd} {1n+lead} {edge} {edge} {period/2-edge} {period})
vref_c ref_c_src 0 pulse(0 {vdd} {1n+lead} {edge} {edge} {period/2-edge} {period})
vfb_c fb_c_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
.subckt bench_driver in out vdd
Nn1 mid in 0 0 nmos_lvt l=20n nfin=2 nf=1 asej={1*34n*2*27n} adej={1*34n*2*27n} psej={1*68n+1*2*27n} pdej={1*68n+1*2*27n}
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={1*34n*2*27n} adej={1*34n*2*27n} psej={1*68n+1*2*27n} pdej={1*68n+1*2*27n}
Nn2 out mid 0 0 nmos_lvt l=20n nfin=4 nf=1 asej={1*34n*4*27n} adej={1*34n*4*27n} psej={1*68n+1*4*27n} pdej={1*68n+1*4*27n}
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={1*34n*4*27n} adej={1*34n*4*27n} psej={1*68n+1*4*27n} pdej={1*68n+1*4*27n}
Cmid mid 0 {0.15f*cap_spread}
Cout out 0 {0.15f*cap_spread}
.ends
xdrive_ref_a ref_a_src ref_a vdd bench_driver
xdrive_fb_a fb_a_src fb_a vdd bench_driver
xdrive_ref_b ref_b_src ref_b vdd bench_driver
xdrive_fb_b fb_b_src fb_b vdd bench_driver
xdrive_ref_c ref_c_src ref_c vdd bench_driver
xdrive_fb_c fb_c_src fb_c vdd bench_driver

* Devices under test with their pump loads
xpfd_a ref_a fb_a up_a upb_a dn_a dnb_a vdd 0 pfd
xpump_a up_a upb_a dn_a dnb_a 0 vdd vdd 0 0 vdd vctrl_a ibias_a vdd 0 chargepump
xpfd_b ref_b fb_b up_b upb_b dn_b dnb_b vdd 0 pfd
xpump_b up_b upb_b dn_b dnb_b 0 vdd vdd 0 0 vdd vctrl_b ibias_b vdd 0 chargepump
xpfd_c ref_c fb_c up_c upb_c dn_c dnb_c vdd 0 pfd
xpump_c up_c upb_c dn_c dnb_c 0 vdd vdd 0 0 vdd vctrl_c ibias_c vdd 0 chargepump

* Start the operating point from idle outputs, since it fails to converge at ss and -40 C
* without a hint
.nodeset v(up_a)=0 v(upb_a)={vdd} v(dn_a)=0 v(dnb_a)={vdd}
.nodeset v(up_b)=0 v(upb_b)={vdd} v(dn_b)=0 v(dnb_b)={vdd}
.nodeset v(up_c)=0 v(upb_c)={vdd} v(dn_c)=0 v(dnb_c)={vdd}

* Tighten the step control, since the default charge tolerance exceeds the charge on a
* wire-loaded node and trap then stops at ff_0v735_m40c
.option method=trap trtol=1 chgtol=1e-16
.tran 5p 10n

.control
run
let half = v(vdd)[0]/2

* Edges of the third cycle, each output edge taken after the input edge that starts it
meas tran a_ref when v(ref_a)=$&half rise=3
meas tran a_fb when v(fb_a)=$&half rise=3
meas tran a_up_rise when v(up_a)=$&half rise=1 td=$&a_ref
meas tran a_up_fall when v(up_a)=$&half fall=1 td=$&a_up_rise
meas tran a_dn_rise when v(dn_a)=$&half rise=1 td=$&a_fb
meas tran a_dn_fall when v(dn_a)=$&half fall=1 td=$&a_dn_rise
meas tran a_upb_fall when v(upb_a)=$&half fall=1 td=$&a_ref
meas tran a_dnb_fall when v(dnb_a)=$&half fall=1 td=$&a_fb

* Ref first
meas tran b_ref when v(ref_b)=$&half rise=3
meas tran b_fb when v(fb_b)=$&half rise=3
meas tran b_up_rise when v(up_b)=$&half rise=1 td=$&b_ref
meas tran b_dn_rise when v(dn_b)=$&half rise=1 td=$&b_fb
meas tran b_dn_fall when v(dn_b)=$&half fall=1 td=$&b_dn_rise

* Fb first
meas tran c_ref when v(ref_c)=$&half rise=3
meas tran c_fb when v(fb_c)=$&half rise=3
meas tran c_up_rise when v(up_c)=$&half rise=1 td=$&c_ref
meas tran c_up_fall when v(up_c)=$&half fall=1 td=$&c_up_rise
meas tran c_dn_rise when v(dn_c)=$&half rise=1 td=$&c_fb

* Overlap and path delays in ps
let reset_ps = 1e12*(min(a_up_fall, a_dn_fall) - max(a_up_rise, a_dn_rise))
let reset_ref_first_ps = 1e12*(b_dn_fall - b_dn_rise)
let reset_fb_first_ps = 1e12*(c_up_fall - c_up_rise)
let skew_aligned_ps = 1e12*((a_up_rise - a_ref) - (a_dn_rise - a_fb))
let skew_ref_first_ps = 1e12*((b_up_rise - b_ref) - (b_dn_rise - b_fb))
let skew_fb_first_ps = 1e12*((c_up_rise - c_ref) - (c_dn_rise - c_fb))
let skew_ps = max(abs(skew_aligned_ps), max(abs(skew_ref_first_ps), abs(skew_fb_first_ps)))
let complement_ps = max(abs(1e12*(a_upb_fall - a_up_rise)), abs(1e12*(a_dnb_fall - a_dn_rise)))
echo "reset_ps = $&reset_ps"
echo "reset_ref_first_ps = $&reset_ref_first_ps"
echo "reset_fb_first_ps = $&reset_fb_first_ps"
echo "skew_ps = $&skew_ps"
echo "skew_aligned_ps = $&skew_aligned_ps"
echo "skew_ref_first_ps = $&skew_ref_first_ps"
echo "skew_fb_first_ps = $&skew_fb_first_ps"
echo "complement_ps = $&complement_ps"
echo montile run complete
.endc
.end
