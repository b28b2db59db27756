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
C {asap7/nfet_lvt.sym} 0 0 0 0 {name=N1 nfin=4 nf=1}
C {lab_pin.sym} 20 -30 0 1 {name=lN1d lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=lN1g lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=lN1s lab=sink1}
C {lab_pin.sym} 20 0 0 1 {name=lN1b lab=vss}
T {input diode, two-device stack for matching} 60 -10 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 0 100 0 0 {name=N2 nfin=4 nf=1}
C {lab_pin.sym} 20 70 0 1 {name=lN2d lab=sink1}
C {lab_pin.sym} -20 100 0 0 {name=lN2g lab=ibias}
C {lab_pin.sym} 20 130 0 1 {name=lN2s lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=lN2b lab=vss}
C {asap7/nfet_lvt.sym} 250 0 0 0 {name=N3 nfin=4 nf=1}
C {lab_pin.sym} 270 -30 0 1 {name=lN3d lab=pgate}
C {lab_pin.sym} 230 0 0 0 {name=lN3g lab=ibias}
C {lab_pin.sym} 270 30 0 1 {name=lN3s lab=sink2}
C {lab_pin.sym} 270 0 0 1 {name=lN3b lab=vss}
T {mirror 1:1 into the PMOS diode} 310 -10 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 250 100 0 0 {name=N4 nfin=4 nf=1}
C {lab_pin.sym} 270 70 0 1 {name=lN4d lab=sink2}
C {lab_pin.sym} 230 100 0 0 {name=lN4g lab=ibias}
C {lab_pin.sym} 270 130 0 1 {name=lN4s lab=vss}
C {lab_pin.sym} 270 100 0 1 {name=lN4b lab=vss}
C {asap7/pfet_lvt.sym} 250 -250 0 0 {name=N5 nfin=4 nf=1}
C {lab_pin.sym} 270 -280 0 1 {name=lN5d lab=pgate}
C {lab_pin.sym} 230 -250 0 0 {name=lN5g lab=pgate}
C {lab_pin.sym} 270 -220 0 1 {name=lN5s lab=source1}
C {lab_pin.sym} 270 -250 0 1 {name=lN5b lab=vdd}
T {PMOS diode, stacked as the outputs} 310 -260 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 250 -350 0 0 {name=N6 nfin=4 nf=1}
C {lab_pin.sym} 270 -380 0 1 {name=lN6d lab=source1}
C {lab_pin.sym} 230 -350 0 0 {name=lN6g lab=pgate}
C {lab_pin.sym} 270 -320 0 1 {name=lN6s lab=vdd}
C {lab_pin.sym} 270 -350 0 1 {name=lN6b lab=vdd}
C {asap7/pfet_lvt.sym} 500 -250 0 0 {name=N7 nfin=4 nf=1}
C {lab_pin.sym} 520 -280 0 1 {name=lN7d lab=ibias_pump}
C {lab_pin.sym} 480 -250 0 0 {name=lN7g lab=pgate}
C {lab_pin.sym} 520 -220 0 1 {name=lN7s lab=source2}
C {lab_pin.sym} 520 -250 0 1 {name=lN7b lab=vdd}
T {10 uA into the pump} 560 -260 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 500 -350 0 0 {name=N8 nfin=4 nf=1}
C {lab_pin.sym} 520 -380 0 1 {name=lN8d lab=source2}
C {lab_pin.sym} 480 -350 0 0 {name=lN8g lab=pgate}
C {lab_pin.sym} 520 -320 0 1 {name=lN8s lab=vdd}
C {lab_pin.sym} 520 -350 0 1 {name=lN8b lab=vdd}
C {asap7/pfet_lvt.sym} 750 -250 0 0 {name=N9 nfin=4 nf=1}
C {lab_pin.sym} 770 -280 0 1 {name=lN9d lab=ibias_reg}
C {lab_pin.sym} 730 -250 0 0 {name=lN9g lab=pgate}
C {lab_pin.sym} 770 -220 0 1 {name=lN9s lab=source3}
C {lab_pin.sym} 770 -250 0 1 {name=lN9b lab=vdd}
T {10 uA into the regulator} 810 -260 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 750 -350 0 0 {name=N10 nfin=4 nf=1}
C {lab_pin.sym} 770 -380 0 1 {name=lN10d lab=source3}
C {lab_pin.sym} 730 -350 0 0 {name=lN10g lab=pgate}
C {lab_pin.sym} 770 -320 0 1 {name=lN10s lab=vdd}
C {lab_pin.sym} 770 -350 0 1 {name=lN10b lab=vdd}
C {capa.sym} 1000 0 0 0 {name=C1 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=lC1a lab=ibias}
C {lab_pin.sym} 1000 30 0 1 {name=lC1b lab=vss}
T {wire} 1030 -10 0 0 0.2 0.2 {}
C {capa.sym} 1080 0 0 0 {name=C2 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1080 -30 0 1 {name=lC2a lab=sink1}
C {lab_pin.sym} 1080 30 0 1 {name=lC2b lab=vss}
C {capa.sym} 1160 0 0 0 {name=C3 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1160 -30 0 1 {name=lC3a lab=sink2}
C {lab_pin.sym} 1160 30 0 1 {name=lC3b lab=vss}
C {capa.sym} 1240 0 0 0 {name=C4 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1240 -30 0 1 {name=lC4a lab=pgate}
C {lab_pin.sym} 1240 30 0 1 {name=lC4b lab=vss}
C {capa.sym} 1320 0 0 0 {name=C5 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1320 -30 0 1 {name=lC5a lab=source1}
C {lab_pin.sym} 1320 30 0 1 {name=lC5b lab=vss}
C {capa.sym} 1400 0 0 0 {name=C6 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=lC6a lab=source2}
C {lab_pin.sym} 1400 30 0 1 {name=lC6b lab=vss}
C {capa.sym} 1480 0 0 0 {name=C7 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1480 -30 0 1 {name=lC7a lab=source3}
C {lab_pin.sym} 1480 30 0 1 {name=lC7b lab=vss}
C {capa.sym} 1560 0 0 0 {name=C8 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1560 -30 0 1 {name=lC8a lab=ibias_pump}
C {lab_pin.sym} 1560 30 0 1 {name=lC8b lab=vss}
C {capa.sym} 1640 0 0 0 {name=C9 value="\{0.15f*cap_spread\}" m=1}
C {lab_pin.sym} 1640 -30 0 1 {name=lC9a lab=ibias_reg}
C {lab_pin.sym} 1640 30 0 1 {name=lC9b lab=vss}
T {Bias splitter: one 10 uA input gives 10 uA each to the pump and the regulator} -300 -300 0 0 0.3 0.3 {}
