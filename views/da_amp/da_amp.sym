v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 deck=labs/3-amplifier/ref/da_amp.sp"
spice_sym_def=".include @deck"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
T {in} -55 -26 0 0 0.2 0.2 {}
L 4 80 -20 60 -20 {}
T {out} 55 -26 0 1 0.2 0.2 {}
L 4 80 0 60 0 {}
T {vdd} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
T {vss} 55 14 0 1 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=inout sim_pinnumber=1}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=inout sim_pinnumber=2}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout sim_pinnumber=3}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout sim_pinnumber=4}
T {@symname} 0 45 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -60 0 0 0.25 0.25 {hcenter=true}
