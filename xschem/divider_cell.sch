v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-2/3 cell} 40 20 0 0 0.5 0.5 {}
C {divider_tspc.sym} 80 200 0 0 {name=xa}
C {lab_pin.sym} 0 200 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 220 0 0 {name=l2 sig_type=std_logic lab=da}
C {lab_pin.sym} 160 200 0 1 {name=l3 sig_type=std_logic lab=an}
C {lab_pin.sym} 160 220 0 1 {name=l4 sig_type=std_logic lab=a}
C {lab_pin.sym} 60 280 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 280 0 1 {name=l6 sig_type=std_logic lab=vss}
T {prescaler flop a (fo)} 20 255 0 0 0.2 0.2 {}
C {divider_tspc.sym} 340 200 0 0 {name=xm}
C {lab_pin.sym} 260 200 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 260 220 0 0 {name=l8 sig_type=std_logic lab=dm}
C {lab_pin.sym} 420 200 0 1 {name=l9 sig_type=std_logic lab=mn}
C {lab_pin.sym} 420 220 0 1 {name=l10 sig_type=std_logic lab=m}
C {lab_pin.sym} 320 280 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 280 0 1 {name=l12 sig_type=std_logic lab=vss}
T {end-of-cycle flop m (mod_out)} 280 255 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 80 340 0 0 {name=NP1 nfin=2 nf=1}
C {lab_pin.sym} 60 340 0 0 {name=l13 sig_type=std_logic lab=m}
C {lab_pin.sym} 100 310 0 1 {name=l14 sig_type=std_logic lab=tn}
C {lab_pin.sym} 100 370 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 340 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {swallow when m and p} 125 382 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 340 340 0 0 {name=NP2 nfin=2 nf=1}
C {lab_pin.sym} 320 340 0 0 {name=l17 sig_type=std_logic lab=p}
C {lab_pin.sym} 360 310 0 1 {name=l18 sig_type=std_logic lab=tn}
C {lab_pin.sym} 360 370 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 340 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 600 340 0 0 {name=NN1 nfin=2 nf=1}
C {lab_pin.sym} 580 340 0 0 {name=l21 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 310 0 1 {name=l22 sig_type=std_logic lab=tn}
C {lab_pin.sym} 620 370 0 1 {name=l23 sig_type=std_logic lab=tn_n_1}
C {lab_pin.sym} 620 340 0 1 {name=l24 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 860 340 0 0 {name=NN2 nfin=2 nf=1}
C {lab_pin.sym} 840 340 0 0 {name=l25 sig_type=std_logic lab=p}
C {lab_pin.sym} 880 310 0 1 {name=l26 sig_type=std_logic lab=tn_n_1}
C {lab_pin.sym} 880 370 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 340 0 1 {name=l28 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 480 0 0 {name=NP3 nfin=2 nf=1}
C {lab_pin.sym} 60 480 0 0 {name=l29 sig_type=std_logic lab=an}
C {lab_pin.sym} 100 450 0 1 {name=l30 sig_type=std_logic lab=da}
C {lab_pin.sym} 100 510 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 480 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {a next = not a, not swallow, run} 125 522 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 340 480 0 0 {name=NP4 nfin=2 nf=1}
C {lab_pin.sym} 320 480 0 0 {name=l33 sig_type=std_logic lab=tn}
C {lab_pin.sym} 360 450 0 1 {name=l34 sig_type=std_logic lab=da}
C {lab_pin.sym} 360 510 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 480 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 600 480 0 0 {name=NP5 nfin=2 nf=1}
C {lab_pin.sym} 580 480 0 0 {name=l37 sig_type=std_logic lab=run}
C {lab_pin.sym} 620 450 0 1 {name=l38 sig_type=std_logic lab=da}
C {lab_pin.sym} 620 510 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 480 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 860 480 0 0 {name=NN3 nfin=2 nf=1}
C {lab_pin.sym} 840 480 0 0 {name=l41 sig_type=std_logic lab=an}
C {lab_pin.sym} 880 450 0 1 {name=l42 sig_type=std_logic lab=da}
C {lab_pin.sym} 880 510 0 1 {name=l43 sig_type=std_logic lab=da_n_2}
C {lab_pin.sym} 880 480 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 1120 480 0 0 {name=NN4 nfin=2 nf=1}
C {lab_pin.sym} 1100 480 0 0 {name=l45 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1140 450 0 1 {name=l46 sig_type=std_logic lab=da_n_2}
C {lab_pin.sym} 1140 510 0 1 {name=l47 sig_type=std_logic lab=da_n_3}
C {lab_pin.sym} 1140 480 0 1 {name=l48 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 1380 480 0 0 {name=NN5 nfin=2 nf=1}
C {lab_pin.sym} 1360 480 0 0 {name=l49 sig_type=std_logic lab=run}
C {lab_pin.sym} 1400 450 0 1 {name=l50 sig_type=std_logic lab=da_n_3}
C {lab_pin.sym} 1400 510 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 480 0 1 {name=l52 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 620 0 0 {name=NP6 nfin=1 nf=1}
C {lab_pin.sym} 60 620 0 0 {name=l53 sig_type=std_logic lab=run}
C {lab_pin.sym} 100 590 0 1 {name=l54 sig_type=std_logic lab=hold}
C {lab_pin.sym} 100 650 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 620 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {hold, minimum size} 125 662 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 620 0 0 {name=NN6 nfin=1 nf=1}
C {lab_pin.sym} 320 620 0 0 {name=l57 sig_type=std_logic lab=run}
C {lab_pin.sym} 360 590 0 1 {name=l58 sig_type=std_logic lab=hold}
C {lab_pin.sym} 360 650 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 620 0 1 {name=l60 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 760 0 0 {name=NP7 nfin=2 nf=1}
C {lab_pin.sym} 60 760 0 0 {name=l61 sig_type=std_logic lab=a}
C {lab_pin.sym} 100 730 0 1 {name=l62 sig_type=std_logic lab=dm_p_4}
C {lab_pin.sym} 100 790 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 760 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {m next = a and mod_in, or hold} 125 802 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 340 760 0 0 {name=NP8 nfin=2 nf=1}
C {lab_pin.sym} 320 760 0 0 {name=l65 sig_type=std_logic lab=mod_in}
C {lab_pin.sym} 360 730 0 1 {name=l66 sig_type=std_logic lab=dm_p_4}
C {lab_pin.sym} 360 790 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 760 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 600 760 0 0 {name=NP9 nfin=2 nf=1}
C {lab_pin.sym} 580 760 0 0 {name=l69 sig_type=std_logic lab=hold}
C {lab_pin.sym} 620 730 0 1 {name=l70 sig_type=std_logic lab=dm}
C {lab_pin.sym} 620 790 0 1 {name=l71 sig_type=std_logic lab=dm_p_4}
C {lab_pin.sym} 620 760 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 860 760 0 0 {name=NN7 nfin=2 nf=1}
C {lab_pin.sym} 840 760 0 0 {name=l73 sig_type=std_logic lab=a}
C {lab_pin.sym} 880 730 0 1 {name=l74 sig_type=std_logic lab=dm}
C {lab_pin.sym} 880 790 0 1 {name=l75 sig_type=std_logic lab=dm_n_5}
C {lab_pin.sym} 880 760 0 1 {name=l76 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 1120 760 0 0 {name=NN8 nfin=2 nf=1}
C {lab_pin.sym} 1100 760 0 0 {name=l77 sig_type=std_logic lab=mod_in}
C {lab_pin.sym} 1140 730 0 1 {name=l78 sig_type=std_logic lab=dm_n_5}
C {lab_pin.sym} 1140 790 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 760 0 1 {name=l80 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 1380 760 0 0 {name=NN9 nfin=2 nf=1}
C {lab_pin.sym} 1360 760 0 0 {name=l81 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1400 730 0 1 {name=l82 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1400 790 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 760 0 1 {name=l84 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 900 0 0 {name=NP10 nfin=4 nf=1}
C {lab_pin.sym} 60 900 0 0 {name=l85 sig_type=std_logic lab=an}
C {lab_pin.sym} 100 870 0 1 {name=l86 sig_type=std_logic lab=fo}
C {lab_pin.sym} 100 930 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 900 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {fo drives the next cell's clock, 4 fins} 125 942 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 900 0 0 {name=NN10 nfin=4 nf=1}
C {lab_pin.sym} 320 900 0 0 {name=l89 sig_type=std_logic lab=an}
C {lab_pin.sym} 360 870 0 1 {name=l90 sig_type=std_logic lab=fo}
C {lab_pin.sym} 360 930 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 900 0 1 {name=l92 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 600 900 0 0 {name=NP11 nfin=2 nf=1}
C {lab_pin.sym} 580 900 0 0 {name=l93 sig_type=std_logic lab=mn}
C {lab_pin.sym} 620 870 0 1 {name=l94 sig_type=std_logic lab=mod_out}
C {lab_pin.sym} 620 930 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 900 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {mod_out, 2 fins} 645 942 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 860 900 0 0 {name=NN11 nfin=2 nf=1}
C {lab_pin.sym} 840 900 0 0 {name=l97 sig_type=std_logic lab=mn}
C {lab_pin.sym} 880 870 0 1 {name=l98 sig_type=std_logic lab=mod_out}
C {lab_pin.sym} 880 930 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 900 0 1 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 80 1040 0 0 {name=Cw1 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 80 1010 0 1 {name=l101 sig_type=std_logic lab=da}
C {lab_pin.sym} 80 1070 0 1 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 340 1040 0 0 {name=Cw2 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 340 1010 0 1 {name=l103 sig_type=std_logic lab=da_n_2}
C {lab_pin.sym} 340 1070 0 1 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 600 1040 0 0 {name=Cw3 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 600 1010 0 1 {name=l105 sig_type=std_logic lab=da_n_3}
C {lab_pin.sym} 600 1070 0 1 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 860 1040 0 0 {name=Cw4 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 860 1010 0 1 {name=l107 sig_type=std_logic lab=dm}
C {lab_pin.sym} 860 1070 0 1 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1040 0 0 {name=Cw5 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1120 1010 0 1 {name=l109 sig_type=std_logic lab=dm_n_5}
C {lab_pin.sym} 1120 1070 0 1 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 1380 1040 0 0 {name=Cw6 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1380 1010 0 1 {name=l111 sig_type=std_logic lab=dm_p_4}
C {lab_pin.sym} 1380 1070 0 1 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 80 1180 0 0 {name=Cw7 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 80 1150 0 1 {name=l113 sig_type=std_logic lab=hold}
C {lab_pin.sym} 80 1210 0 1 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 340 1180 0 0 {name=Cw8 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 340 1150 0 1 {name=l115 sig_type=std_logic lab=tn}
C {lab_pin.sym} 340 1210 0 1 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 600 1180 0 0 {name=Cw9 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 600 1150 0 1 {name=l117 sig_type=std_logic lab=tn_n_1}
C {lab_pin.sym} 600 1210 0 1 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 860 1180 0 0 {name=Cw10 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 860 1150 0 1 {name=l119 sig_type=std_logic lab=fo}
C {lab_pin.sym} 860 1210 0 1 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1180 0 0 {name=Cw11 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1120 1150 0 1 {name=l121 sig_type=std_logic lab=mod_out}
C {lab_pin.sym} 1120 1210 0 1 {name=l122 sig_type=std_logic lab=vss}
C {ipin.sym} 60 100 0 0 {name=p1 lab=clk}
C {ipin.sym} 220 100 0 0 {name=p2 lab=p}
C {ipin.sym} 380 100 0 0 {name=p3 lab=mod_in}
C {ipin.sym} 540 100 0 0 {name=p4 lab=run}
C {opin.sym} 700 100 0 0 {name=p5 lab=fo}
C {opin.sym} 860 100 0 0 {name=p6 lab=mod_out}
C {iopin.sym} 1020 100 0 0 {name=p7 lab=vdd}
C {iopin.sym} 1180 100 0 0 {name=p8 lab=vss}
