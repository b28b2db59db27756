v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 125 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=p dir=in}
L 4 -80 20 -60 20 {}
T {p} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=mod_in dir=in}
L 4 -80 40 -60 40 {}
T {mod_in} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=run dir=in}
L 4 -80 60 -60 60 {}
T {run} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=fo dir=out}
L 4 60 0 80 0 {}
T {fo} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=mod_out dir=out}
L 4 60 20 80 20 {}
T {mod_out} 55 14 0 1 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=vdd dir=inout}
L 4 -20 100 -20 120 {}
T {vdd} -25 84 0 0 0.15 0.15 {}
B 5 17.5 117.5 22.5 122.5 {name=vss dir=inout}
L 4 20 100 20 120 {}
T {vss} 15 84 0 0 0.15 0.15 {}
