v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vctrl}
C {opin.sym} -600 -360 0 0 {name=p2 lab=vreg}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=ibias}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vss}
T {regulator: NMOS-input error amplifier sized for noise, mirrored drive of the PMOS pass device, standing load} -600 -550 0 0 0.4 0.4 {}
C {asap7/nfet_lvt.sym} 0 0 0 0 {name=N1 nfin=4 nf=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=bias_stack}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode for the 10 uA input, 8 fins so that its mirrors run at 1.25 uA a fin and the tail keeps its current down to low vctrl} 60 -10 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 0 100 0 0 {name=N2 nfin=4 nf=2}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=bias_stack}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {asap7/nfet_lvt.sym} 300 0 0 0 {name=N3 nfin=4 nf=64}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=tail_stack}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
T {tail, 320 uA from a 1:32 mirror: the input noise falls with the pair current} 360 -10 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 300 100 0 0 {name=N4 nfin=4 nf=64}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=tail_stack}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
C {asap7/nfet_lvt.sym} 600 -200 0 0 {name=N5 nfin=4 nf=64}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=vreg}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=pair_fb}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=vss}
T {input pair, stacked for gain, 256 fins at 160 uA for weak inversion, low noise and low vctrl reach} 660 -210 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 600 -100 0 0 {name=N6 nfin=4 nf=64}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=pair_fb}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=vreg}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=vss}
C {asap7/nfet_lvt.sym} 900 -200 0 0 {name=N7 nfin=4 nf=64}
C {lab_pin.sym} 920 -230 0 1 {name=l25 lab=amp}
C {lab_pin.sym} 880 -200 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 920 -170 0 1 {name=l27 lab=pair_ref}
C {lab_pin.sym} 920 -200 0 1 {name=l28 lab=vss}
C {asap7/nfet_lvt.sym} 900 -100 0 0 {name=N8 nfin=4 nf=64}
C {lab_pin.sym} 920 -130 0 1 {name=l29 lab=pair_ref}
C {lab_pin.sym} 880 -100 0 0 {name=l30 lab=vctrl}
C {lab_pin.sym} 920 -70 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 920 -100 0 1 {name=l32 lab=vss}
C {asap7/pfet_lvt.sym} 600 -350 0 0 {name=N9 nfin=4 nf=96}
C {lab_pin.sym} 620 -380 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} 580 -350 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 620 -320 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 -350 0 1 {name=l36 lab=vdd}
T {mirror load, 384 fins at 160 uA: its small drop leaves the pair headroom at high vctrl and sets amp near its old level for N11} 660 -360 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 900 -350 0 0 {name=N10 nfin=4 nf=96}
C {lab_pin.sym} 920 -380 0 1 {name=l37 lab=amp}
C {lab_pin.sym} 880 -350 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 920 -320 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 920 -350 0 1 {name=l40 lab=vdd}
C {asap7/pfet_lvt.sym} 1200 -350 0 0 {name=N11 nfin=4 nf=10}
C {lab_pin.sym} 1220 -380 0 1 {name=l41 lab=drive}
C {lab_pin.sym} 1180 -350 0 0 {name=l42 lab=amp}
C {lab_pin.sym} 1220 -320 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 -350 0 1 {name=l44 lab=vdd}
T {second stage, referred to vdd like amp, density near the mirror's} 1260 -360 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 1200 -100 0 0 {name=N12 nfin=4 nf=2}
C {lab_pin.sym} 1220 -130 0 1 {name=l45 lab=drive}
C {lab_pin.sym} 1180 -100 0 0 {name=l46 lab=drive}
C {lab_pin.sym} 1220 -70 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l48 lab=vss}
T {diode, 8 fins} 1260 -110 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 1500 -100 0 0 {name=N13 nfin=4 nf=2}
C {lab_pin.sym} 1520 -130 0 1 {name=l49 lab=pgate}
C {lab_pin.sym} 1480 -100 0 0 {name=l50 lab=drive}
C {lab_pin.sym} 1520 -70 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1520 -100 0 1 {name=l52 lab=vss}
T {1:1 into the pass diode} 1560 -110 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 1500 -350 0 0 {name=N14 nfin=4 nf=4}
C {lab_pin.sym} 1520 -380 0 1 {name=l53 lab=pgate}
C {lab_pin.sym} 1480 -350 0 0 {name=l54 lab=pgate}
C {lab_pin.sym} 1520 -320 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 -350 0 1 {name=l56 lab=vdd}
T {diode, 16 fins, 1:32 into the pass device} 1560 -360 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 1800 -350 0 0 {name=N15 nfin=4 nf=128}
C {lab_pin.sym} 1820 -380 0 1 {name=l57 lab=vreg}
C {lab_pin.sym} 1780 -350 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 1820 -320 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 -350 0 1 {name=l60 lab=vdd}
T {pass device, 512 fins stay saturated at a 100 mV drop with the standing current added} 1860 -360 0 0 0.2 0.2 {}
C {capa.sym} 2100 -250 0 0 {name=C1 m=1 value="\{65p*cap_spread\}"}
C {lab_pin.sym} 2100 -280 0 1 {name=l61 lab=vreg}
C {lab_pin.sym} 2100 -220 0 1 {name=l62 lab=vss}
T {decoupling, sets the dominant pole: 65 pF puts the crossover above 100 MHz at the top of the window at ss} 2130 -260 0 0 0.2 0.2 {}
T {0.30 fF of estimated wire on each local net, which doubles the 0.15 fF of other blocks' nets for margin in the regulator and the ring} -600 320 0 0 0.3 0.3 {}
C {capa.sym} -600 400 0 0 {name=C2 m=1 value="\{0.30f*cap_spread\}"}
C {lab_pin.sym} -600 370 0 1 {name=l63 lab=bias_stack}
C {lab_pin.sym} -600 430 0 1 {name=l64 lab=vss}
C {capa.sym} -520 400 0 0 {name=C3 m=1 value="\{0.30f*cap_spread\}"}
C {lab_pin.sym} -520 370 0 1 {name=l65 lab=tail}
C {lab_pin.sym} -520 430 0 1 {name=l66 lab=vss}
C {capa.sym} -440 400 0 0 {name=C4 m=1 value="\{0.30f*cap_spread\}"}
C {lab_pin.sym} -440 370 0 1 {name=l67 lab=tail_stack}
C {lab_pin.sym} -440 430 0 1 {name=l68 lab=vss}
C {capa.sym} -360 400 0 0 {name=C5 m=1 value="\{0.30f*cap_spread\}"}
C {lab_pin.sym} -360 370 0 1 {name=l69 lab=mirror}
C {lab_pin.sym} -360 430 0 1 {name=l70 lab=vss}
C {capa.sym} -280 400 0 0 {name=C6 m=1 value="\{0.30f*cap_spread\}"}
C {lab_pin.sym} -280 370 0 1 {name=l71 lab=vreg}
C {lab_pin.sym} -280 430 0 1 {name=l72 lab=vss}
C {capa.sym} -200 400 0 0 {name=C7 m=1 value="\{0.30f*cap_spread\}"}
C {lab_pin.sym} -200 370 0 1 {name=l73 lab=pair_fb}
C {lab_pin.sym} -200 430 0 1 {name=l74 lab=vss}
C {capa.sym} -120 400 0 0 {name=C8 m=1 value="\{0.30f*cap_spread\}"}
C {lab_pin.sym} -120 370 0 1 {name=l75 lab=amp}
C {lab_pin.sym} -120 430 0 1 {name=l76 lab=vss}
C {capa.sym} -40 400 0 0 {name=C9 m=1 value="\{0.30f*cap_spread\}"}
C {lab_pin.sym} -40 370 0 1 {name=l77 lab=pair_ref}
C {lab_pin.sym} -40 430 0 1 {name=l78 lab=vss}
C {capa.sym} 40 400 0 0 {name=C10 m=1 value="\{0.30f*cap_spread\}"}
C {lab_pin.sym} 40 370 0 1 {name=l79 lab=drive}
C {lab_pin.sym} 40 430 0 1 {name=l80 lab=vss}
C {capa.sym} 120 400 0 0 {name=C11 m=1 value="\{0.30f*cap_spread\}"}
C {lab_pin.sym} 120 370 0 1 {name=l81 lab=pgate}
C {lab_pin.sym} 120 430 0 1 {name=l82 lab=vss}
C {asap7/nfet_lvt.sym} 2400 -250 0 0 {name=N16 nfin=4 nf=30}
C {lab_pin.sym} 2420 -280 0 1 {name=l94 lab=vreg}
C {lab_pin.sym} 2380 -250 0 0 {name=l95 lab=ibias}
C {lab_pin.sym} 2420 -220 0 1 {name=l96 lab=standing_stack}
C {lab_pin.sym} 2420 -250 0 1 {name=l97 lab=vss}
T {standing load, 150 uA from a 1:15 mirror: keeps the pass device's drive, and so the crossover, above 100 MHz in band 0 at the window's bottom} 2460 -260 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 2400 -150 0 0 {name=N17 nfin=4 nf=30}
C {lab_pin.sym} 2420 -180 0 1 {name=l98 lab=standing_stack}
C {lab_pin.sym} 2380 -150 0 0 {name=l99 lab=ibias}
C {lab_pin.sym} 2420 -120 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 2420 -150 0 1 {name=l101 lab=vss}
C {capa.sym} 280 400 0 0 {name=C14 m=1 value="\{0.30f*cap_spread\}"}
C {lab_pin.sym} 280 370 0 1 {name=l104 lab=standing_stack}
C {lab_pin.sym} 280 430 0 1 {name=l105 lab=vss}
