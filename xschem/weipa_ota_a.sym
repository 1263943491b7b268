v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -20 130 360 {}
B 5 -132.5 -2.5 -127.5 2.5 {name=VDD dir=inout}
T {VDD} -125 -6 0 0 0.15 0.15 {}
B 5 -132.5 17.5 -127.5 22.5 {name=VSS dir=inout}
T {VSS} -125 14 0 0 0.15 0.15 {}
B 5 -132.5 37.5 -127.5 42.5 {name=INP dir=in}
T {INP} -125 34 0 0 0.15 0.15 {}
B 5 -132.5 57.5 -127.5 62.5 {name=INN dir=in}
T {INN} -125 54 0 0 0.15 0.15 {}
B 5 -132.5 77.5 -127.5 82.5 {name=ON dir=in}
T {ON} -125 74 0 0 0.15 0.15 {}
B 5 -132.5 97.5 -127.5 102.5 {name=ONB dir=in}
T {ONB} -125 94 0 0 0.15 0.15 {}
B 5 -132.5 117.5 -127.5 122.5 {name=VBP dir=in}
T {VBP} -125 114 0 0 0.15 0.15 {}
B 5 -132.5 137.5 -127.5 142.5 {name=VBN dir=in}
T {VBN} -125 134 0 0 0.15 0.15 {}
B 5 -132.5 157.5 -127.5 162.5 {name=VREFP dir=in}
T {VREFP} -125 154 0 0 0.15 0.15 {}
B 5 -132.5 177.5 -127.5 182.5 {name=VREFN dir=in}
T {VREFN} -125 174 0 0 0.15 0.15 {}
B 5 -132.5 197.5 -127.5 202.5 {name=OFBP dir=out}
T {OFBP} -125 194 0 0 0.15 0.15 {}
B 5 -132.5 217.5 -127.5 222.5 {name=OFBN dir=out}
T {OFBN} -125 214 0 0 0.15 0.15 {}
B 5 -132.5 237.5 -127.5 242.5 {name=OCFP dir=out}
T {OCFP} -125 234 0 0 0.15 0.15 {}
B 5 -132.5 257.5 -127.5 262.5 {name=OCFN dir=out}
T {OCFN} -125 254 0 0 0.15 0.15 {}
B 5 -132.5 277.5 -127.5 282.5 {name=OCAP dir=out}
T {OCAP} -125 274 0 0 0.15 0.15 {}
B 5 -132.5 297.5 -127.5 302.5 {name=OCAN dir=out}
T {OCAN} -125 294 0 0 0.15 0.15 {}
B 5 -132.5 317.5 -127.5 322.5 {name=OCBP dir=out}
T {OCBP} -125 314 0 0 0.15 0.15 {}
B 5 -132.5 337.5 -127.5 342.5 {name=OCBN dir=out}
T {OCBN} -125 334 0 0 0.15 0.15 {}
T {@symname} -60 365 0 0 0.2 0.2 {}
