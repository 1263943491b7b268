v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -20 130 260 {}
B 5 -132.5 -2.5 -127.5 2.5 {name=VDD dir=inout}
T {VDD} -125 -6 0 0 0.15 0.15 {}
B 5 -132.5 17.5 -127.5 22.5 {name=VSS dir=inout}
T {VSS} -125 14 0 0 0.15 0.15 {}
B 5 -132.5 37.5 -127.5 42.5 {name=CLK dir=in}
T {CLK} -125 34 0 0 0.15 0.15 {}
B 5 -132.5 57.5 -127.5 62.5 {name=PD dir=in}
T {PD} -125 54 0 0 0.15 0.15 {}
B 5 -132.5 77.5 -127.5 82.5 {name=P1 dir=out}
T {P1} -125 74 0 0 0.15 0.15 {}
B 5 -132.5 97.5 -127.5 102.5 {name=P1B dir=out}
T {P1B} -125 94 0 0 0.15 0.15 {}
B 5 -132.5 117.5 -127.5 122.5 {name=P2 dir=out}
T {P2} -125 114 0 0 0.15 0.15 {}
B 5 -132.5 137.5 -127.5 142.5 {name=P2B dir=out}
T {P2B} -125 134 0 0 0.15 0.15 {}
B 5 -132.5 157.5 -127.5 162.5 {name=P1E dir=out}
T {P1E} -125 154 0 0 0.15 0.15 {}
B 5 -132.5 177.5 -127.5 182.5 {name=P2E dir=out}
T {P2E} -125 174 0 0 0.15 0.15 {}
B 5 -132.5 197.5 -127.5 202.5 {name=L1 dir=out}
T {L1} -125 194 0 0 0.15 0.15 {}
B 5 -132.5 217.5 -127.5 222.5 {name=L2 dir=out}
T {L2} -125 214 0 0 0.15 0.15 {}
B 5 -132.5 237.5 -127.5 242.5 {name=LCLK dir=out}
T {LCLK} -125 234 0 0 0.15 0.15 {}
T {@symname} -60 265 0 0 0.2 0.2 {}
