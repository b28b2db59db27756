* montile pfd bench
* Three copies of the PFD for each trim code 0, 6 and 15, each loaded by a charge pump at that
* code with vctrl held by the pump's own mid-window preset: aligned inputs, ref first by 200 ps,
* fb first by 200 ps.

.param period=4n edge=20p lead=200p

* Supply
vdd vdd 0 {vdd}

* Input clocks, each a pulse source shared by the three codes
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

* One case: both clocks through two inverters each, the PFD, and its pump at a trim code with the
* mid preset on
.subckt pfd_case ref_src fb_src ref fb up upb dn dnb vdd trim3 trim2 trim1 trim0
ibias vdd ibias 10u
xdrive_ref ref_src ref vdd bench_driver
xdrive_fb fb_src fb vdd bench_driver
xpfd ref fb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb trim3 trim2 trim1 trim0 0 vdd vctrl ibias vdd 0 chargepump
.ends

* Devices under test with their pump loads, by case and code
xcase_a0 ref_a_src fb_a_src ref_a0 fb_a0 up_a0 upb_a0 dn_a0 dnb_a0 vdd 0 0 0 0 pfd_case
xcase_b0 ref_b_src fb_b_src ref_b0 fb_b0 up_b0 upb_b0 dn_b0 dnb_b0 vdd 0 0 0 0 pfd_case
xcase_c0 ref_c_src fb_c_src ref_c0 fb_c0 up_c0 upb_c0 dn_c0 dnb_c0 vdd 0 0 0 0 pfd_case
xcase_a6 ref_a_src fb_a_src ref_a6 fb_a6 up_a6 upb_a6 dn_a6 dnb_a6 vdd 0 vdd vdd 0 pfd_case
xcase_b6 ref_b_src fb_b_src ref_b6 fb_b6 up_b6 upb_b6 dn_b6 dnb_b6 vdd 0 vdd vdd 0 pfd_case
xcase_c6 ref_c_src fb_c_src ref_c6 fb_c6 up_c6 upb_c6 dn_c6 dnb_c6 vdd 0 vdd vdd 0 pfd_case
xcase_a15 ref_a_src fb_a_src ref_a15 fb_a15 up_a15 upb_a15 dn_a15 dnb_a15 vdd vdd vdd vdd vdd pfd_case
xcase_b15 ref_b_src fb_b_src ref_b15 fb_b15 up_b15 upb_b15 dn_b15 dnb_b15 vdd vdd vdd vdd vdd pfd_case
xcase_c15 ref_c_src fb_c_src ref_c15 fb_c15 up_c15 upb_c15 dn_c15 dnb_c15 vdd vdd vdd vdd vdd pfd_case

* Start the operating point from idle outputs
.nodeset v(up_a0)=0 v(upb_a0)={vdd} v(dn_a0)=0 v(dnb_a0)={vdd}
.nodeset v(up_b0)=0 v(upb_b0)={vdd} v(dn_b0)=0 v(dnb_b0)={vdd}
.nodeset v(up_c0)=0 v(upb_c0)={vdd} v(dn_c0)=0 v(dnb_c0)={vdd}
.nodeset v(up_a6)=0 v(upb_a6)={vdd} v(dn_a6)=0 v(dnb_a6)={vdd}
.nodeset v(up_b6)=0 v(upb_b6)={vdd} v(dn_b6)=0 v(dnb_b6)={vdd}
.nodeset v(up_c6)=0 v(upb_c6)={vdd} v(dn_c6)=0 v(dnb_c6)={vdd}
.nodeset v(up_a15)=0 v(upb_a15)={vdd} v(dn_a15)=0 v(dnb_a15)={vdd}
.nodeset v(up_b15)=0 v(upb_b15)={vdd} v(dn_b15)=0 v(dnb_b15)={vdd}
.nodeset v(up_c15)=0 v(upb_c15)={vdd} v(dn_c15)=0 v(dnb_c15)={vdd}

* Tighten the step control, since the default charge tolerance exceeds the charge on a
* wire-loaded node and trap then stops at ff_0v735_m40c
.option method=trap trtol=1 chgtol=1e-16

