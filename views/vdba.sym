v {xschem version=3.4.7 file_version=1.2
* The VDBA of necova: a PMOS-DTMOS transconductor from p - n to the current output z, and a buffer from z to w.
* Its pins, in the order of .subckt vdba in views/KIT/vdba.spice: vdd vss ibias p n z w vcm.
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=ibias dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=p dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=n dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=z dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=w dir=out}
B 5 117.5 37.5 122.5 42.5 {name=vcm dir=out}
T {@symname} -30 -15 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 60 0 0 0.15 0.15 {}
T {p} -95 -47 0 0 0.15 0.15 {}
T {n} -95 -7 0 0 0.15 0.15 {}
T {ibias} -95 33 0 0 0.15 0.15 {}
T {z} 85 -47 0 0 0.15 0.15 {}
T {w} 85 -7 0 0 0.15 0.15 {}
T {vcm} 70 33 0 0 0.15 0.15 {}
