v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tristate phase-frequency detector} -400 -400 0 0 0.8 0.8 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=fb}
C {opin.sym} -400 -240 0 0 {name=p3 lab=up}
C {opin.sym} -400 -210 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -180 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -150 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
T {up flip-flop, D tied high} 0 -330 0 0 0.4 0.4 {}
C {asap7/nfet_lvt.sym} 0 -200 0 0 {name=Nup_m1 nfin=2 nf=1}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=up_master}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=up_m_stack}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {master, AOI21, two-fin devices} 130 -210 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 0 -90 0 0 {name=Nup_m2 nfin=2 nf=1}
C {lab_pin.sym} 20 -120 0 1 {name=l5 sig_type=std_logic lab=up_m_stack}
C {lab_pin.sym} -20 -90 0 0 {name=l6 sig_type=std_logic lab=up_master_b}
C {lab_pin.sym} 20 -60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -90 0 1 {name=l8 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 0 20 0 0 {name=Nup_m3 nfin=2 nf=1}
C {lab_pin.sym} 20 -10 0 1 {name=l9 sig_type=std_logic lab=up_master}
C {lab_pin.sym} -20 20 0 0 {name=l10 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 50 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 20 0 1 {name=l12 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 0 130 0 0 {name=Nup_m4 nfin=2 nf=1}
C {lab_pin.sym} 20 100 0 1 {name=l13 sig_type=std_logic lab=up_master}
C {lab_pin.sym} -20 130 0 0 {name=l14 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 160 0 1 {name=l15 sig_type=std_logic lab=up_m_pull}
C {lab_pin.sym} 20 130 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 0 240 0 0 {name=Nup_m5 nfin=2 nf=1}
C {lab_pin.sym} 20 210 0 1 {name=l17 sig_type=std_logic lab=up_master}
C {lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=up_master_b}
C {lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=up_m_pull}
C {lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 0 350 0 0 {name=Nup_m6 nfin=2 nf=1}
C {lab_pin.sym} 20 320 0 1 {name=l21 sig_type=std_logic lab=up_m_pull}
C {lab_pin.sym} -20 350 0 0 {name=l22 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 380 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 0 460 0 0 {name=Nup_mi_n nfin=2 nf=1}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=up_master_b}
C {lab_pin.sym} -20 460 0 0 {name=l26 sig_type=std_logic lab=up_master}
C {lab_pin.sym} 20 490 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l28 sig_type=std_logic lab=vss}
T {master keeper} 130 450 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 0 570 0 0 {name=Nup_mi_p nfin=2 nf=1}
C {lab_pin.sym} 20 540 0 1 {name=l29 sig_type=std_logic lab=up_master_b}
C {lab_pin.sym} -20 570 0 0 {name=l30 sig_type=std_logic lab=up_master}
C {lab_pin.sym} 20 600 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 570 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 0 680 0 0 {name=Nup_s1 nfin=2 nf=1}
C {lab_pin.sym} 20 650 0 1 {name=l33 sig_type=std_logic lab=up_slave}
C {lab_pin.sym} -20 680 0 0 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 710 0 1 {name=l35 sig_type=std_logic lab=up_s_stack}
C {lab_pin.sym} 20 680 0 1 {name=l36 sig_type=std_logic lab=vss}
T {slave, AOI21, two-fin devices} 130 670 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 0 790 0 0 {name=Nup_s2 nfin=2 nf=1}
C {lab_pin.sym} 20 760 0 1 {name=l37 sig_type=std_logic lab=up_s_stack}
C {lab_pin.sym} -20 790 0 0 {name=l38 sig_type=std_logic lab=up_master}
C {lab_pin.sym} 20 820 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 790 0 1 {name=l40 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 0 900 0 0 {name=Nup_s3 nfin=2 nf=1}
C {lab_pin.sym} 20 870 0 1 {name=l41 sig_type=std_logic lab=up_slave}
C {lab_pin.sym} -20 900 0 0 {name=l42 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 20 930 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 0 1010 0 0 {name=Nup_s4 nfin=2 nf=1}
C {lab_pin.sym} 20 980 0 1 {name=l45 sig_type=std_logic lab=up_slave}
C {lab_pin.sym} -20 1010 0 0 {name=l46 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 1040 0 1 {name=l47 sig_type=std_logic lab=up_s_pull}
C {lab_pin.sym} 20 1010 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 0 1120 0 0 {name=Nup_s5 nfin=2 nf=1}
C {lab_pin.sym} 20 1090 0 1 {name=l49 sig_type=std_logic lab=up_slave}
C {lab_pin.sym} -20 1120 0 0 {name=l50 sig_type=std_logic lab=up_master}
C {lab_pin.sym} 20 1150 0 1 {name=l51 sig_type=std_logic lab=up_s_pull}
C {lab_pin.sym} 20 1120 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 0 1230 0 0 {name=Nup_s6 nfin=2 nf=1}
C {lab_pin.sym} 20 1200 0 1 {name=l53 sig_type=std_logic lab=up_s_pull}
C {lab_pin.sym} -20 1230 0 0 {name=l54 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 20 1260 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 0 1340 0 0 {name=Nup_q1 nfin=4 nf=1}
C {lab_pin.sym} 20 1310 0 1 {name=l57 sig_type=std_logic lab=up_q}
C {lab_pin.sym} -20 1340 0 0 {name=l58 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 1370 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1340 0 1 {name=l60 sig_type=std_logic lab=vss}
T {output NOR2 with reset, 4-fin reset pull-down so that q falls fast} 130 1330 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 0 1450 0 0 {name=Nup_q2 nfin=2 nf=1}
C {lab_pin.sym} 20 1420 0 1 {name=l61 sig_type=std_logic lab=up_q}
C {lab_pin.sym} -20 1450 0 0 {name=l62 sig_type=std_logic lab=up_slave}
C {lab_pin.sym} 20 1480 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1450 0 1 {name=l64 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 0 1560 0 0 {name=Nup_q3 nfin=2 nf=1}
C {lab_pin.sym} 20 1530 0 1 {name=l65 sig_type=std_logic lab=up_q_pull}
C {lab_pin.sym} -20 1560 0 0 {name=l66 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 1590 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 0 1670 0 0 {name=Nup_q4 nfin=2 nf=1}
C {lab_pin.sym} 20 1640 0 1 {name=l69 sig_type=std_logic lab=up_q}
C {lab_pin.sym} -20 1670 0 0 {name=l70 sig_type=std_logic lab=up_slave}
C {lab_pin.sym} 20 1700 0 1 {name=l71 sig_type=std_logic lab=up_q_pull}
C {lab_pin.sym} 20 1670 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {down flip-flop, D tied high} 520 -330 0 0 0.4 0.4 {}
C {asap7/nfet_lvt.sym} 520 -200 0 0 {name=Ndown_m1 nfin=2 nf=1}
C {lab_pin.sym} 540 -230 0 1 {name=l73 sig_type=std_logic lab=down_master}
C {lab_pin.sym} 500 -200 0 0 {name=l74 sig_type=std_logic lab=fb}
C {lab_pin.sym} 540 -170 0 1 {name=l75 sig_type=std_logic lab=down_m_stack}
C {lab_pin.sym} 540 -200 0 1 {name=l76 sig_type=std_logic lab=vss}
T {master, AOI21, two-fin devices} 650 -210 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 520 -90 0 0 {name=Ndown_m2 nfin=2 nf=1}
C {lab_pin.sym} 540 -120 0 1 {name=l77 sig_type=std_logic lab=down_m_stack}
C {lab_pin.sym} 500 -90 0 0 {name=l78 sig_type=std_logic lab=down_master_b}
C {lab_pin.sym} 540 -60 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -90 0 1 {name=l80 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 520 20 0 0 {name=Ndown_m3 nfin=2 nf=1}
C {lab_pin.sym} 540 -10 0 1 {name=l81 sig_type=std_logic lab=down_master}
C {lab_pin.sym} 500 20 0 0 {name=l82 sig_type=std_logic lab=reset}
C {lab_pin.sym} 540 50 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 20 0 1 {name=l84 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 520 130 0 0 {name=Ndown_m4 nfin=2 nf=1}
C {lab_pin.sym} 540 100 0 1 {name=l85 sig_type=std_logic lab=down_master}
C {lab_pin.sym} 500 130 0 0 {name=l86 sig_type=std_logic lab=fb}
C {lab_pin.sym} 540 160 0 1 {name=l87 sig_type=std_logic lab=down_m_pull}
C {lab_pin.sym} 540 130 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 520 240 0 0 {name=Ndown_m5 nfin=2 nf=1}
C {lab_pin.sym} 540 210 0 1 {name=l89 sig_type=std_logic lab=down_master}
C {lab_pin.sym} 500 240 0 0 {name=l90 sig_type=std_logic lab=down_master_b}
C {lab_pin.sym} 540 270 0 1 {name=l91 sig_type=std_logic lab=down_m_pull}
C {lab_pin.sym} 540 240 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 520 350 0 0 {name=Ndown_m6 nfin=2 nf=1}
C {lab_pin.sym} 540 320 0 1 {name=l93 sig_type=std_logic lab=down_m_pull}
C {lab_pin.sym} 500 350 0 0 {name=l94 sig_type=std_logic lab=reset}
C {lab_pin.sym} 540 380 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 350 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 520 460 0 0 {name=Ndown_mi_n nfin=2 nf=1}
C {lab_pin.sym} 540 430 0 1 {name=l97 sig_type=std_logic lab=down_master_b}
C {lab_pin.sym} 500 460 0 0 {name=l98 sig_type=std_logic lab=down_master}
C {lab_pin.sym} 540 490 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 460 0 1 {name=l100 sig_type=std_logic lab=vss}
T {master keeper} 650 450 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 520 570 0 0 {name=Ndown_mi_p nfin=2 nf=1}
C {lab_pin.sym} 540 540 0 1 {name=l101 sig_type=std_logic lab=down_master_b}
C {lab_pin.sym} 500 570 0 0 {name=l102 sig_type=std_logic lab=down_master}
C {lab_pin.sym} 540 600 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 570 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 520 680 0 0 {name=Ndown_s1 nfin=2 nf=1}
C {lab_pin.sym} 540 650 0 1 {name=l105 sig_type=std_logic lab=down_slave}
C {lab_pin.sym} 500 680 0 0 {name=l106 sig_type=std_logic lab=fb}
C {lab_pin.sym} 540 710 0 1 {name=l107 sig_type=std_logic lab=down_s_stack}
C {lab_pin.sym} 540 680 0 1 {name=l108 sig_type=std_logic lab=vss}
T {slave, AOI21, two-fin devices} 650 670 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 520 790 0 0 {name=Ndown_s2 nfin=2 nf=1}
C {lab_pin.sym} 540 760 0 1 {name=l109 sig_type=std_logic lab=down_s_stack}
C {lab_pin.sym} 500 790 0 0 {name=l110 sig_type=std_logic lab=down_master}
C {lab_pin.sym} 540 820 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 790 0 1 {name=l112 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 520 900 0 0 {name=Ndown_s3 nfin=2 nf=1}
C {lab_pin.sym} 540 870 0 1 {name=l113 sig_type=std_logic lab=down_slave}
C {lab_pin.sym} 500 900 0 0 {name=l114 sig_type=std_logic lab=down_q}
C {lab_pin.sym} 540 930 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 900 0 1 {name=l116 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 520 1010 0 0 {name=Ndown_s4 nfin=2 nf=1}
C {lab_pin.sym} 540 980 0 1 {name=l117 sig_type=std_logic lab=down_slave}
C {lab_pin.sym} 500 1010 0 0 {name=l118 sig_type=std_logic lab=fb}
C {lab_pin.sym} 540 1040 0 1 {name=l119 sig_type=std_logic lab=down_s_pull}
C {lab_pin.sym} 540 1010 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 520 1120 0 0 {name=Ndown_s5 nfin=2 nf=1}
C {lab_pin.sym} 540 1090 0 1 {name=l121 sig_type=std_logic lab=down_slave}
C {lab_pin.sym} 500 1120 0 0 {name=l122 sig_type=std_logic lab=down_master}
C {lab_pin.sym} 540 1150 0 1 {name=l123 sig_type=std_logic lab=down_s_pull}
C {lab_pin.sym} 540 1120 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 520 1230 0 0 {name=Ndown_s6 nfin=2 nf=1}
C {lab_pin.sym} 540 1200 0 1 {name=l125 sig_type=std_logic lab=down_s_pull}
C {lab_pin.sym} 500 1230 0 0 {name=l126 sig_type=std_logic lab=down_q}
C {lab_pin.sym} 540 1260 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1230 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 520 1340 0 0 {name=Ndown_q1 nfin=4 nf=1}
C {lab_pin.sym} 540 1310 0 1 {name=l129 sig_type=std_logic lab=down_q}
C {lab_pin.sym} 500 1340 0 0 {name=l130 sig_type=std_logic lab=reset}
C {lab_pin.sym} 540 1370 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1340 0 1 {name=l132 sig_type=std_logic lab=vss}
T {output NOR2 with reset, 4-fin reset pull-down so that q falls fast} 650 1330 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 520 1450 0 0 {name=Ndown_q2 nfin=2 nf=1}
C {lab_pin.sym} 540 1420 0 1 {name=l133 sig_type=std_logic lab=down_q}
C {lab_pin.sym} 500 1450 0 0 {name=l134 sig_type=std_logic lab=down_slave}
C {lab_pin.sym} 540 1480 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1450 0 1 {name=l136 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 520 1560 0 0 {name=Ndown_q3 nfin=2 nf=1}
C {lab_pin.sym} 540 1530 0 1 {name=l137 sig_type=std_logic lab=down_q_pull}
C {lab_pin.sym} 500 1560 0 0 {name=l138 sig_type=std_logic lab=reset}
C {lab_pin.sym} 540 1590 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1560 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 520 1670 0 0 {name=Ndown_q4 nfin=2 nf=1}
C {lab_pin.sym} 540 1640 0 1 {name=l141 sig_type=std_logic lab=down_q}
C {lab_pin.sym} 500 1670 0 0 {name=l142 sig_type=std_logic lab=down_slave}
C {lab_pin.sym} 540 1700 0 1 {name=l143 sig_type=std_logic lab=down_q_pull}
C {lab_pin.sym} 540 1670 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {Reset with a delayed assertion} 1040 -330 0 0 0.4 0.4 {}
C {asap7/nfet_lvt.sym} 1040 -200 0 0 {name=Nreset_nand1 nfin=4 nf=1}
C {lab_pin.sym} 1060 -230 0 1 {name=l145 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1020 -200 0 0 {name=l146 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 1060 -170 0 1 {name=l147 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 1060 -200 0 1 {name=l148 sig_type=std_logic lab=vss}
T {NAND2 of both outputs} 1170 -210 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 1040 -90 0 0 {name=Nreset_nand2 nfin=4 nf=1}
C {lab_pin.sym} 1060 -120 0 1 {name=l149 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 1020 -90 0 0 {name=l150 sig_type=std_logic lab=down_q}
C {lab_pin.sym} 1060 -60 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -90 0 1 {name=l152 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 1040 20 0 0 {name=Nreset_nand3 nfin=2 nf=1}
C {lab_pin.sym} 1060 -10 0 1 {name=l153 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1020 20 0 0 {name=l154 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 1060 50 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 20 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {asap7/pfet_lvt.sym} 1040 130 0 0 {name=Nreset_nand4 nfin=2 nf=1}
C {lab_pin.sym} 1060 100 0 1 {name=l157 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1020 130 0 0 {name=l158 sig_type=std_logic lab=down_q}
C {lab_pin.sym} 1060 160 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 130 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 1040 240 0 0 {name=Nreset_delay1_n nfin=4 nf=1}
C {lab_pin.sym} 1060 210 0 1 {name=l161 sig_type=std_logic lab=reset_delay1}
C {lab_pin.sym} 1020 240 0 0 {name=l162 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1060 270 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 240 0 1 {name=l164 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 1040 350 0 0 {name=Nreset_delay1_p nfin=4 nf=1}
C {lab_pin.sym} 1060 320 0 1 {name=l165 sig_type=std_logic lab=reset_delay1}
C {lab_pin.sym} 1020 350 0 0 {name=l166 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1060 380 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 350 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 1040 460 0 0 {name=Nreset_delay2_n nfin=2 nf=1}
C {lab_pin.sym} 1060 430 0 1 {name=l169 sig_type=std_logic lab=reset_delay2}
C {lab_pin.sym} 1020 460 0 0 {name=l170 sig_type=std_logic lab=reset_delay1}
C {lab_pin.sym} 1060 490 0 1 {name=l171 sig_type=std_logic lab=reset_starve}
C {lab_pin.sym} 1060 460 0 1 {name=l172 sig_type=std_logic lab=vss}
T {slows only the assertion edge} 1170 450 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 1040 570 0 0 {name=Nreset_starve nfin=4 nf=6}
C {lab_pin.sym} 1060 540 0 1 {name=l173 sig_type=std_logic lab=reset_starve}
C {lab_pin.sym} 1020 570 0 0 {name=l174 sig_type=std_logic lab=starve_gate}
C {lab_pin.sym} 1060 600 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 570 0 1 {name=l176 sig_type=std_logic lab=vss}
T {weak inversion at a third of vdd, faster when hot, offsets the gate delays} 1170 560 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 1040 680 0 0 {name=Nreset_delay2_p nfin=2 nf=1}
C {lab_pin.sym} 1060 650 0 1 {name=l177 sig_type=std_logic lab=reset_delay2}
C {lab_pin.sym} 1020 680 0 0 {name=l178 sig_type=std_logic lab=reset_delay1}
C {lab_pin.sym} 1060 710 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 680 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 1040 790 0 0 {name=Nreset_drive_n nfin=4 nf=1}
C {lab_pin.sym} 1060 760 0 1 {name=l181 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1020 790 0 0 {name=l182 sig_type=std_logic lab=reset_delay2}
C {lab_pin.sym} 1060 820 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 790 0 1 {name=l184 sig_type=std_logic lab=vss}
T {drives both flip-flops, 8-fin pull-up for a fast assertion} 1170 780 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 1040 900 0 0 {name=Nreset_drive_p nfin=8 nf=1}
C {lab_pin.sym} 1060 870 0 1 {name=l185 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1020 900 0 0 {name=l186 sig_type=std_logic lab=reset_delay2}
C {lab_pin.sym} 1060 930 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 900 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {res.sym} 1040 1010 0 0 {name=Rstarve_top value="\{134k*res_spread\}" m=1}
C {lab_pin.sym} 1040 980 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1040 0 1 {name=l190 sig_type=std_logic lab=starve_gate}
T {divider, 3.5 uA} 1150 1000 0 0 0.2 0.2 {}
C {res.sym} 1040 1110 0 0 {name=Rstarve_bottom value="\{66k*res_spread\}" m=1}
C {lab_pin.sym} 1040 1080 0 1 {name=l191 sig_type=std_logic lab=starve_gate}
C {lab_pin.sym} 1040 1140 0 1 {name=l192 sig_type=std_logic lab=vss}
C {capa.sym} 1040 1210 0 0 {name=Cstarve value="\{500f*cap_spread\}" m=1}
C {lab_pin.sym} 1040 1180 0 1 {name=l193 sig_type=std_logic lab=starve_gate}
C {lab_pin.sym} 1040 1240 0 1 {name=l194 sig_type=std_logic lab=vss}
T {holds the gate against the kick of the falling drain} 1150 1200 0 0 0.2 0.2 {}
T {up output drivers} 1956 -330 0 0 0.4 0.4 {}
C {asap7/nfet_lvt.sym} 1956 -200 0 0 {name=Nup_o1_n nfin=4 nf=1}
C {lab_pin.sym} 1976 -230 0 1 {name=l195 sig_type=std_logic lab=up_drive}
C {lab_pin.sym} 1936 -200 0 0 {name=l196 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 1976 -170 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1976 -200 0 1 {name=l198 sig_type=std_logic lab=vss}
T {first stage of the true path} 2086 -210 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 1956 -90 0 0 {name=Nup_o1_p nfin=2 nf=1}
C {lab_pin.sym} 1976 -120 0 1 {name=l199 sig_type=std_logic lab=up_drive}
C {lab_pin.sym} 1936 -90 0 0 {name=l200 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 1976 -60 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1976 -90 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 1956 20 0 0 {name=Nup_o2_n nfin=4 nf=1}
C {lab_pin.sym} 1976 -10 0 1 {name=l203 sig_type=std_logic lab=up}
C {lab_pin.sym} 1936 20 0 0 {name=l204 sig_type=std_logic lab=up_drive}
C {lab_pin.sym} 1976 50 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1976 20 0 1 {name=l206 sig_type=std_logic lab=vss}
T {drives the pump switch gates} 2086 10 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 1956 130 0 0 {name=Nup_o2_p nfin=4 nf=1}
C {lab_pin.sym} 1976 100 0 1 {name=l207 sig_type=std_logic lab=up}
C {lab_pin.sym} 1936 130 0 0 {name=l208 sig_type=std_logic lab=up_drive}
C {lab_pin.sym} 1976 160 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1976 130 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 1956 240 0 0 {name=Nup_o3 nfin=1 nf=1}
C {lab_pin.sym} 1976 210 0 1 {name=l211 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 1936 240 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1976 270 0 1 {name=l213 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 1976 240 0 1 {name=l214 sig_type=std_logic lab=vss}
T {always-on pass gate, matches one inverter delay} 2086 230 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 1956 350 0 0 {name=Nup_o4 nfin=1 nf=1}
C {lab_pin.sym} 1976 320 0 1 {name=l215 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 1936 350 0 0 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1976 380 0 1 {name=l217 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 1976 350 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 1956 460 0 0 {name=Nup_o5_n nfin=4 nf=1}
C {lab_pin.sym} 1976 430 0 1 {name=l219 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1936 460 0 0 {name=l220 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 1976 490 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1976 460 0 1 {name=l222 sig_type=std_logic lab=vss}
T {complement, same strength} 2086 450 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 1956 570 0 0 {name=Nup_o5_p nfin=4 nf=1}
C {lab_pin.sym} 1976 540 0 1 {name=l223 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1936 570 0 0 {name=l224 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 1976 600 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1976 570 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {down output drivers} 2629 -330 0 0 0.4 0.4 {}
C {asap7/nfet_lvt.sym} 2629 -200 0 0 {name=Ndown_o1_n nfin=4 nf=1}
C {lab_pin.sym} 2649 -230 0 1 {name=l227 sig_type=std_logic lab=down_drive}
C {lab_pin.sym} 2609 -200 0 0 {name=l228 sig_type=std_logic lab=down_q}
C {lab_pin.sym} 2649 -170 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2649 -200 0 1 {name=l230 sig_type=std_logic lab=vss}
T {first stage of the true path} 2759 -210 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 2629 -90 0 0 {name=Ndown_o1_p nfin=2 nf=1}
C {lab_pin.sym} 2649 -120 0 1 {name=l231 sig_type=std_logic lab=down_drive}
C {lab_pin.sym} 2609 -90 0 0 {name=l232 sig_type=std_logic lab=down_q}
C {lab_pin.sym} 2649 -60 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2649 -90 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 2629 20 0 0 {name=Ndown_o2_n nfin=4 nf=1}
C {lab_pin.sym} 2649 -10 0 1 {name=l235 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2609 20 0 0 {name=l236 sig_type=std_logic lab=down_drive}
C {lab_pin.sym} 2649 50 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2649 20 0 1 {name=l238 sig_type=std_logic lab=vss}
T {drives the pump switch gates} 2759 10 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 2629 130 0 0 {name=Ndown_o2_p nfin=4 nf=1}
C {lab_pin.sym} 2649 100 0 1 {name=l239 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2609 130 0 0 {name=l240 sig_type=std_logic lab=down_drive}
C {lab_pin.sym} 2649 160 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2649 130 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 2629 240 0 0 {name=Ndown_o3 nfin=1 nf=1}
C {lab_pin.sym} 2649 210 0 1 {name=l243 sig_type=std_logic lab=down_pass}
C {lab_pin.sym} 2609 240 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2649 270 0 1 {name=l245 sig_type=std_logic lab=down_q}
C {lab_pin.sym} 2649 240 0 1 {name=l246 sig_type=std_logic lab=vss}
T {always-on pass gate, matches one inverter delay} 2759 230 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 2629 350 0 0 {name=Ndown_o4 nfin=1 nf=1}
C {lab_pin.sym} 2649 320 0 1 {name=l247 sig_type=std_logic lab=down_pass}
C {lab_pin.sym} 2609 350 0 0 {name=l248 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2649 380 0 1 {name=l249 sig_type=std_logic lab=down_q}
C {lab_pin.sym} 2649 350 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 2629 460 0 0 {name=Ndown_o5_n nfin=4 nf=1}
C {lab_pin.sym} 2649 430 0 1 {name=l251 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2609 460 0 0 {name=l252 sig_type=std_logic lab=down_pass}
C {lab_pin.sym} 2649 490 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2649 460 0 1 {name=l254 sig_type=std_logic lab=vss}
T {complement, same strength} 2759 450 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 2629 570 0 0 {name=Ndown_o5_p nfin=4 nf=1}
C {lab_pin.sym} 2649 540 0 1 {name=l255 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2609 570 0 0 {name=l256 sig_type=std_logic lab=down_pass}
C {lab_pin.sym} 2649 600 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2649 570 0 1 {name=l258 sig_type=std_logic lab=vdd}
T {Wire load, 0.15 fF on each local net} 3302 -330 0 0 0.4 0.4 {}
C {capa.sym} 3302 -200 0 0 {name=Cwire_up_master value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 -230 0 1 {name=l259 sig_type=std_logic lab=up_master}
C {lab_pin.sym} 3302 -170 0 1 {name=l260 sig_type=std_logic lab=vss}
C {capa.sym} 3302 -100 0 0 {name=Cwire_up_m_stack value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 -130 0 1 {name=l261 sig_type=std_logic lab=up_m_stack}
C {lab_pin.sym} 3302 -70 0 1 {name=l262 sig_type=std_logic lab=vss}
C {capa.sym} 3302 0 0 0 {name=Cwire_up_master_b value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 -30 0 1 {name=l263 sig_type=std_logic lab=up_master_b}
C {lab_pin.sym} 3302 30 0 1 {name=l264 sig_type=std_logic lab=vss}
C {capa.sym} 3302 100 0 0 {name=Cwire_reset value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 70 0 1 {name=l265 sig_type=std_logic lab=reset}
C {lab_pin.sym} 3302 130 0 1 {name=l266 sig_type=std_logic lab=vss}
C {capa.sym} 3302 200 0 0 {name=Cwire_up_m_pull value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 170 0 1 {name=l267 sig_type=std_logic lab=up_m_pull}
C {lab_pin.sym} 3302 230 0 1 {name=l268 sig_type=std_logic lab=vss}
C {capa.sym} 3302 300 0 0 {name=Cwire_up_slave value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 270 0 1 {name=l269 sig_type=std_logic lab=up_slave}
C {lab_pin.sym} 3302 330 0 1 {name=l270 sig_type=std_logic lab=vss}
C {capa.sym} 3302 400 0 0 {name=Cwire_up_s_stack value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 370 0 1 {name=l271 sig_type=std_logic lab=up_s_stack}
C {lab_pin.sym} 3302 430 0 1 {name=l272 sig_type=std_logic lab=vss}
C {capa.sym} 3302 500 0 0 {name=Cwire_up_q value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 470 0 1 {name=l273 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 3302 530 0 1 {name=l274 sig_type=std_logic lab=vss}
C {capa.sym} 3302 600 0 0 {name=Cwire_up_s_pull value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 570 0 1 {name=l275 sig_type=std_logic lab=up_s_pull}
C {lab_pin.sym} 3302 630 0 1 {name=l276 sig_type=std_logic lab=vss}
C {capa.sym} 3302 700 0 0 {name=Cwire_up_q_pull value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 670 0 1 {name=l277 sig_type=std_logic lab=up_q_pull}
C {lab_pin.sym} 3302 730 0 1 {name=l278 sig_type=std_logic lab=vss}
C {capa.sym} 3302 800 0 0 {name=Cwire_down_master value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 770 0 1 {name=l279 sig_type=std_logic lab=down_master}
C {lab_pin.sym} 3302 830 0 1 {name=l280 sig_type=std_logic lab=vss}
C {capa.sym} 3302 900 0 0 {name=Cwire_down_m_stack value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 870 0 1 {name=l281 sig_type=std_logic lab=down_m_stack}
C {lab_pin.sym} 3302 930 0 1 {name=l282 sig_type=std_logic lab=vss}
C {capa.sym} 3302 1000 0 0 {name=Cwire_down_master_b value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 970 0 1 {name=l283 sig_type=std_logic lab=down_master_b}
C {lab_pin.sym} 3302 1030 0 1 {name=l284 sig_type=std_logic lab=vss}
C {capa.sym} 3302 1100 0 0 {name=Cwire_down_m_pull value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 1070 0 1 {name=l285 sig_type=std_logic lab=down_m_pull}
C {lab_pin.sym} 3302 1130 0 1 {name=l286 sig_type=std_logic lab=vss}
C {capa.sym} 3302 1200 0 0 {name=Cwire_down_slave value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 1170 0 1 {name=l287 sig_type=std_logic lab=down_slave}
C {lab_pin.sym} 3302 1230 0 1 {name=l288 sig_type=std_logic lab=vss}
C {capa.sym} 3302 1300 0 0 {name=Cwire_down_s_stack value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 1270 0 1 {name=l289 sig_type=std_logic lab=down_s_stack}
C {lab_pin.sym} 3302 1330 0 1 {name=l290 sig_type=std_logic lab=vss}
C {capa.sym} 3302 1400 0 0 {name=Cwire_down_q value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 1370 0 1 {name=l291 sig_type=std_logic lab=down_q}
C {lab_pin.sym} 3302 1430 0 1 {name=l292 sig_type=std_logic lab=vss}
C {capa.sym} 3302 1500 0 0 {name=Cwire_down_s_pull value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 1470 0 1 {name=l293 sig_type=std_logic lab=down_s_pull}
C {lab_pin.sym} 3302 1530 0 1 {name=l294 sig_type=std_logic lab=vss}
C {capa.sym} 3302 1600 0 0 {name=Cwire_down_q_pull value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 1570 0 1 {name=l295 sig_type=std_logic lab=down_q_pull}
C {lab_pin.sym} 3302 1630 0 1 {name=l296 sig_type=std_logic lab=vss}
C {capa.sym} 3302 1700 0 0 {name=Cwire_reset_b value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 1670 0 1 {name=l297 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 3302 1730 0 1 {name=l298 sig_type=std_logic lab=vss}
C {capa.sym} 3302 1800 0 0 {name=Cwire_reset_stack value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 1770 0 1 {name=l299 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 3302 1830 0 1 {name=l300 sig_type=std_logic lab=vss}
C {capa.sym} 3302 1900 0 0 {name=Cwire_reset_delay1 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 1870 0 1 {name=l301 sig_type=std_logic lab=reset_delay1}
C {lab_pin.sym} 3302 1930 0 1 {name=l302 sig_type=std_logic lab=vss}
C {capa.sym} 3302 2000 0 0 {name=Cwire_reset_delay2 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 1970 0 1 {name=l303 sig_type=std_logic lab=reset_delay2}
C {lab_pin.sym} 3302 2030 0 1 {name=l304 sig_type=std_logic lab=vss}
C {capa.sym} 3302 2100 0 0 {name=Cwire_reset_starve value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 2070 0 1 {name=l305 sig_type=std_logic lab=reset_starve}
C {lab_pin.sym} 3302 2130 0 1 {name=l306 sig_type=std_logic lab=vss}
C {capa.sym} 3302 2200 0 0 {name=Cwire_starve_gate value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 2170 0 1 {name=l307 sig_type=std_logic lab=starve_gate}
C {lab_pin.sym} 3302 2230 0 1 {name=l308 sig_type=std_logic lab=vss}
C {capa.sym} 3302 2300 0 0 {name=Cwire_up_drive value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 2270 0 1 {name=l309 sig_type=std_logic lab=up_drive}
C {lab_pin.sym} 3302 2330 0 1 {name=l310 sig_type=std_logic lab=vss}
C {capa.sym} 3302 2400 0 0 {name=Cwire_up value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 2370 0 1 {name=l311 sig_type=std_logic lab=up}
C {lab_pin.sym} 3302 2430 0 1 {name=l312 sig_type=std_logic lab=vss}
C {capa.sym} 3302 2500 0 0 {name=Cwire_up_pass value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 2470 0 1 {name=l313 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 3302 2530 0 1 {name=l314 sig_type=std_logic lab=vss}
C {capa.sym} 3302 2600 0 0 {name=Cwire_upb value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 2570 0 1 {name=l315 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3302 2630 0 1 {name=l316 sig_type=std_logic lab=vss}
C {capa.sym} 3302 2700 0 0 {name=Cwire_down_drive value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 2670 0 1 {name=l317 sig_type=std_logic lab=down_drive}
C {lab_pin.sym} 3302 2730 0 1 {name=l318 sig_type=std_logic lab=vss}
C {capa.sym} 3302 2800 0 0 {name=Cwire_dn value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 2770 0 1 {name=l319 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3302 2830 0 1 {name=l320 sig_type=std_logic lab=vss}
C {capa.sym} 3302 2900 0 0 {name=Cwire_down_pass value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 2870 0 1 {name=l321 sig_type=std_logic lab=down_pass}
C {lab_pin.sym} 3302 2930 0 1 {name=l322 sig_type=std_logic lab=vss}
C {capa.sym} 3302 3000 0 0 {name=Cwire_dnb value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 3302 2970 0 1 {name=l323 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3302 3030 0 1 {name=l324 sig_type=std_logic lab=vss}
