v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Spine buffer and spine} 40 20 0 0 0.5 0.5 {}
C {asap7/pfet_lvt.sym} 80 200 0 0 {name=NP1 nfin=2 nf=1}
C {lab_pin.sym} 60 200 0 0 {name=l1 sig_type=std_logic lab=ck}
C {lab_pin.sym} 100 170 0 1 {name=l2 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 100 230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input stage, 2 fins of load on the ring} 125 242 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 200 0 0 {name=NN1 nfin=2 nf=1}
C {lab_pin.sym} 320 200 0 0 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 360 170 0 1 {name=l6 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 360 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 340 0 0 {name=NP2 nfin=3 nf=4}
C {lab_pin.sym} 60 340 0 0 {name=l9 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 100 310 0 1 {name=l10 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 100 370 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 340 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {taper by about four} 125 382 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 340 0 0 {name=NN2 nfin=3 nf=3}
C {lab_pin.sym} 320 340 0 0 {name=l13 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 360 310 0 1 {name=l14 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 360 370 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 340 0 1 {name=l16 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 480 0 0 {name=NP3 nfin=4 nf=10}
C {lab_pin.sym} 60 480 0 0 {name=l17 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 100 450 0 1 {name=l18 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 100 510 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 480 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {taper by about four} 125 522 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 480 0 0 {name=NN3 nfin=4 nf=10}
C {lab_pin.sym} 320 480 0 0 {name=l21 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 360 450 0 1 {name=l22 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 360 510 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 480 0 1 {name=l24 sig_type=std_logic lab=vss}
C {asap7/pfet_lvt.sym} 80 620 0 0 {name=NP4 nfin=4 nf=48}
C {lab_pin.sym} 60 620 0 0 {name=l25 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 100 590 0 1 {name=l26 sig_type=std_logic lab=spine_near}
C {lab_pin.sym} 100 650 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 620 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {spine driver, 192 and 152 fins for near full swing at the far end at ss; the pmos gets 26 % more fins, and the second stage's pmos a third more, so that the far end's rising edge is as fast as its falling one and the ring's 47 % duty is not shortened further} 125 662 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 340 620 0 0 {name=NN4 nfin=4 nf=38}
C {lab_pin.sym} 320 620 0 0 {name=l29 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 360 590 0 1 {name=l30 sig_type=std_logic lab=spine_near}
C {lab_pin.sym} 360 650 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 620 0 1 {name=l32 sig_type=std_logic lab=vss}
C {res.sym} 80 760 0 0 {name=R1 m=1 value="\{15*res_spread\}"}
C {lab_pin.sym} 80 730 0 1 {name=l33 sig_type=std_logic lab=spine_near}
C {lab_pin.sym} 80 790 0 1 {name=l34 sig_type=std_logic lab=spine1}
T {spine section, 15 Ohm} 110 800 0 0 0.2 0.2 {}
C {capa.sym} 340 760 0 0 {name=C1 m=1 value="\{30f*cap_spread\}"}
C {lab_pin.sym} 340 730 0 1 {name=l35 sig_type=std_logic lab=spine1}
C {lab_pin.sym} 340 790 0 1 {name=l36 sig_type=std_logic lab=vss}
T {and 30 fF} 370 800 0 0 0.2 0.2 {}
C {res.sym} 600 760 0 0 {name=R2 m=1 value="\{15*res_spread\}"}
C {lab_pin.sym} 600 730 0 1 {name=l37 sig_type=std_logic lab=spine1}
C {lab_pin.sym} 600 790 0 1 {name=l38 sig_type=std_logic lab=spine2}
C {capa.sym} 860 760 0 0 {name=C2 m=1 value="\{30f*cap_spread\}"}
C {lab_pin.sym} 860 730 0 1 {name=l39 sig_type=std_logic lab=spine2}
C {lab_pin.sym} 860 790 0 1 {name=l40 sig_type=std_logic lab=vss}
C {res.sym} 1120 760 0 0 {name=R3 m=1 value="\{15*res_spread\}"}
C {lab_pin.sym} 1120 730 0 1 {name=l41 sig_type=std_logic lab=spine2}
C {lab_pin.sym} 1120 790 0 1 {name=l42 sig_type=std_logic lab=spine3}
C {capa.sym} 1380 760 0 0 {name=C3 m=1 value="\{30f*cap_spread\}"}
C {lab_pin.sym} 1380 730 0 1 {name=l43 sig_type=std_logic lab=spine3}
C {lab_pin.sym} 1380 790 0 1 {name=l44 sig_type=std_logic lab=vss}
C {res.sym} 80 900 0 0 {name=R4 m=1 value="\{15*res_spread\}"}
C {lab_pin.sym} 80 870 0 1 {name=l45 sig_type=std_logic lab=spine3}
C {lab_pin.sym} 80 930 0 1 {name=l46 sig_type=std_logic lab=spine4}
C {capa.sym} 340 900 0 0 {name=C4 m=1 value="\{30f*cap_spread\}"}
C {lab_pin.sym} 340 870 0 1 {name=l47 sig_type=std_logic lab=spine4}
C {lab_pin.sym} 340 930 0 1 {name=l48 sig_type=std_logic lab=vss}
C {res.sym} 600 900 0 0 {name=R5 m=1 value="\{15*res_spread\}"}
C {lab_pin.sym} 600 870 0 1 {name=l49 sig_type=std_logic lab=spine4}
C {lab_pin.sym} 600 930 0 1 {name=l50 sig_type=std_logic lab=spine5}
C {capa.sym} 860 900 0 0 {name=C5 m=1 value="\{30f*cap_spread\}"}
C {lab_pin.sym} 860 870 0 1 {name=l51 sig_type=std_logic lab=spine5}
C {lab_pin.sym} 860 930 0 1 {name=l52 sig_type=std_logic lab=vss}
C {res.sym} 1120 900 0 0 {name=R6 m=1 value="\{15*res_spread\}"}
C {lab_pin.sym} 1120 870 0 1 {name=l53 sig_type=std_logic lab=spine5}
C {lab_pin.sym} 1120 930 0 1 {name=l54 sig_type=std_logic lab=spine6}
C {capa.sym} 1380 900 0 0 {name=C6 m=1 value="\{30f*cap_spread\}"}
C {lab_pin.sym} 1380 870 0 1 {name=l55 sig_type=std_logic lab=spine6}
C {lab_pin.sym} 1380 930 0 1 {name=l56 sig_type=std_logic lab=vss}
C {res.sym} 80 1040 0 0 {name=R7 m=1 value="\{15*res_spread\}"}
C {lab_pin.sym} 80 1010 0 1 {name=l57 sig_type=std_logic lab=spine6}
C {lab_pin.sym} 80 1070 0 1 {name=l58 sig_type=std_logic lab=spine7}
C {capa.sym} 340 1040 0 0 {name=C7 m=1 value="\{30f*cap_spread\}"}
C {lab_pin.sym} 340 1010 0 1 {name=l59 sig_type=std_logic lab=spine7}
C {lab_pin.sym} 340 1070 0 1 {name=l60 sig_type=std_logic lab=vss}
C {res.sym} 600 1040 0 0 {name=R8 m=1 value="\{15*res_spread\}"}
C {lab_pin.sym} 600 1010 0 1 {name=l61 sig_type=std_logic lab=spine7}
C {lab_pin.sym} 600 1070 0 1 {name=l62 sig_type=std_logic lab=spine8}
C {capa.sym} 860 1040 0 0 {name=C8 m=1 value="\{30f*cap_spread\}"}
C {lab_pin.sym} 860 1010 0 1 {name=l63 sig_type=std_logic lab=spine8}
C {lab_pin.sym} 860 1070 0 1 {name=l64 sig_type=std_logic lab=vss}
C {res.sym} 1120 1040 0 0 {name=R9 m=1 value="\{15*res_spread\}"}
C {lab_pin.sym} 1120 1010 0 1 {name=l65 sig_type=std_logic lab=spine8}
C {lab_pin.sym} 1120 1070 0 1 {name=l66 sig_type=std_logic lab=spine9}
C {capa.sym} 1380 1040 0 0 {name=C9 m=1 value="\{30f*cap_spread\}"}
C {lab_pin.sym} 1380 1010 0 1 {name=l67 sig_type=std_logic lab=spine9}
C {lab_pin.sym} 1380 1070 0 1 {name=l68 sig_type=std_logic lab=vss}
C {res.sym} 80 1180 0 0 {name=R10 m=1 value="\{15*res_spread\}"}
C {lab_pin.sym} 80 1150 0 1 {name=l69 sig_type=std_logic lab=spine9}
C {lab_pin.sym} 80 1210 0 1 {name=l70 sig_type=std_logic lab=spine_far}
C {capa.sym} 340 1180 0 0 {name=C10 m=1 value="\{30f*cap_spread\}"}
C {lab_pin.sym} 340 1150 0 1 {name=l71 sig_type=std_logic lab=spine_far}
C {lab_pin.sym} 340 1210 0 1 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 80 1320 0 0 {name=Cwstage1 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 80 1290 0 1 {name=l73 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 80 1350 0 1 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 340 1320 0 0 {name=Cwstage2 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 340 1290 0 1 {name=l75 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 340 1350 0 1 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 600 1320 0 0 {name=Cwstage3 m=1 value="\{0.15f*cap_spread\}"}
C {lab_pin.sym} 600 1290 0 1 {name=l77 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 600 1350 0 1 {name=l78 sig_type=std_logic lab=vss}
C {ipin.sym} 60 100 0 0 {name=p1 lab=ck}
C {opin.sym} 220 100 0 0 {name=p2 lab=spine_near}
C {opin.sym} 380 100 0 0 {name=p3 lab=spine_far}
C {iopin.sym} 540 100 0 0 {name=p4 lab=vdd}
C {iopin.sym} 700 100 0 0 {name=p5 lab=vss}
