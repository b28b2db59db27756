v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loopfilter: series R and C1 with shunt C2} -400 -400 0 0 0.8 0.8 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
T {Filter} 0 -330 0 0 0.4 0.4 {}
C {res.sym} 0 -200 0 0 {name=R1 value="\{1.85k*res_spread\}" m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 -170 0 1 {name=l2 sig_type=std_logic lab=zero}
T {10 MHz at trim code 6 for the 11.8 GHz/V measured at 3.0 GHz, typical} 110 -210 0 0 0.2 0.2 {}
C {capa.sym} 0 -100 0 0 {name=C1 value="\{131p*cap_spread\}" m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 0 -70 0 1 {name=l4 sig_type=std_logic lab=vss}
T {zero at 655 kHz with R} 110 -110 0 0 0.2 0.2 {}
C {capa.sym} 0 0 0 0 {name=C2 value="\{1.31p*cap_spread\}" m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l5 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l6 sig_type=std_logic lab=vss}
T {C1/100, ripple pole} 110 -10 0 0 0.2 0.2 {}
T {Wire load, 0.15 fF on each local net} 420 -330 0 0 0.4 0.4 {}
C {capa.sym} 420 -200 0 0 {name=Cwire_zero value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 420 -230 0 1 {name=l7 sig_type=std_logic lab=zero}
C {lab_pin.sym} 420 -170 0 1 {name=l8 sig_type=std_logic lab=vss}
