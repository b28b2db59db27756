v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Programmable divider, 4 to 15} 40 20 0 0 0.5 0.5 {}
C {asap7/pfet_lvt.sym} 80 200 0 0 {name=NP1 nfin=2 nf=1}
C {lab_pin.sym} 60 200 0 0 {name=l1 sig_type=std_logic lab=ck}
C {lab_pin.sym} 100 170 0 1 {name=l2 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 100 230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ck input, 2 fins of load on the ring} 125 242 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 200 0 0 {name=NN1 nfin=2 nf=1}
C {lab_pin.sym} 320 200 0 0 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 360 170 0 1 {name=l6 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 360 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 600 200 0 0 {name=NP2 nfin=4 nf=1}
C {lab_pin.sym} 580 200 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 170 0 1 {name=l10 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 620 230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {local clock for cell 1 and the stretch flop} 645 242 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 860 200 0 0 {name=NN2 nfin=4 nf=1}
C {lab_pin.sym} 840 200 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 880 170 0 1 {name=l14 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 880 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {divider_cell.sym} 80 340 0 0 {name=xc1}
C {lab_pin.sym} 0 340 0 0 {name=l17 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 0 360 0 0 {name=l18 sig_type=std_logic lab=p0}
C {lab_pin.sym} 0 380 0 0 {name=l19 sig_type=std_logic lab=m2}
C {lab_pin.sym} 0 400 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 340 0 1 {name=l21 sig_type=std_logic lab=f1}
C {lab_pin.sym} 160 360 0 1 {name=l22 sig_type=std_logic lab=m1}
C {lab_pin.sym} 60 460 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 460 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cell 1} 20 395 0 0 0.2 0.2 {}
C {divider_cell.sym} 340 340 0 0 {name=xc2}
C {lab_pin.sym} 260 340 0 0 {name=l25 sig_type=std_logic lab=f1}
C {lab_pin.sym} 260 360 0 0 {name=l26 sig_type=std_logic lab=p1}
C {lab_pin.sym} 260 380 0 0 {name=l27 sig_type=std_logic lab=mi2}
C {lab_pin.sym} 260 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 340 0 1 {name=l29 sig_type=std_logic lab=f2}
C {lab_pin.sym} 420 360 0 1 {name=l30 sig_type=std_logic lab=m2}
C {lab_pin.sym} 320 460 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 460 0 1 {name=l32 sig_type=std_logic lab=vss}
T {cell 2} 280 395 0 0 0.2 0.2 {}
C {divider_cell.sym} 600 340 0 0 {name=xc3}
C {lab_pin.sym} 520 340 0 0 {name=l33 sig_type=std_logic lab=f2}
C {lab_pin.sym} 520 360 0 0 {name=l34 sig_type=std_logic lab=p2}
C {lab_pin.sym} 520 380 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 400 0 0 {name=l36 sig_type=std_logic lab=p3}
C {lab_pin.sym} 680 340 0 1 {name=l37 sig_type=std_logic lab=f3}
C {lab_pin.sym} 680 360 0 1 {name=l38 sig_type=std_logic lab=m3}
C {lab_pin.sym} 580 460 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 460 0 1 {name=l40 sig_type=std_logic lab=vss}
T {cell 3, held while p3 is low} 540 395 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 80 480 0 0 {name=NP3 nfin=2 nf=1}
C {lab_pin.sym} 60 480 0 0 {name=l41 sig_type=std_logic lab=m3}
C {lab_pin.sym} 100 450 0 1 {name=l42 sig_type=std_logic lab=mi2n_p_1}
C {lab_pin.sym} 100 510 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 480 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {extended range: cell 2 ends the chain while p3 is low} 125 522 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 340 480 0 0 {name=NP4 nfin=2 nf=1}
C {lab_pin.sym} 320 480 0 0 {name=l45 sig_type=std_logic lab=p3n}
C {lab_pin.sym} 360 450 0 1 {name=l46 sig_type=std_logic lab=mi2n}
C {lab_pin.sym} 360 510 0 1 {name=l47 sig_type=std_logic lab=mi2n_p_1}
C {lab_pin.sym} 360 480 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 600 480 0 0 {name=NN3 nfin=2 nf=1}
C {lab_pin.sym} 580 480 0 0 {name=l49 sig_type=std_logic lab=m3}
C {lab_pin.sym} 620 450 0 1 {name=l50 sig_type=std_logic lab=mi2n}
C {lab_pin.sym} 620 510 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 480 0 1 {name=l52 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 860 480 0 0 {name=NN4 nfin=2 nf=1}
C {lab_pin.sym} 840 480 0 0 {name=l53 sig_type=std_logic lab=p3n}
C {lab_pin.sym} 880 450 0 1 {name=l54 sig_type=std_logic lab=mi2n}
C {lab_pin.sym} 880 510 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 480 0 1 {name=l56 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 1120 480 0 0 {name=NP5 nfin=2 nf=1}
C {lab_pin.sym} 1100 480 0 0 {name=l57 sig_type=std_logic lab=mi2n}
C {lab_pin.sym} 1140 450 0 1 {name=l58 sig_type=std_logic lab=mi2}
C {lab_pin.sym} 1140 510 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 480 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 1380 480 0 0 {name=NN5 nfin=2 nf=1}
C {lab_pin.sym} 1360 480 0 0 {name=l61 sig_type=std_logic lab=mi2n}
C {lab_pin.sym} 1400 450 0 1 {name=l62 sig_type=std_logic lab=mi2}
C {lab_pin.sym} 1400 510 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 480 0 1 {name=l64 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 620 0 0 {name=NP6 nfin=2 nf=1}
C {lab_pin.sym} 60 620 0 0 {name=l65 sig_type=std_logic lab=m1}
C {lab_pin.sym} 100 590 0 1 {name=l66 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 100 650 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 620 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {register clock from mod_out of cell 1} 125 662 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 620 0 0 {name=NN6 nfin=2 nf=1}
C {lab_pin.sym} 320 620 0 0 {name=l69 sig_type=std_logic lab=m1}
C {lab_pin.sym} 360 590 0 1 {name=l70 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 360 650 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 620 0 1 {name=l72 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 600 620 0 0 {name=NP7 nfin=4 nf=1}
C {lab_pin.sym} 580 620 0 0 {name=l73 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 620 590 0 1 {name=l74 sig_type=std_logic lab=rck}
C {lab_pin.sym} 620 650 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 620 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {drives four flop clocks} 645 662 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 860 620 0 0 {name=NN7 nfin=4 nf=1}
C {lab_pin.sym} 840 620 0 0 {name=l77 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 880 590 0 1 {name=l78 sig_type=std_logic lab=rck}
C {lab_pin.sym} 880 650 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 620 0 1 {name=l80 sig_type=std_logic lab=vss}
C {divider_tspc.sym} 80 760 0 0 {name=xr3}
C {lab_pin.sym} 0 760 0 0 {name=l81 sig_type=std_logic lab=rck}
C {lab_pin.sym} 0 780 0 0 {name=l82 sig_type=std_logic lab=n_prog3}
C {lab_pin.sym} 160 760 0 1 {name=l83 sig_type=std_logic lab=p3}
C {lab_pin.sym} 160 780 0 1 {name=l84 sig_type=std_logic lab=p3n}
C {lab_pin.sym} 60 840 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 840 0 1 {name=l86 sig_type=std_logic lab=vss}
T {load register, bit 3} 20 815 0 0 0.2 0.2 {}
C {divider_tspc.sym} 340 760 0 0 {name=xr2}
C {lab_pin.sym} 260 760 0 0 {name=l87 sig_type=std_logic lab=rck}
C {lab_pin.sym} 260 780 0 0 {name=l88 sig_type=std_logic lab=n_prog2}
C {lab_pin.sym} 420 760 0 1 {name=l89 sig_type=std_logic lab=p2}
C {lab_pin.sym} 420 780 0 1 {name=l90 sig_type=std_logic lab=p2n}
C {lab_pin.sym} 320 840 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 840 0 1 {name=l92 sig_type=std_logic lab=vss}
T {load register, bit 2} 280 815 0 0 0.2 0.2 {}
C {divider_tspc.sym} 600 760 0 0 {name=xr1}
C {lab_pin.sym} 520 760 0 0 {name=l93 sig_type=std_logic lab=rck}
C {lab_pin.sym} 520 780 0 0 {name=l94 sig_type=std_logic lab=n_prog1}
C {lab_pin.sym} 680 760 0 1 {name=l95 sig_type=std_logic lab=p1}
C {lab_pin.sym} 680 780 0 1 {name=l96 sig_type=std_logic lab=p1n}
C {lab_pin.sym} 580 840 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 840 0 1 {name=l98 sig_type=std_logic lab=vss}
T {load register, bit 1} 540 815 0 0 0.2 0.2 {}
C {divider_tspc.sym} 860 760 0 0 {name=xr0}
C {lab_pin.sym} 780 760 0 0 {name=l99 sig_type=std_logic lab=rck}
C {lab_pin.sym} 780 780 0 0 {name=l100 sig_type=std_logic lab=n_prog0}
C {lab_pin.sym} 940 760 0 1 {name=l101 sig_type=std_logic lab=p0}
C {lab_pin.sym} 940 780 0 1 {name=l102 sig_type=std_logic lab=p0n}
C {lab_pin.sym} 840 840 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 840 0 1 {name=l104 sig_type=std_logic lab=vss}
T {load register, bit 0} 800 815 0 0 0.2 0.2 {}
C {divider_tspc.sym} 80 900 0 0 {name=xe}
C {lab_pin.sym} 0 900 0 0 {name=l105 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 0 920 0 0 {name=l106 sig_type=std_logic lab=m1}
C {lab_pin.sym} 160 900 0 1 {name=l107 sig_type=std_logic lab=e}
C {lab_pin.sym} 160 920 0 1 {name=l108 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 980 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 980 0 1 {name=l110 sig_type=std_logic lab=vss}
T {stretch flop, m1 one ck later} 20 955 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 340 900 0 0 {name=NP8 nfin=1 nf=1}
C {lab_pin.sym} 320 900 0 0 {name=l111 sig_type=std_logic lab=e}
C {lab_pin.sym} 360 870 0 1 {name=l112 sig_type=std_logic lab=eb}
C {lab_pin.sym} 360 930 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 900 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {delay e by two small inverters, so that fb falls after m1 would} 385 942 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 600 900 0 0 {name=NN8 nfin=1 nf=1}
C {lab_pin.sym} 580 900 0 0 {name=l115 sig_type=std_logic lab=e}
C {lab_pin.sym} 620 870 0 1 {name=l116 sig_type=std_logic lab=eb}
C {lab_pin.sym} 620 930 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l118 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 860 900 0 0 {name=NP9 nfin=1 nf=1}
C {lab_pin.sym} 840 900 0 0 {name=l119 sig_type=std_logic lab=eb}
C {lab_pin.sym} 880 870 0 1 {name=l120 sig_type=std_logic lab=e2}
C {lab_pin.sym} 880 930 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 900 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 1120 900 0 0 {name=NN9 nfin=1 nf=1}
C {lab_pin.sym} 1100 900 0 0 {name=l123 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1140 870 0 1 {name=l124 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1140 930 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 900 0 1 {name=l126 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 1380 900 0 0 {name=NP10 nfin=2 nf=1}
C {lab_pin.sym} 1360 900 0 0 {name=l127 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1400 870 0 1 {name=l128 sig_type=std_logic lab=fbn_p_2}
C {lab_pin.sym} 1400 930 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 900 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {fb high for two ck cycles} 1425 942 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 80 1040 0 0 {name=NP11 nfin=2 nf=1}
C {lab_pin.sym} 60 1040 0 0 {name=l131 sig_type=std_logic lab=e2}
C {lab_pin.sym} 100 1010 0 1 {name=l132 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 100 1070 0 1 {name=l133 sig_type=std_logic lab=fbn_p_2}
C {lab_pin.sym} 100 1040 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 340 1040 0 0 {name=NN10 nfin=2 nf=1}
C {lab_pin.sym} 320 1040 0 0 {name=l135 sig_type=std_logic lab=m1}
C {lab_pin.sym} 360 1010 0 1 {name=l136 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 360 1070 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1040 0 1 {name=l138 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 600 1040 0 0 {name=NN11 nfin=2 nf=1}
C {lab_pin.sym} 580 1040 0 0 {name=l139 sig_type=std_logic lab=e2}
C {lab_pin.sym} 620 1010 0 1 {name=l140 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 620 1070 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1040 0 1 {name=l142 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 860 1040 0 0 {name=NP12 nfin=2 nf=1}
C {lab_pin.sym} 840 1040 0 0 {name=l143 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 880 1010 0 1 {name=l144 sig_type=std_logic lab=fbd1}
C {lab_pin.sym} 880 1070 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1040 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {four more stages before the port, so that the load register samples well before fb rises there} 905 1082 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 1120 1040 0 0 {name=NN12 nfin=2 nf=1}
C {lab_pin.sym} 1100 1040 0 0 {name=l147 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1140 1010 0 1 {name=l148 sig_type=std_logic lab=fbd1}
C {lab_pin.sym} 1140 1070 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1040 0 1 {name=l150 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 1380 1040 0 0 {name=NP13 nfin=2 nf=1}
C {lab_pin.sym} 1360 1040 0 0 {name=l151 sig_type=std_logic lab=fbd1}
C {lab_pin.sym} 1400 1010 0 1 {name=l152 sig_type=std_logic lab=fbd2}
C {lab_pin.sym} 1400 1070 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1040 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 80 1180 0 0 {name=NN13 nfin=2 nf=1}
C {lab_pin.sym} 60 1180 0 0 {name=l155 sig_type=std_logic lab=fbd1}
C {lab_pin.sym} 100 1150 0 1 {name=l156 sig_type=std_logic lab=fbd2}
C {lab_pin.sym} 100 1210 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1180 0 1 {name=l158 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 340 1180 0 0 {name=NP14 nfin=2 nf=1}
C {lab_pin.sym} 320 1180 0 0 {name=l159 sig_type=std_logic lab=fbd2}
C {lab_pin.sym} 360 1150 0 1 {name=l160 sig_type=std_logic lab=fbd3}
C {lab_pin.sym} 360 1210 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1180 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 600 1180 0 0 {name=NN14 nfin=2 nf=1}
C {lab_pin.sym} 580 1180 0 0 {name=l163 sig_type=std_logic lab=fbd2}
C {lab_pin.sym} 620 1150 0 1 {name=l164 sig_type=std_logic lab=fbd3}
C {lab_pin.sym} 620 1210 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1180 0 1 {name=l166 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 860 1180 0 0 {name=NP15 nfin=2 nf=1}
C {lab_pin.sym} 840 1180 0 0 {name=l167 sig_type=std_logic lab=fbd3}
C {lab_pin.sym} 880 1150 0 1 {name=l168 sig_type=std_logic lab=fbd4}
C {lab_pin.sym} 880 1210 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1180 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 1120 1180 0 0 {name=NN15 nfin=2 nf=1}
C {lab_pin.sym} 1100 1180 0 0 {name=l171 sig_type=std_logic lab=fbd3}
C {lab_pin.sym} 1140 1150 0 1 {name=l172 sig_type=std_logic lab=fbd4}
C {lab_pin.sym} 1140 1210 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1180 0 1 {name=l174 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 1380 1180 0 0 {name=NP16 nfin=4 nf=1}
C {lab_pin.sym} 1360 1180 0 0 {name=l175 sig_type=std_logic lab=fbd4}
C {lab_pin.sym} 1400 1150 0 1 {name=l176 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1400 1210 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1180 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {fb driver, 4 fins for the PFD, sampler and logic clock} 1425 1222 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 80 1320 0 0 {name=NN16 nfin=4 nf=1}
C {lab_pin.sym} 60 1320 0 0 {name=l179 sig_type=std_logic lab=fbd4}
C {lab_pin.sym} 100 1290 0 1 {name=l180 sig_type=std_logic lab=fb}
C {lab_pin.sym} 100 1350 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1320 0 1 {name=l182 sig_type=std_logic lab=vss}
C {capa.sym} 80 1460 0 0 {name=Cw1 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 80 1430 0 1 {name=l183 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 80 1490 0 1 {name=l184 sig_type=std_logic lab=vss}
C {capa.sym} 340 1460 0 0 {name=Cw2 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 340 1430 0 1 {name=l185 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 340 1490 0 1 {name=l186 sig_type=std_logic lab=vss}
C {capa.sym} 600 1460 0 0 {name=Cw3 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 600 1430 0 1 {name=l187 sig_type=std_logic lab=e2}
C {lab_pin.sym} 600 1490 0 1 {name=l188 sig_type=std_logic lab=vss}
C {capa.sym} 860 1460 0 0 {name=Cw4 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 860 1430 0 1 {name=l189 sig_type=std_logic lab=eb}
C {lab_pin.sym} 860 1490 0 1 {name=l190 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1460 0 0 {name=Cw5 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1120 1430 0 1 {name=l191 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1120 1490 0 1 {name=l192 sig_type=std_logic lab=vss}
C {capa.sym} 1380 1460 0 0 {name=Cw6 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1380 1430 0 1 {name=l193 sig_type=std_logic lab=fbd1}
C {lab_pin.sym} 1380 1490 0 1 {name=l194 sig_type=std_logic lab=vss}
C {capa.sym} 80 1600 0 0 {name=Cw7 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 80 1570 0 1 {name=l195 sig_type=std_logic lab=fbd2}
C {lab_pin.sym} 80 1630 0 1 {name=l196 sig_type=std_logic lab=vss}
C {capa.sym} 340 1600 0 0 {name=Cw8 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 340 1570 0 1 {name=l197 sig_type=std_logic lab=fbd3}
C {lab_pin.sym} 340 1630 0 1 {name=l198 sig_type=std_logic lab=vss}
C {capa.sym} 600 1600 0 0 {name=Cw9 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 600 1570 0 1 {name=l199 sig_type=std_logic lab=fbd4}
C {lab_pin.sym} 600 1630 0 1 {name=l200 sig_type=std_logic lab=vss}
C {capa.sym} 860 1600 0 0 {name=Cw10 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 860 1570 0 1 {name=l201 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 860 1630 0 1 {name=l202 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1600 0 0 {name=Cw11 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1120 1570 0 1 {name=l203 sig_type=std_logic lab=fbn_p_2}
C {lab_pin.sym} 1120 1630 0 1 {name=l204 sig_type=std_logic lab=vss}
C {capa.sym} 1380 1600 0 0 {name=Cw12 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1380 1570 0 1 {name=l205 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 1380 1630 0 1 {name=l206 sig_type=std_logic lab=vss}
C {capa.sym} 80 1740 0 0 {name=Cw13 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 80 1710 0 1 {name=l207 sig_type=std_logic lab=mi2}
C {lab_pin.sym} 80 1770 0 1 {name=l208 sig_type=std_logic lab=vss}
C {capa.sym} 340 1740 0 0 {name=Cw14 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 340 1710 0 1 {name=l209 sig_type=std_logic lab=mi2n}
C {lab_pin.sym} 340 1770 0 1 {name=l210 sig_type=std_logic lab=vss}
C {capa.sym} 600 1740 0 0 {name=Cw15 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 600 1710 0 1 {name=l211 sig_type=std_logic lab=mi2n_p_1}
C {lab_pin.sym} 600 1770 0 1 {name=l212 sig_type=std_logic lab=vss}
C {capa.sym} 860 1740 0 0 {name=Cw16 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 860 1710 0 1 {name=l213 sig_type=std_logic lab=rck}
C {lab_pin.sym} 860 1770 0 1 {name=l214 sig_type=std_logic lab=vss}
C {ipin.sym} 60 100 0 0 {name=p1 lab=ck}
C {ipin.sym} 220 100 0 0 {name=p2 lab=n_prog3}
C {ipin.sym} 380 100 0 0 {name=p3 lab=n_prog2}
C {ipin.sym} 540 100 0 0 {name=p4 lab=n_prog1}
C {ipin.sym} 700 100 0 0 {name=p5 lab=n_prog0}
C {opin.sym} 860 100 0 0 {name=p6 lab=fb}
C {iopin.sym} 1020 100 0 0 {name=p7 lab=vdd}
C {iopin.sym} 1180 100 0 0 {name=p8 lab=vss}
