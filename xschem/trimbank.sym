v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @CNOM=1p @FIX=0.7 @symname CNOM=@CNOM FIX=@FIX"
template="name=x1 CNOM=1p FIX=0.7"}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 200 60 200 {}
L 4 -60 -10 -60 200 {}
L 4 60 -10 60 200 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=TOP dir=inout}
T {TOP} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=BOT dir=inout}
T {BOT} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=D0 dir=in}
T {D0} -55 44 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=D1 dir=in}
T {D1} -55 64 0 0 0.2 0.2 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=D2 dir=in}
T {D2} -55 84 0 0 0.2 0.2 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=D3 dir=in}
T {D3} -55 104 0 0 0.2 0.2 {}
L 7 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=D4 dir=in}
T {D4} -55 124 0 0 0.2 0.2 {}
L 7 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=VDD dir=inout}
T {VDD} -55 144 0 0 0.2 0.2 {}
L 7 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=VSS dir=inout}
T {VSS} -55 164 0 0 0.2 0.2 {}
T {@symname} -50 205 0 0 0.3 0.3 {}
T {@name} 65 -25 0 0 0.2 0.2 {}
T {C = (FIX + code*0.65/31)*CNOM} -60 230 0 0 0.15 0.15 {}
