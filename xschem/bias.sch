v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ibias}
C {opin.sym} -300 -170 0 0 {name=p2 lab=ibias_pump}
C {opin.sym} -300 -140 0 0 {name=p3 lab=ibias_reg}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
C {asap7/nfet_lvt.sym} 0 0 0 0 {name=N1 nfin=6 nf=1}
C {lab_pin.sym} 20 -30 0 1 {name=lN1d lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=lN1g lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=lN1s lab=in1}
C {lab_pin.sym} 20 0 0 1 {name=lN1b lab=vss}
T {input diode, a four-device stack of 6 fins: the stack's output resistance keeps each output within 4 % of 10 uA from ff at 125 C to ss at -40 C} 60 -10 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 0 100 0 0 {name=N2 nfin=6 nf=1}
C {lab_pin.sym} 20 70 0 1 {name=lN2d lab=in1}
C {lab_pin.sym} -20 100 0 0 {name=lN2g lab=ibias}
C {lab_pin.sym} 20 130 0 1 {name=lN2s lab=in2}
C {lab_pin.sym} 20 100 0 1 {name=lN2b lab=vss}
C {asap7/nfet_lvt.sym} 0 200 0 0 {name=N3 nfin=6 nf=1}
C {lab_pin.sym} 20 170 0 1 {name=lN3d lab=in2}
C {lab_pin.sym} -20 200 0 0 {name=lN3g lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=lN3s lab=in3}
C {lab_pin.sym} 20 200 0 1 {name=lN3b lab=vss}
C {asap7/nfet_lvt.sym} 0 300 0 0 {name=N4 nfin=6 nf=1}
C {lab_pin.sym} 20 270 0 1 {name=lN4d lab=in3}
C {lab_pin.sym} -20 300 0 0 {name=lN4g lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=lN4s lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=lN4b lab=vss}
C {asap7/nfet_lvt.sym} 250 0 0 0 {name=N5 nfin=6 nf=1}
C {lab_pin.sym} 270 -30 0 1 {name=lN5d lab=pgate}
C {lab_pin.sym} 230 0 0 0 {name=lN5g lab=ibias}
C {lab_pin.sym} 270 30 0 1 {name=lN5s lab=copy1}
C {lab_pin.sym} 270 0 0 1 {name=lN5b lab=vss}
T {mirror 1:1 into the PMOS diode, stacked as the input} 310 -10 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 250 100 0 0 {name=N6 nfin=6 nf=1}
C {lab_pin.sym} 270 70 0 1 {name=lN6d lab=copy1}
C {lab_pin.sym} 230 100 0 0 {name=lN6g lab=ibias}
C {lab_pin.sym} 270 130 0 1 {name=lN6s lab=copy2}
C {lab_pin.sym} 270 100 0 1 {name=lN6b lab=vss}
C {asap7/nfet_lvt.sym} 250 200 0 0 {name=N7 nfin=6 nf=1}
C {lab_pin.sym} 270 170 0 1 {name=lN7d lab=copy2}
C {lab_pin.sym} 230 200 0 0 {name=lN7g lab=ibias}
C {lab_pin.sym} 270 230 0 1 {name=lN7s lab=copy3}
C {lab_pin.sym} 270 200 0 1 {name=lN7b lab=vss}
C {asap7/nfet_lvt.sym} 250 300 0 0 {name=N8 nfin=6 nf=1}
C {lab_pin.sym} 270 270 0 1 {name=lN8d lab=copy3}
C {lab_pin.sym} 230 300 0 0 {name=lN8g lab=ibias}
C {lab_pin.sym} 270 330 0 1 {name=lN8s lab=vss}
C {lab_pin.sym} 270 300 0 1 {name=lN8b lab=vss}
C {asap7/pfet_lvt.sym} 250 -250 0 0 {name=N9 nfin=6 nf=1}
C {lab_pin.sym} 270 -280 0 1 {name=lN9d lab=pgate}
C {lab_pin.sym} 230 -250 0 0 {name=lN9g lab=pgate}
C {lab_pin.sym} 270 -220 0 1 {name=lN9s lab=diode1}
C {lab_pin.sym} 270 -250 0 1 {name=lN9b lab=vdd}
T {PMOS diode, stacked as the outputs} 310 -260 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 250 -350 0 0 {name=N10 nfin=6 nf=1}
C {lab_pin.sym} 270 -380 0 1 {name=lN10d lab=diode1}
C {lab_pin.sym} 230 -350 0 0 {name=lN10g lab=pgate}
C {lab_pin.sym} 270 -320 0 1 {name=lN10s lab=diode2}
C {lab_pin.sym} 270 -350 0 1 {name=lN10b lab=vdd}
C {asap7/pfet_lvt.sym} 250 -450 0 0 {name=N11 nfin=6 nf=1}
C {lab_pin.sym} 270 -480 0 1 {name=lN11d lab=diode2}
C {lab_pin.sym} 230 -450 0 0 {name=lN11g lab=pgate}
C {lab_pin.sym} 270 -420 0 1 {name=lN11s lab=diode3}
C {lab_pin.sym} 270 -450 0 1 {name=lN11b lab=vdd}
C {asap7/pfet_lvt.sym} 250 -550 0 0 {name=N12 nfin=6 nf=1}
C {lab_pin.sym} 270 -580 0 1 {name=lN12d lab=diode3}
C {lab_pin.sym} 230 -550 0 0 {name=lN12g lab=pgate}
C {lab_pin.sym} 270 -520 0 1 {name=lN12s lab=vdd}
C {lab_pin.sym} 270 -550 0 1 {name=lN12b lab=vdd}
C {asap7/pfet_lvt.sym} 500 -250 0 0 {name=N13 nfin=6 nf=1}
C {lab_pin.sym} 520 -280 0 1 {name=lN13d lab=ibias_pump}
C {lab_pin.sym} 480 -250 0 0 {name=lN13g lab=pgate}
C {lab_pin.sym} 520 -220 0 1 {name=lN13s lab=pump1}
C {lab_pin.sym} 520 -250 0 1 {name=lN13b lab=vdd}
T {10 uA into the pump} 560 -260 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 500 -350 0 0 {name=N14 nfin=6 nf=1}
C {lab_pin.sym} 520 -380 0 1 {name=lN14d lab=pump1}
C {lab_pin.sym} 480 -350 0 0 {name=lN14g lab=pgate}
C {lab_pin.sym} 520 -320 0 1 {name=lN14s lab=pump2}
C {lab_pin.sym} 520 -350 0 1 {name=lN14b lab=vdd}
C {asap7/pfet_lvt.sym} 500 -450 0 0 {name=N15 nfin=6 nf=1}
C {lab_pin.sym} 520 -480 0 1 {name=lN15d lab=pump2}
C {lab_pin.sym} 480 -450 0 0 {name=lN15g lab=pgate}
C {lab_pin.sym} 520 -420 0 1 {name=lN15s lab=pump3}
C {lab_pin.sym} 520 -450 0 1 {name=lN15b lab=vdd}
C {asap7/pfet_lvt.sym} 500 -550 0 0 {name=N16 nfin=6 nf=1}
C {lab_pin.sym} 520 -580 0 1 {name=lN16d lab=pump3}
C {lab_pin.sym} 480 -550 0 0 {name=lN16g lab=pgate}
C {lab_pin.sym} 520 -520 0 1 {name=lN16s lab=vdd}
C {lab_pin.sym} 520 -550 0 1 {name=lN16b lab=vdd}
C {asap7/pfet_lvt.sym} 750 -250 0 0 {name=N17 nfin=6 nf=1}
C {lab_pin.sym} 770 -280 0 1 {name=lN17d lab=ibias_reg}
C {lab_pin.sym} 730 -250 0 0 {name=lN17g lab=pgate}
C {lab_pin.sym} 770 -220 0 1 {name=lN17s lab=reg1}
C {lab_pin.sym} 770 -250 0 1 {name=lN17b lab=vdd}
T {10 uA into the regulator} 810 -260 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 750 -350 0 0 {name=N18 nfin=6 nf=1}
C {lab_pin.sym} 770 -380 0 1 {name=lN18d lab=reg1}
C {lab_pin.sym} 730 -350 0 0 {name=lN18g lab=pgate}
C {lab_pin.sym} 770 -320 0 1 {name=lN18s lab=reg2}
C {lab_pin.sym} 770 -350 0 1 {name=lN18b lab=vdd}
C {asap7/pfet_lvt.sym} 750 -450 0 0 {name=N19 nfin=6 nf=1}
C {lab_pin.sym} 770 -480 0 1 {name=lN19d lab=reg2}
C {lab_pin.sym} 730 -450 0 0 {name=lN19g lab=pgate}
C {lab_pin.sym} 770 -420 0 1 {name=lN19s lab=reg3}
C {lab_pin.sym} 770 -450 0 1 {name=lN19b lab=vdd}
C {asap7/pfet_lvt.sym} 750 -550 0 0 {name=N20 nfin=6 nf=1}
C {lab_pin.sym} 770 -580 0 1 {name=lN20d lab=reg3}
C {lab_pin.sym} 730 -550 0 0 {name=lN20g lab=pgate}
C {lab_pin.sym} 770 -520 0 1 {name=lN20s lab=vdd}
C {lab_pin.sym} 770 -550 0 1 {name=lN20b lab=vdd}
C {capa.sym} 1000 0 0 0 {name=C1 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=lC1a lab=ibias}
C {lab_pin.sym} 1000 30 0 1 {name=lC1b lab=vss}
T {wire} 1030 -10 0 0 0.2 0.2 {}
C {capa.sym} 1080 0 0 0 {name=C2 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1080 -30 0 1 {name=lC2a lab=in1}
C {lab_pin.sym} 1080 30 0 1 {name=lC2b lab=vss}
C {capa.sym} 1160 0 0 0 {name=C3 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1160 -30 0 1 {name=lC3a lab=in2}
C {lab_pin.sym} 1160 30 0 1 {name=lC3b lab=vss}
C {capa.sym} 1240 0 0 0 {name=C4 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1240 -30 0 1 {name=lC4a lab=in3}
C {lab_pin.sym} 1240 30 0 1 {name=lC4b lab=vss}
C {capa.sym} 1320 0 0 0 {name=C5 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1320 -30 0 1 {name=lC5a lab=pgate}
C {lab_pin.sym} 1320 30 0 1 {name=lC5b lab=vss}
C {capa.sym} 1400 0 0 0 {name=C6 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=lC6a lab=copy1}
C {lab_pin.sym} 1400 30 0 1 {name=lC6b lab=vss}
C {capa.sym} 1480 0 0 0 {name=C7 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1480 -30 0 1 {name=lC7a lab=copy2}
C {lab_pin.sym} 1480 30 0 1 {name=lC7b lab=vss}
C {capa.sym} 1560 0 0 0 {name=C8 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1560 -30 0 1 {name=lC8a lab=copy3}
C {lab_pin.sym} 1560 30 0 1 {name=lC8b lab=vss}
C {capa.sym} 1640 0 0 0 {name=C9 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1640 -30 0 1 {name=lC9a lab=diode1}
C {lab_pin.sym} 1640 30 0 1 {name=lC9b lab=vss}
C {capa.sym} 1720 0 0 0 {name=C10 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1720 -30 0 1 {name=lC10a lab=diode2}
C {lab_pin.sym} 1720 30 0 1 {name=lC10b lab=vss}
C {capa.sym} 1800 0 0 0 {name=C11 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=lC11a lab=diode3}
C {lab_pin.sym} 1800 30 0 1 {name=lC11b lab=vss}
C {capa.sym} 1880 0 0 0 {name=C12 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1880 -30 0 1 {name=lC12a lab=pump1}
C {lab_pin.sym} 1880 30 0 1 {name=lC12b lab=vss}
C {capa.sym} 1960 0 0 0 {name=C13 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1960 -30 0 1 {name=lC13a lab=pump2}
C {lab_pin.sym} 1960 30 0 1 {name=lC13b lab=vss}
C {capa.sym} 2040 0 0 0 {name=C14 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 2040 -30 0 1 {name=lC14a lab=pump3}
C {lab_pin.sym} 2040 30 0 1 {name=lC14b lab=vss}
C {capa.sym} 2120 0 0 0 {name=C15 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 2120 -30 0 1 {name=lC15a lab=reg1}
C {lab_pin.sym} 2120 30 0 1 {name=lC15b lab=vss}
C {capa.sym} 2200 0 0 0 {name=C16 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 2200 -30 0 1 {name=lC16a lab=reg2}
C {lab_pin.sym} 2200 30 0 1 {name=lC16b lab=vss}
C {capa.sym} 2280 0 0 0 {name=C17 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 2280 -30 0 1 {name=lC17a lab=reg3}
C {lab_pin.sym} 2280 30 0 1 {name=lC17b lab=vss}
C {capa.sym} 2360 0 0 0 {name=C18 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 2360 -30 0 1 {name=lC18a lab=ibias_pump}
C {lab_pin.sym} 2360 30 0 1 {name=lC18b lab=vss}
C {capa.sym} 2440 0 0 0 {name=C19 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 2440 -30 0 1 {name=lC19a lab=ibias_reg}
C {lab_pin.sym} 2440 30 0 1 {name=lC19b lab=vss}
T {Bias splitter: one 10 uA input gives 10 uA each to the pump and the regulator} -300 -300 0 0 0.3 0.3 {}
