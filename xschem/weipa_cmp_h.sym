v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -20 130 200 {}
B 5 -132.5 -2.5 -127.5 2.5 {name=VDD dir=inout}
T {VDD} -125 -6 0 0 0.15 0.15 {}
B 5 -132.5 17.5 -127.5 22.5 {name=VSS dir=inout}
T {VSS} -125 14 0 0 0.15 0.15 {}
B 5 -132.5 37.5 -127.5 42.5 {name=INP dir=in}
T {INP} -125 34 0 0 0.15 0.15 {}
B 5 -132.5 57.5 -127.5 62.5 {name=INN dir=in}
T {INN} -125 54 0 0 0.15 0.15 {}
B 5 -132.5 77.5 -127.5 82.5 {name=RP dir=in}
T {RP} -125 74 0 0 0.15 0.15 {}
B 5 -132.5 97.5 -127.5 102.5 {name=RN dir=in}
T {RN} -125 94 0 0 0.15 0.15 {}
B 5 -132.5 117.5 -127.5 122.5 {name=CLK dir=in}
T {CLK} -125 114 0 0 0.15 0.15 {}
B 5 -132.5 137.5 -127.5 142.5 {name=PD dir=in}
T {PD} -125 134 0 0 0.15 0.15 {}
B 5 -132.5 157.5 -127.5 162.5 {name=Q dir=out}
T {Q} -125 154 0 0 0.15 0.15 {}
B 5 -132.5 177.5 -127.5 182.5 {name=QB dir=out}
T {QB} -125 174 0 0 0.15 0.15 {}
T {@symname} -60 205 0 0 0.2 0.2 {}