* Stop after the second cycle, whose figures came within 0.021 ps of the third cycle's at all
* three corners, for two thirds of the CPU
.tran 5p 6n

.control

* Fall back on a transient operating point, 1 us in steps of at most 100 ps, where gmin and source
* stepping fail, as they do at ss and -40 C. ngspice's default steps of 100 ns stop there with
* "timestep too small".
optran 1 1 1 100p 1u 0
run
let half = v(vdd)[0]/2

* Code 0: edges of the second cycle, each output edge taken after the input edge that starts it
meas tran a0_ref when v(ref_a0)=$&half rise=2
meas tran a0_fb when v(fb_a0)=$&half rise=2
meas tran a0_up_rise when v(up_a0)=$&half rise=1 td=$&a0_ref
meas tran a0_up_fall when v(up_a0)=$&half fall=1 td=$&a0_up_rise
meas tran a0_dn_rise when v(dn_a0)=$&half rise=1 td=$&a0_fb
meas tran a0_dn_fall when v(dn_a0)=$&half fall=1 td=$&a0_dn_rise
meas tran a0_upb_fall when v(upb_a0)=$&half fall=1 td=$&a0_ref
meas tran a0_dnb_fall when v(dnb_a0)=$&half fall=1 td=$&a0_fb
meas tran b0_ref when v(ref_b0)=$&half rise=2
meas tran b0_fb when v(fb_b0)=$&half rise=2
meas tran b0_up_rise when v(up_b0)=$&half rise=1 td=$&b0_ref
meas tran b0_dn_rise when v(dn_b0)=$&half rise=1 td=$&b0_fb
meas tran b0_dn_fall when v(dn_b0)=$&half fall=1 td=$&b0_dn_rise
meas tran c0_ref when v(ref_c0)=$&half rise=2
meas tran c0_fb when v(fb_c0)=$&half rise=2
meas tran c0_up_rise when v(up_c0)=$&half rise=1 td=$&c0_ref
meas tran c0_up_fall when v(up_c0)=$&half fall=1 td=$&c0_up_rise
meas tran c0_dn_rise when v(dn_c0)=$&half rise=1 td=$&c0_fb
let reset_code0_ps = 1e12*(min(a0_up_fall, a0_dn_fall) - max(a0_up_rise, a0_dn_rise))
let reset_ref_first_code0_ps = 1e12*(b0_dn_fall - b0_dn_rise)
let reset_fb_first_code0_ps = 1e12*(c0_up_fall - c0_up_rise)
let skew_aligned_code0_ps = 1e12*((a0_up_rise - a0_ref) - (a0_dn_rise - a0_fb))
let skew_ref_first_code0_ps = 1e12*((b0_up_rise - b0_ref) - (b0_dn_rise - b0_fb))
let skew_fb_first_code0_ps = 1e12*((c0_up_rise - c0_ref) - (c0_dn_rise - c0_fb))
let skew_code0_ps = max(abs(skew_aligned_code0_ps), max(abs(skew_ref_first_code0_ps), abs(skew_fb_first_code0_ps)))
let complement_code0_ps = max(abs(1e12*(a0_upb_fall - a0_up_rise)), abs(1e12*(a0_dnb_fall - a0_dn_rise)))

