v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold sampler} 40 20 0 0 0.5 0.5 {}
C {asap7/pfet_lvt.sym} 80 200 0 0 {name=NP1 nfin=1 nf=1}
C {lab_pin.sym} 60 200 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 100 170 0 1 {name=l2 sig_type=std_logic lab=d0}
C {lab_pin.sym} 100 230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ref input, 1 fin of load} 125 242 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 200 0 0 {name=NN1 nfin=1 nf=1}
C {lab_pin.sym} 320 200 0 0 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} 360 170 0 1 {name=l6 sig_type=std_logic lab=d0}
C {lab_pin.sym} 360 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 340 0 0 {name=NP2 nfin=1 nf=1}
C {lab_pin.sym} 60 340 0 0 {name=l9 sig_type=std_logic lab=d0}
C {lab_pin.sym} 100 310 0 1 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} 100 370 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 340 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {delay stage, 1 fin} 125 382 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 340 0 0 {name=NN2 nfin=1 nf=1}
C {lab_pin.sym} 320 340 0 0 {name=l13 sig_type=std_logic lab=d0}
C {lab_pin.sym} 360 310 0 1 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 360 370 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 340 0 1 {name=l16 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 600 340 0 0 {name=NN3 nfin=4 nf=1}
C {lab_pin.sym} 580 340 0 0 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 310 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 370 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 340 0 1 {name=l20 sig_type=std_logic lab=vss}
T {gate load, 4 fins NMOS and 3 fins PMOS, sets the stage delay with the junctions} 645 382 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 860 340 0 0 {name=NP3 nfin=3 nf=1}
C {lab_pin.sym} 840 340 0 0 {name=l21 sig_type=std_logic lab=d1}
C {lab_pin.sym} 880 310 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 370 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 340 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 80 480 0 0 {name=NP4 nfin=1 nf=1}
C {lab_pin.sym} 60 480 0 0 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} 100 450 0 1 {name=l26 sig_type=std_logic lab=d2}
C {lab_pin.sym} 100 510 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 480 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 340 480 0 0 {name=NN4 nfin=1 nf=1}
C {lab_pin.sym} 320 480 0 0 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} 360 450 0 1 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 360 510 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 480 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 600 480 0 0 {name=NN5 nfin=4 nf=1}
C {lab_pin.sym} 580 480 0 0 {name=l33 sig_type=std_logic lab=d2}
C {lab_pin.sym} 620 450 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 510 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 480 0 1 {name=l36 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 860 480 0 0 {name=NP5 nfin=3 nf=1}
C {lab_pin.sym} 840 480 0 0 {name=l37 sig_type=std_logic lab=d2}
C {lab_pin.sym} 880 450 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 510 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 480 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 80 620 0 0 {name=NP6 nfin=1 nf=1}
C {lab_pin.sym} 60 620 0 0 {name=l41 sig_type=std_logic lab=d2}
C {lab_pin.sym} 100 590 0 1 {name=l42 sig_type=std_logic lab=d3}
C {lab_pin.sym} 100 650 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 620 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 340 620 0 0 {name=NN6 nfin=1 nf=1}
C {lab_pin.sym} 320 620 0 0 {name=l45 sig_type=std_logic lab=d2}
C {lab_pin.sym} 360 590 0 1 {name=l46 sig_type=std_logic lab=d3}
C {lab_pin.sym} 360 650 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 620 0 1 {name=l48 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 600 620 0 0 {name=NN7 nfin=4 nf=1}
C {lab_pin.sym} 580 620 0 0 {name=l49 sig_type=std_logic lab=d3}
C {lab_pin.sym} 620 590 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 650 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 620 0 1 {name=l52 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 860 620 0 0 {name=NP7 nfin=3 nf=1}
C {lab_pin.sym} 840 620 0 0 {name=l53 sig_type=std_logic lab=d3}
C {lab_pin.sym} 880 590 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 650 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 620 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 80 760 0 0 {name=NP8 nfin=1 nf=1}
C {lab_pin.sym} 60 760 0 0 {name=l57 sig_type=std_logic lab=d3}
C {lab_pin.sym} 100 730 0 1 {name=l58 sig_type=std_logic lab=d4}
C {lab_pin.sym} 100 790 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 760 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 340 760 0 0 {name=NN8 nfin=1 nf=1}
C {lab_pin.sym} 320 760 0 0 {name=l61 sig_type=std_logic lab=d3}
C {lab_pin.sym} 360 730 0 1 {name=l62 sig_type=std_logic lab=d4}
C {lab_pin.sym} 360 790 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 760 0 1 {name=l64 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 600 760 0 0 {name=NN9 nfin=4 nf=1}
C {lab_pin.sym} 580 760 0 0 {name=l65 sig_type=std_logic lab=d4}
C {lab_pin.sym} 620 730 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 790 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 760 0 1 {name=l68 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 860 760 0 0 {name=NP9 nfin=3 nf=1}
C {lab_pin.sym} 840 760 0 0 {name=l69 sig_type=std_logic lab=d4}
C {lab_pin.sym} 880 730 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 790 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 760 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 80 900 0 0 {name=NP10 nfin=1 nf=1}
C {lab_pin.sym} 60 900 0 0 {name=l73 sig_type=std_logic lab=d4}
C {lab_pin.sym} 100 870 0 1 {name=l74 sig_type=std_logic lab=d5}
C {lab_pin.sym} 100 930 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 340 900 0 0 {name=NN10 nfin=1 nf=1}
C {lab_pin.sym} 320 900 0 0 {name=l77 sig_type=std_logic lab=d4}
C {lab_pin.sym} 360 870 0 1 {name=l78 sig_type=std_logic lab=d5}
C {lab_pin.sym} 360 930 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 900 0 1 {name=l80 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 600 900 0 0 {name=NN11 nfin=4 nf=1}
C {lab_pin.sym} 580 900 0 0 {name=l81 sig_type=std_logic lab=d5}
C {lab_pin.sym} 620 870 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 930 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l84 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 860 900 0 0 {name=NP11 nfin=3 nf=1}
C {lab_pin.sym} 840 900 0 0 {name=l85 sig_type=std_logic lab=d5}
C {lab_pin.sym} 880 870 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 930 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 900 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 80 1040 0 0 {name=NP12 nfin=1 nf=1}
C {lab_pin.sym} 60 1040 0 0 {name=l89 sig_type=std_logic lab=d5}
C {lab_pin.sym} 100 1010 0 1 {name=l90 sig_type=std_logic lab=d6}
C {lab_pin.sym} 100 1070 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1040 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 340 1040 0 0 {name=NN12 nfin=1 nf=1}
C {lab_pin.sym} 320 1040 0 0 {name=l93 sig_type=std_logic lab=d5}
C {lab_pin.sym} 360 1010 0 1 {name=l94 sig_type=std_logic lab=d6}
C {lab_pin.sym} 360 1070 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1040 0 1 {name=l96 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 600 1040 0 0 {name=NN13 nfin=4 nf=1}
C {lab_pin.sym} 580 1040 0 0 {name=l97 sig_type=std_logic lab=d6}
C {lab_pin.sym} 620 1010 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1070 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1040 0 1 {name=l100 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 860 1040 0 0 {name=NP13 nfin=3 nf=1}
C {lab_pin.sym} 840 1040 0 0 {name=l101 sig_type=std_logic lab=d6}
C {lab_pin.sym} 880 1010 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1070 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1040 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 80 1180 0 0 {name=NP14 nfin=1 nf=1}
C {lab_pin.sym} 60 1180 0 0 {name=l105 sig_type=std_logic lab=d6}
C {lab_pin.sym} 100 1150 0 1 {name=l106 sig_type=std_logic lab=d7}
C {lab_pin.sym} 100 1210 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1180 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 340 1180 0 0 {name=NN14 nfin=1 nf=1}
C {lab_pin.sym} 320 1180 0 0 {name=l109 sig_type=std_logic lab=d6}
C {lab_pin.sym} 360 1150 0 1 {name=l110 sig_type=std_logic lab=d7}
C {lab_pin.sym} 360 1210 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1180 0 1 {name=l112 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 600 1180 0 0 {name=NN15 nfin=4 nf=1}
C {lab_pin.sym} 580 1180 0 0 {name=l113 sig_type=std_logic lab=d7}
C {lab_pin.sym} 620 1150 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1210 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1180 0 1 {name=l116 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 860 1180 0 0 {name=NP15 nfin=3 nf=1}
C {lab_pin.sym} 840 1180 0 0 {name=l117 sig_type=std_logic lab=d7}
C {lab_pin.sym} 880 1150 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1210 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1180 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 80 1320 0 0 {name=NP16 nfin=1 nf=1}
C {lab_pin.sym} 60 1320 0 0 {name=l121 sig_type=std_logic lab=d7}
C {lab_pin.sym} 100 1290 0 1 {name=l122 sig_type=std_logic lab=d8}
C {lab_pin.sym} 100 1350 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1320 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 340 1320 0 0 {name=NN16 nfin=1 nf=1}
C {lab_pin.sym} 320 1320 0 0 {name=l125 sig_type=std_logic lab=d7}
C {lab_pin.sym} 360 1290 0 1 {name=l126 sig_type=std_logic lab=d8}
C {lab_pin.sym} 360 1350 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1320 0 1 {name=l128 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 600 1320 0 0 {name=NN17 nfin=4 nf=1}
C {lab_pin.sym} 580 1320 0 0 {name=l129 sig_type=std_logic lab=d8}
C {lab_pin.sym} 620 1290 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1350 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1320 0 1 {name=l132 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 860 1320 0 0 {name=NP17 nfin=3 nf=1}
C {lab_pin.sym} 840 1320 0 0 {name=l133 sig_type=std_logic lab=d8}
C {lab_pin.sym} 880 1290 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1350 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1320 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 80 1460 0 0 {name=NP18 nfin=1 nf=1}
C {lab_pin.sym} 60 1460 0 0 {name=l137 sig_type=std_logic lab=d8}
C {lab_pin.sym} 100 1430 0 1 {name=l138 sig_type=std_logic lab=clk}
C {lab_pin.sym} 100 1490 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1460 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {make the inversion count even} 125 1502 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 1460 0 0 {name=NN18 nfin=1 nf=1}
C {lab_pin.sym} 320 1460 0 0 {name=l141 sig_type=std_logic lab=d8}
C {lab_pin.sym} 360 1430 0 1 {name=l142 sig_type=std_logic lab=clk}
C {lab_pin.sym} 360 1490 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1460 0 1 {name=l144 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 600 1460 0 0 {name=NP19 nfin=1 nf=1}
C {lab_pin.sym} 580 1460 0 0 {name=l145 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 1430 0 1 {name=l146 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 1490 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1460 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {flop clock phases} 645 1502 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 860 1460 0 0 {name=NN19 nfin=1 nf=1}
C {lab_pin.sym} 840 1460 0 0 {name=l149 sig_type=std_logic lab=clk}
C {lab_pin.sym} 880 1430 0 1 {name=l150 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 880 1490 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1460 0 1 {name=l152 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 1120 1460 0 0 {name=NP20 nfin=1 nf=1}
C {lab_pin.sym} 1100 1460 0 0 {name=l153 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1140 1430 0 1 {name=l154 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1140 1490 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1460 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 1380 1460 0 0 {name=NN20 nfin=1 nf=1}
C {lab_pin.sym} 1360 1460 0 0 {name=l157 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1400 1430 0 1 {name=l158 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1400 1490 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1460 0 1 {name=l160 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 1600 0 0 {name=NP21 nfin=1 nf=1}
C {lab_pin.sym} 60 1600 0 0 {name=l161 sig_type=std_logic lab=fb}
C {lab_pin.sym} 100 1570 0 1 {name=l162 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 100 1630 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1600 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {fb input, 1 fin of load on the divider} 125 1642 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 1600 0 0 {name=NN21 nfin=1 nf=1}
C {lab_pin.sym} 320 1600 0 0 {name=l165 sig_type=std_logic lab=fb}
C {lab_pin.sym} 360 1570 0 1 {name=l166 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 360 1630 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1600 0 1 {name=l168 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 600 1600 0 0 {name=NP22 nfin=1 nf=1}
C {lab_pin.sym} 580 1600 0 0 {name=l169 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 620 1570 0 1 {name=l170 sig_type=std_logic lab=data}
C {lab_pin.sym} 620 1630 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1600 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 860 1600 0 0 {name=NN22 nfin=1 nf=1}
C {lab_pin.sym} 840 1600 0 0 {name=l173 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 880 1570 0 1 {name=l174 sig_type=std_logic lab=data}
C {lab_pin.sym} 880 1630 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1600 0 1 {name=l176 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 80 1740 0 0 {name=NN23 nfin=1 nf=1}
C {lab_pin.sym} 60 1740 0 0 {name=l177 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 100 1710 0 1 {name=l178 sig_type=std_logic lab=m1}
C {lab_pin.sym} 100 1770 0 1 {name=l179 sig_type=std_logic lab=data}
C {lab_pin.sym} 100 1740 0 1 {name=l180 sig_type=std_logic lab=vss}
T {master input gate} 125 1782 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 340 1740 0 0 {name=NP23 nfin=1 nf=1}
C {lab_pin.sym} 320 1740 0 0 {name=l181 sig_type=std_logic lab=clki}
C {lab_pin.sym} 360 1710 0 1 {name=l182 sig_type=std_logic lab=m1}
C {lab_pin.sym} 360 1770 0 1 {name=l183 sig_type=std_logic lab=data}
C {lab_pin.sym} 360 1740 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 600 1740 0 0 {name=NP24 nfin=2 nf=1}
C {lab_pin.sym} 580 1740 0 0 {name=l185 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 1710 0 1 {name=l186 sig_type=std_logic lab=m2}
C {lab_pin.sym} 620 1770 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1740 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {master forward inverter, 2 fins for fast regeneration} 645 1782 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 860 1740 0 0 {name=NN24 nfin=2 nf=1}
C {lab_pin.sym} 840 1740 0 0 {name=l189 sig_type=std_logic lab=m1}
C {lab_pin.sym} 880 1710 0 1 {name=l190 sig_type=std_logic lab=m2}
C {lab_pin.sym} 880 1770 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1740 0 1 {name=l192 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 1120 1740 0 0 {name=NP25 nfin=1 nf=1}
C {lab_pin.sym} 1100 1740 0 0 {name=l193 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1140 1710 0 1 {name=l194 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1140 1770 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1740 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {master feedback} 1165 1782 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 1380 1740 0 0 {name=NN25 nfin=1 nf=1}
C {lab_pin.sym} 1360 1740 0 0 {name=l197 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1400 1710 0 1 {name=l198 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1400 1770 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1740 0 1 {name=l200 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 80 1880 0 0 {name=NN26 nfin=1 nf=1}
C {lab_pin.sym} 60 1880 0 0 {name=l201 sig_type=std_logic lab=clki}
C {lab_pin.sym} 100 1850 0 1 {name=l202 sig_type=std_logic lab=m1}
C {lab_pin.sym} 100 1910 0 1 {name=l203 sig_type=std_logic lab=m3}
C {lab_pin.sym} 100 1880 0 1 {name=l204 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 340 1880 0 0 {name=NP26 nfin=1 nf=1}
C {lab_pin.sym} 320 1880 0 0 {name=l205 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 360 1850 0 1 {name=l206 sig_type=std_logic lab=m1}
C {lab_pin.sym} 360 1910 0 1 {name=l207 sig_type=std_logic lab=m3}
C {lab_pin.sym} 360 1880 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 80 2020 0 0 {name=NN27 nfin=1 nf=1}
C {lab_pin.sym} 60 2020 0 0 {name=l209 sig_type=std_logic lab=clki}
C {lab_pin.sym} 100 1990 0 1 {name=l210 sig_type=std_logic lab=s1}
C {lab_pin.sym} 100 2050 0 1 {name=l211 sig_type=std_logic lab=m2}
C {lab_pin.sym} 100 2020 0 1 {name=l212 sig_type=std_logic lab=vss}
T {slave input gate} 125 2062 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 340 2020 0 0 {name=NP27 nfin=1 nf=1}
C {lab_pin.sym} 320 2020 0 0 {name=l213 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 360 1990 0 1 {name=l214 sig_type=std_logic lab=s1}
C {lab_pin.sym} 360 2050 0 1 {name=l215 sig_type=std_logic lab=m2}
C {lab_pin.sym} 360 2020 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 600 2020 0 0 {name=NP28 nfin=2 nf=1}
C {lab_pin.sym} 580 2020 0 0 {name=l217 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 1990 0 1 {name=l218 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 2050 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2020 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {slave forward inverter} 645 2062 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 860 2020 0 0 {name=NN28 nfin=2 nf=1}
C {lab_pin.sym} 840 2020 0 0 {name=l221 sig_type=std_logic lab=s1}
C {lab_pin.sym} 880 1990 0 1 {name=l222 sig_type=std_logic lab=s2}
C {lab_pin.sym} 880 2050 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2020 0 1 {name=l224 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 1120 2020 0 0 {name=NP29 nfin=1 nf=1}
C {lab_pin.sym} 1100 2020 0 0 {name=l225 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1140 1990 0 1 {name=l226 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1140 2050 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 2020 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {slave feedback} 1165 2062 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 1380 2020 0 0 {name=NN29 nfin=1 nf=1}
C {lab_pin.sym} 1360 2020 0 0 {name=l229 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1400 1990 0 1 {name=l230 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1400 2050 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 2020 0 1 {name=l232 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 80 2160 0 0 {name=NN30 nfin=1 nf=1}
C {lab_pin.sym} 60 2160 0 0 {name=l233 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 100 2130 0 1 {name=l234 sig_type=std_logic lab=s1}
C {lab_pin.sym} 100 2190 0 1 {name=l235 sig_type=std_logic lab=s3}
C {lab_pin.sym} 100 2160 0 1 {name=l236 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 340 2160 0 0 {name=NP30 nfin=1 nf=1}
C {lab_pin.sym} 320 2160 0 0 {name=l237 sig_type=std_logic lab=clki}
C {lab_pin.sym} 360 2130 0 1 {name=l238 sig_type=std_logic lab=s1}
C {lab_pin.sym} 360 2190 0 1 {name=l239 sig_type=std_logic lab=s3}
C {lab_pin.sym} 360 2160 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 80 2300 0 0 {name=NP31 nfin=2 nf=1}
C {lab_pin.sym} 60 2300 0 0 {name=l241 sig_type=std_logic lab=s2}
C {lab_pin.sym} 100 2270 0 1 {name=l242 sig_type=std_logic lab=late}
C {lab_pin.sym} 100 2330 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 2300 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {late driver, 2 fins for a flop input and wire} 125 2342 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 2300 0 0 {name=NN31 nfin=2 nf=1}
C {lab_pin.sym} 320 2300 0 0 {name=l245 sig_type=std_logic lab=s2}
C {lab_pin.sym} 360 2270 0 1 {name=l246 sig_type=std_logic lab=late}
C {lab_pin.sym} 360 2330 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 2300 0 1 {name=l248 sig_type=std_logic lab=vss}
C {capa.sym} 80 2440 0 0 {name=Cw1 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 80 2410 0 1 {name=l249 sig_type=std_logic lab=clk}
C {lab_pin.sym} 80 2470 0 1 {name=l250 sig_type=std_logic lab=vss}
C {capa.sym} 340 2440 0 0 {name=Cw2 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 340 2410 0 1 {name=l251 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 340 2470 0 1 {name=l252 sig_type=std_logic lab=vss}
C {capa.sym} 600 2440 0 0 {name=Cw3 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 600 2410 0 1 {name=l253 sig_type=std_logic lab=clki}
C {lab_pin.sym} 600 2470 0 1 {name=l254 sig_type=std_logic lab=vss}
C {capa.sym} 860 2440 0 0 {name=Cw4 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 860 2410 0 1 {name=l255 sig_type=std_logic lab=d0}
C {lab_pin.sym} 860 2470 0 1 {name=l256 sig_type=std_logic lab=vss}
C {capa.sym} 1120 2440 0 0 {name=Cw5 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1120 2410 0 1 {name=l257 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 2470 0 1 {name=l258 sig_type=std_logic lab=vss}
C {capa.sym} 1380 2440 0 0 {name=Cw6 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1380 2410 0 1 {name=l259 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1380 2470 0 1 {name=l260 sig_type=std_logic lab=vss}
C {capa.sym} 80 2580 0 0 {name=Cw7 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 80 2550 0 1 {name=l261 sig_type=std_logic lab=d3}
C {lab_pin.sym} 80 2610 0 1 {name=l262 sig_type=std_logic lab=vss}
C {capa.sym} 340 2580 0 0 {name=Cw8 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 340 2550 0 1 {name=l263 sig_type=std_logic lab=d4}
C {lab_pin.sym} 340 2610 0 1 {name=l264 sig_type=std_logic lab=vss}
C {capa.sym} 600 2580 0 0 {name=Cw9 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 600 2550 0 1 {name=l265 sig_type=std_logic lab=d5}
C {lab_pin.sym} 600 2610 0 1 {name=l266 sig_type=std_logic lab=vss}
C {capa.sym} 860 2580 0 0 {name=Cw10 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 860 2550 0 1 {name=l267 sig_type=std_logic lab=d6}
C {lab_pin.sym} 860 2610 0 1 {name=l268 sig_type=std_logic lab=vss}
C {capa.sym} 1120 2580 0 0 {name=Cw11 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1120 2550 0 1 {name=l269 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1120 2610 0 1 {name=l270 sig_type=std_logic lab=vss}
C {capa.sym} 1380 2580 0 0 {name=Cw12 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1380 2550 0 1 {name=l271 sig_type=std_logic lab=d8}
C {lab_pin.sym} 1380 2610 0 1 {name=l272 sig_type=std_logic lab=vss}
C {capa.sym} 80 2720 0 0 {name=Cw13 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 80 2690 0 1 {name=l273 sig_type=std_logic lab=data}
C {lab_pin.sym} 80 2750 0 1 {name=l274 sig_type=std_logic lab=vss}
C {capa.sym} 340 2720 0 0 {name=Cw14 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 340 2690 0 1 {name=l275 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 340 2750 0 1 {name=l276 sig_type=std_logic lab=vss}
C {capa.sym} 600 2720 0 0 {name=Cw15 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 600 2690 0 1 {name=l277 sig_type=std_logic lab=late}
C {lab_pin.sym} 600 2750 0 1 {name=l278 sig_type=std_logic lab=vss}
C {capa.sym} 860 2720 0 0 {name=Cw16 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 860 2690 0 1 {name=l279 sig_type=std_logic lab=m1}
C {lab_pin.sym} 860 2750 0 1 {name=l280 sig_type=std_logic lab=vss}
C {capa.sym} 1120 2720 0 0 {name=Cw17 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1120 2690 0 1 {name=l281 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1120 2750 0 1 {name=l282 sig_type=std_logic lab=vss}
C {capa.sym} 1380 2720 0 0 {name=Cw18 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 1380 2690 0 1 {name=l283 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1380 2750 0 1 {name=l284 sig_type=std_logic lab=vss}
C {capa.sym} 80 2860 0 0 {name=Cw19 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 80 2830 0 1 {name=l285 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 2890 0 1 {name=l286 sig_type=std_logic lab=vss}
C {capa.sym} 340 2860 0 0 {name=Cw20 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 340 2830 0 1 {name=l287 sig_type=std_logic lab=s2}
C {lab_pin.sym} 340 2890 0 1 {name=l288 sig_type=std_logic lab=vss}
C {capa.sym} 600 2860 0 0 {name=Cw21 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 600 2830 0 1 {name=l289 sig_type=std_logic lab=s3}
C {lab_pin.sym} 600 2890 0 1 {name=l290 sig_type=std_logic lab=vss}
C {ipin.sym} 60 100 0 0 {name=p1 lab=ref}
C {ipin.sym} 220 100 0 0 {name=p2 lab=fb}
C {opin.sym} 380 100 0 0 {name=p3 lab=late}
C {iopin.sym} 540 100 0 0 {name=p4 lab=vdd}
C {iopin.sym} 700 100 0 0 {name=p5 lab=vss}
