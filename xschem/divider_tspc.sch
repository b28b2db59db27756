v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flip-flop with keeper} 40 20 0 0 0.5 0.5 {}
C {asap7/pfet_lvt.sym} 80 200 0 0 {name=NP1 nfin=2 nf=1}
C {lab_pin.sym} 60 200 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 100 170 0 1 {name=l2 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 100 230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input stage, transparent while clk is low} 125 242 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 340 200 0 0 {name=NP2 nfin=2 nf=1}
C {lab_pin.sym} 320 200 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 360 170 0 1 {name=l6 sig_type=std_logic lab=x}
C {lab_pin.sym} 360 230 0 1 {name=l7 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 360 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2 fins each to match the single pull-down} 385 242 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 600 200 0 0 {name=NN1 nfin=1 nf=1}
C {lab_pin.sym} 580 200 0 0 {name=l9 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 170 0 1 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 340 0 0 {name=NP3 nfin=2 nf=1}
C {lab_pin.sym} 60 340 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 100 310 0 1 {name=l14 sig_type=std_logic lab=y}
C {lab_pin.sym} 100 370 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 340 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {precharge of y while clk is low} 125 382 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 340 0 0 {name=NN2 nfin=2 nf=1}
C {lab_pin.sym} 320 340 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 360 310 0 1 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 360 370 0 1 {name=l19 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 360 340 0 1 {name=l20 sig_type=std_logic lab=vss}
T {evaluate on the rising clock edge} 385 382 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 600 340 0 0 {name=NN3 nfin=2 nf=1}
C {lab_pin.sym} 580 340 0 0 {name=l21 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 310 0 1 {name=l22 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 620 370 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 340 0 1 {name=l24 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 480 0 0 {name=NP4 nfin=2 nf=1}
C {lab_pin.sym} 60 480 0 0 {name=l25 sig_type=std_logic lab=y}
C {lab_pin.sym} 100 450 0 1 {name=l26 sig_type=std_logic lab=qn}
C {lab_pin.sym} 100 510 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 480 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {output stage drives qn while clk is high} 125 522 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 480 0 0 {name=NN4 nfin=3 nf=1}
C {lab_pin.sym} 320 480 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 360 450 0 1 {name=l30 sig_type=std_logic lab=qn}
C {lab_pin.sym} 360 510 0 1 {name=l31 sig_type=std_logic lab=qn_n}
C {lab_pin.sym} 360 480 0 1 {name=l32 sig_type=std_logic lab=vss}
T {3 fins, so that the stack overrides the keeper} 385 522 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 600 480 0 0 {name=NN5 nfin=3 nf=1}
C {lab_pin.sym} 580 480 0 0 {name=l33 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 450 0 1 {name=l34 sig_type=std_logic lab=qn_n}
C {lab_pin.sym} 620 510 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 480 0 1 {name=l36 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 620 0 0 {name=NP5 nfin=2 nf=1}
C {lab_pin.sym} 60 620 0 0 {name=l37 sig_type=std_logic lab=qn}
C {lab_pin.sym} 100 590 0 1 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} 100 650 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 620 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {q buffer, 2 fins} 125 662 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 620 0 0 {name=NN6 nfin=2 nf=1}
C {lab_pin.sym} 320 620 0 0 {name=l41 sig_type=std_logic lab=qn}
C {lab_pin.sym} 360 590 0 1 {name=l42 sig_type=std_logic lab=q}
C {lab_pin.sym} 360 650 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 620 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 760 0 0 {name=NP6 nfin=1 nf=1}
C {lab_pin.sym} 60 760 0 0 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 100 730 0 1 {name=l46 sig_type=std_logic lab=qn}
C {lab_pin.sym} 100 790 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 760 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {keeper, 1 fin, holds qn through long low clock phases at 1 GHz and 125 C} 125 802 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 760 0 0 {name=NN7 nfin=1 nf=1}
C {lab_pin.sym} 320 760 0 0 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} 360 730 0 1 {name=l50 sig_type=std_logic lab=qn}
C {lab_pin.sym} 360 790 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 760 0 1 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 80 900 0 0 {name=Cw1 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 80 870 0 1 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 80 930 0 1 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 340 900 0 0 {name=Cw2 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 340 870 0 1 {name=l55 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 340 930 0 1 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 600 900 0 0 {name=Cw3 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 600 870 0 1 {name=l57 sig_type=std_logic lab=y}
C {lab_pin.sym} 600 930 0 1 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 860 900 0 0 {name=Cw4 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 860 870 0 1 {name=l59 sig_type=std_logic lab=y_n}
C {lab_pin.sym} 860 930 0 1 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 1120 900 0 0 {name=Cw5 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1120 870 0 1 {name=l61 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1120 930 0 1 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 1380 900 0 0 {name=Cw6 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1380 870 0 1 {name=l63 sig_type=std_logic lab=qn_n}
C {lab_pin.sym} 1380 930 0 1 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 80 1040 0 0 {name=Cw7 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 80 1010 0 1 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 80 1070 0 1 {name=l66 sig_type=std_logic lab=vss}
C {ipin.sym} 60 100 0 0 {name=p1 lab=clk}
C {ipin.sym} 220 100 0 0 {name=p2 lab=d}
C {opin.sym} 380 100 0 0 {name=p3 lab=q}
C {opin.sym} 540 100 0 0 {name=p4 lab=qn}
C {iopin.sym} 700 100 0 0 {name=p5 lab=vdd}
C {iopin.sym} 860 100 0 0 {name=p6 lab=vss}