* Code 6: edges of the second cycle, each output edge taken after the input edge that starts it
meas tran a6_ref when v(ref_a6)=$&half rise=2
meas tran a6_fb when v(fb_a6)=$&half rise=2
meas tran a6_up_rise when v(up_a6)=$&half rise=1 td=$&a6_ref
meas tran a6_up_fall when v(up_a6)=$&half fall=1 td=$&a6_up_rise
meas tran a6_dn_rise when v(dn_a6)=$&half rise=1 td=$&a6_fb
meas tran a6_dn_fall when v(dn_a6)=$&half fall=1 td=$&a6_dn_rise
meas tran a6_upb_fall when v(upb_a6)=$&half fall=1 td=$&a6_ref
meas tran a6_dnb_fall when v(dnb_a6)=$&half fall=1 td=$&a6_fb
meas tran b6_ref when v(ref_b6)=$&half rise=2
meas tran b6_fb when v(fb_b6)=$&half rise=2
meas tran b6_up_rise when v(up_b6)=$&half rise=1 td=$&b6_ref
meas tran b6_dn_rise when v(dn_b6)=$&half rise=1 td=$&b6_fb
meas tran b6_dn_fall when v(dn_b6)=$&half fall=1 td=$&b6_dn_rise
meas tran c6_ref when v(ref_c6)=$&half rise=2
meas tran c6_fb when v(fb_c6)=$&half rise=2
meas tran c6_up_rise when v(up_c6)=$&half rise=1 td=$&c6_ref
meas tran c6_up_fall when v(up_c6)=$&half fall=1 td=$&c6_up_rise
meas tran c6_dn_rise when v(dn_c6)=$&half rise=1 td=$&c6_fb
let reset_code6_ps = 1e12*(min(a6_up_fall, a6_dn_fall) - max(a6_up_rise, a6_dn_rise))
let reset_ref_first_code6_ps = 1e12*(b6_dn_fall - b6_dn_rise)
let reset_fb_first_code6_ps = 1e12*(c6_up_fall - c6_up_rise)
let skew_aligned_code6_ps = 1e12*((a6_up_rise - a6_ref) - (a6_dn_rise - a6_fb))
let skew_ref_first_code6_ps = 1e12*((b6_up_rise - b6_ref) - (b6_dn_rise - b6_fb))
let skew_fb_first_code6_ps = 1e12*((c6_up_rise - c6_ref) - (c6_dn_rise - c6_fb))
let skew_code6_ps = max(abs(skew_aligned_code6_ps), max(abs(skew_ref_first_code6_ps), abs(skew_fb_first_code6_ps)))
let complement_code6_ps = max(abs(1e12*(a6_upb_fall - a6_up_rise)), abs(1e12*(a6_dnb_fall - a6_dn_rise)))

* Code 15: edges of the second cycle, each output edge taken after the input edge that starts it
meas tran a15_ref when v(ref_a15)=$&half rise=2
meas tran a15_fb when v(fb_a15)=$&half rise=2
meas tran a15_up_rise when v(up_a15)=$&half rise=1 td=$&a15_ref
meas tran a15_up_fall when v(up_a15)=$&half fall=1 td=$&a15_up_rise
meas tran a15_dn_rise when v(dn_a15)=$&half rise=1 td=$&a15_fb
meas tran a15_dn_fall when v(dn_a15)=$&half fall=1 td=$&a15_dn_rise
meas tran a15_upb_fall when v(upb_a15)=$&half fall=1 td=$&a15_ref
meas tran a15_dnb_fall when v(dnb_a15)=$&half fall=1 td=$&a15_fb
meas tran b15_ref when v(ref_b15)=$&half rise=2
meas tran b15_fb when v(fb_b15)=$&half rise=2
meas tran b15_up_rise when v(up_b15)=$&half rise=1 td=$&b15_ref
meas tran b15_dn_rise when v(dn_b15)=$&half rise=1 td=$&b15_fb
meas tran b15_dn_fall when v(dn_b15)=$&half fall=1 td=$&b15_dn_rise
meas tran c15_ref when v(ref_c15)=$&half rise=2
meas tran c15_fb when v(fb_c15)=$&half rise=2
meas tran c15_up_rise when v(up_c15)=$&half rise=1 td=$&c15_ref
meas tran c15_up_fall when v(up_c15)=$&half fall=1 td=$&c15_up_rise
meas tran c15_dn_rise when v(dn_c15)=$&half rise=1 td=$&c15_fb
let reset_code15_ps = 1e12*(min(a15_up_fall, a15_dn_fall) - max(a15_up_rise, a15_dn_rise))
let reset_ref_first_code15_ps = 1e12*(b15_dn_fall - b15_dn_rise)
let reset_fb_first_code15_ps = 1e12*(c15_up_fall - c15_up_rise)
let skew_aligned_code15_ps = 1e12*((a15_up_rise - a15_ref) - (a15_dn_rise - a15_fb))
let skew_ref_first_code15_ps = 1e12*((b15_up_rise - b15_ref) - (b15_dn_rise - b15_fb))
let skew_fb_first_code15_ps = 1e12*((c15_up_rise - c15_ref) - (c15_dn_rise - c15_fb))
let skew_code15_ps = max(abs(skew_aligned_code15_ps), max(abs(skew_ref_first_code15_ps), abs(skew_fb_first_code15_ps)))
let complement_code15_ps = max(abs(1e12*(a15_upb_fall - a15_up_rise)), abs(1e12*(a15_dnb_fall - a15_dn_rise)))

