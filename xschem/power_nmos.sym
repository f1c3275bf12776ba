v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 70 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=AC dir=inout}
T {AC} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=GATE dir=in}
T {GATE} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=PGND dir=inout}
T {PGND} -55 44 0 0 0.2 0.2 {}
T {@symname} -55 75 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
