v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -20 130 400 {}
B 5 -132.5 -2.5 -127.5 2.5 {name=VDD dir=inout}
T {VDD} -125 -6 0 0 0.15 0.15 {}
B 5 -132.5 17.5 -127.5 22.5 {name=VSS dir=inout}
T {VSS} -125 14 0 0 0.15 0.15 {}
B 5 -132.5 37.5 -127.5 42.5 {name=VREFP dir=in}
T {VREFP} -125 34 0 0 0.15 0.15 {}
B 5 -132.5 57.5 -127.5 62.5 {name=VREFN dir=in}
T {VREFN} -125 54 0 0 0.15 0.15 {}
B 5 -132.5 77.5 -127.5 82.5 {name=VCMI dir=in}
T {VCMI} -125 74 0 0 0.15 0.15 {}
B 5 -132.5 97.5 -127.5 102.5 {name=XP dir=inout}
T {XP} -125 94 0 0 0.15 0.15 {}
B 5 -132.5 117.5 -127.5 122.5 {name=XN dir=inout}
T {XN} -125 114 0 0 0.15 0.15 {}
B 5 -132.5 137.5 -127.5 142.5 {name=CFP dir=inout}
T {CFP} -125 134 0 0 0.15 0.15 {}
B 5 -132.5 157.5 -127.5 162.5 {name=CFN dir=inout}
T {CFN} -125 154 0 0 0.15 0.15 {}
B 5 -132.5 177.5 -127.5 182.5 {name=CAP dir=inout}
T {CAP} -125 174 0 0 0.15 0.15 {}
B 5 -132.5 197.5 -127.5 202.5 {name=CAN dir=inout}
T {CAN} -125 194 0 0 0.15 0.15 {}
B 5 -132.5 217.5 -127.5 222.5 {name=CBP dir=inout}
T {CBP} -125 214 0 0 0.15 0.15 {}
B 5 -132.5 237.5 -127.5 242.5 {name=CBN dir=inout}
T {CBN} -125 234 0 0 0.15 0.15 {}
B 5 -132.5 257.5 -127.5 262.5 {name=RST dir=in}
T {RST} -125 254 0 0 0.15 0.15 {}
B 5 -132.5 277.5 -127.5 282.5 {name=AMP dir=in}
T {AMP} -125 274 0 0 0.15 0.15 {}
B 5 -132.5 297.5 -127.5 302.5 {name=AMPB dir=in}
T {AMPB} -125 294 0 0 0.15 0.15 {}
B 5 -132.5 317.5 -127.5 322.5 {name=DHI dir=in}
T {DHI} -125 314 0 0 0.15 0.15 {}
B 5 -132.5 337.5 -127.5 342.5 {name=DHIB dir=in}
T {DHIB} -125 334 0 0 0.15 0.15 {}
B 5 -132.5 357.5 -127.5 362.5 {name=DLO dir=in}
T {DLO} -125 354 0 0 0.15 0.15 {}
B 5 -132.5 377.5 -127.5 382.5 {name=DLOB dir=in}
T {DLOB} -125 374 0 0 0.15 0.15 {}
T {@symname} -60 405 0 0 0.2 0.2 {}