* Worst over the codes: each reset pulse furthest from the middle of its 40 to 60 ps band, the
* largest skew and complement delay
let reset_ps = reset_code0_ps
if abs(reset_code6_ps - 50) > abs(reset_ps - 50)
  let reset_ps = reset_code6_ps
end
if abs(reset_code15_ps - 50) > abs(reset_ps - 50)
  let reset_ps = reset_code15_ps
end
let reset_ref_first_ps = reset_ref_first_code0_ps
if abs(reset_ref_first_code6_ps - 50) > abs(reset_ref_first_ps - 50)
  let reset_ref_first_ps = reset_ref_first_code6_ps
end
if abs(reset_ref_first_code15_ps - 50) > abs(reset_ref_first_ps - 50)
  let reset_ref_first_ps = reset_ref_first_code15_ps
end
let reset_fb_first_ps = reset_fb_first_code0_ps
if abs(reset_fb_first_code6_ps - 50) > abs(reset_fb_first_ps - 50)
  let reset_fb_first_ps = reset_fb_first_code6_ps
end
if abs(reset_fb_first_code15_ps - 50) > abs(reset_fb_first_ps - 50)
  let reset_fb_first_ps = reset_fb_first_code15_ps
end
let skew_ps = max(skew_code0_ps, max(skew_code6_ps, skew_code15_ps))
let complement_ps = max(complement_code0_ps, max(complement_code6_ps, complement_code15_ps))

echo "reset_ps = $&reset_ps"
echo "reset_ref_first_ps = $&reset_ref_first_ps"
echo "reset_fb_first_ps = $&reset_fb_first_ps"
echo "skew_ps = $&skew_ps"
echo "complement_ps = $&complement_ps"
echo "reset_code0_ps = $&reset_code0_ps"
echo "reset_ref_first_code0_ps = $&reset_ref_first_code0_ps"
echo "reset_fb_first_code0_ps = $&reset_fb_first_code0_ps"
echo "skew_code0_ps = $&skew_code0_ps"
echo "skew_aligned_code0_ps = $&skew_aligned_code0_ps"
echo "skew_ref_first_code0_ps = $&skew_ref_first_code0_ps"
echo "skew_fb_first_code0_ps = $&skew_fb_first_code0_ps"
echo "complement_code0_ps = $&complement_code0_ps"
echo "reset_code6_ps = $&reset_code6_ps"
echo "reset_ref_first_code6_ps = $&reset_ref_first_code6_ps"
echo "reset_fb_first_code6_ps = $&reset_fb_first_code6_ps"
echo "skew_code6_ps = $&skew_code6_ps"
echo "skew_aligned_code6_ps = $&skew_aligned_code6_ps"
echo "skew_ref_first_code6_ps = $&skew_ref_first_code6_ps"
echo "skew_fb_first_code6_ps = $&skew_fb_first_code6_ps"
echo "complement_code6_ps = $&complement_code6_ps"
echo "reset_code15_ps = $&reset_code15_ps"
echo "reset_ref_first_code15_ps = $&reset_ref_first_code15_ps"
echo "reset_fb_first_code15_ps = $&reset_fb_first_code15_ps"
echo "skew_code15_ps = $&skew_code15_ps"
echo "skew_aligned_code15_ps = $&skew_aligned_code15_ps"
echo "skew_ref_first_code15_ps = $&skew_ref_first_code15_ps"
echo "skew_fb_first_code15_ps = $&skew_fb_first_code15_ps"
echo "complement_code15_ps = $&complement_code15_ps"
echo montile run complete
.endc
.end
