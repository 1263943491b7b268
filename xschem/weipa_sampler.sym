v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -20 130 160 {}
B 5 -132.5 -2.5 -127.5 2.5 {name=VDD dir=inout}
T {VDD} -125 -6 0 0 0.15 0.15 {}
B 5 -132.5 17.5 -127.5 22.5 {name=VSS dir=inout}
T {VSS} -125 14 0 0 0.15 0.15 {}
B 5 -132.5 37.5 -127.5 42.5 {name=VIN dir=in}
T {VIN} -125 34 0 0 0.15 0.15 {}
B 5 -132.5 57.5 -127.5 62.5 {name=CK dir=in}
T {CK} -125 54 0 0 0.15 0.15 {}
B 5 -132.5 77.5 -127.5 82.5 {name=CKB dir=in}
T {CKB} -125 74 0 0 0.15 0.15 {}
B 5 -132.5 97.5 -127.5 102.5 {name=OCF dir=out}
T {OCF} -125 94 0 0 0.15 0.15 {}
B 5 -132.5 117.5 -127.5 122.5 {name=OCA dir=out}
T {OCA} -125 114 0 0 0.15 0.15 {}
B 5 -132.5 137.5 -127.5 142.5 {name=OCB dir=out}
T {OCB} -125 134 0 0 0.15 0.15 {}
T {@symname} -60 165 0 0 0.2 0.2 {}
