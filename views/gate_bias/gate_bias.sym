v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 deck=labs/2-gain-cell/ref/gain_cell.sp"
spice_sym_def=".include @deck"
}
V {}
S {}
E {}
P 4 5 -60 -30 60 -30 60 30 -60 30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
T {vdd} -55 -16 0 0 0.2 0.2 {}
L 4 80 -10 60 -10 {}
T {bias} 55 -16 0 1 0.2 0.2 {}
L 4 80 10 60 10 {}
T {vss} 55 4 0 1 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 77.5 -12.5 82.5 -7.5 {name=bias dir=inout sim_pinnumber=2}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout sim_pinnumber=3}
T {@symname} 0 35 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -50 0 0 0.25 0.25 {hcenter=true}
