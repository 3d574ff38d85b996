v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -360 -420 0 0 0.4 0.4 {}
T {START-UP} -60 -420 0 0 0.4 0.4 {}
T {weak pull-up of st} -40 -205 0 0 0.2 0.2 {}
T {pulls st low once the core runs} -40 75 0 0 0.2 0.2 {}
T {pulls x low at zero current
off once the core runs} 300 75 0 0 0.2 0.2 {}
T {BETA MULTIPLIER CORE} 620 -420 0 0 0.4 0.4 {}
T {1:1 mirror into M1. Keep the name M4
and its gate on x, the loop bench
breaks the loop at this gate.} 640 -205 0 0 0.2 0.2 {}
T {PMOS diode, gate line x} 980 -205 0 0 0.2 0.2 {}
T {core diode near weak inversion
Keep the name M1, the start-up
bench probes its drain current.} 640 75 0 0 0.2 0.2 {}
T {K = 4 against M1} 980 75 0 0 0.2 0.2 {}
T {about 100 uA a branch} 1000 355 0 0 0.2 0.2 {}
T {0.8 pF, holds PMOS Vgs
against supply ripple} 1320 -205 0 0 0.2 0.2 {}
T {OUTPUT MIRRORS} 1640 -420 0 0 0.4 0.4 {}
T {125 uA to the LNA replica} 1660 -205 0 0 0.2 0.2 {}
T {125 uA to the VGA1 replica} 2000 -205 0 0 0.2 0.2 {}
T {125 uA to the VGA2 replica} 2340 -205 0 0 0.2 0.2 {}
T {125 uA to the buffer replica} 2680 -205 0 0 0.2 0.2 {}
N 20 -310 20 -330 {lab=vdd}
N 20 -250 20 -230 {lab=st}
N -20 -280 -40 -280 {lab=vss}
N 20 -280 100 -280 {lab=vdd}
N 20 -30 20 -50 {lab=st}
N 20 30 20 50 {lab=vss}
N -20 0 -40 0 {lab=vn}
N 20 0 100 0 {lab=vss}
N 360 -30 360 -50 {lab=x}
N 360 30 360 50 {lab=vss}
N 320 0 300 0 {lab=st}
N 360 0 440 0 {lab=vss}
N 700 -310 700 -330 {lab=vdd}
N 700 -250 700 -230 {lab=vn}
N 660 -280 640 -280 {lab=x}
N 700 -280 780 -280 {lab=vdd}
N 1040 -310 1040 -330 {lab=vdd}
N 1040 -250 1040 -230 {lab=x}
N 1000 -280 980 -280 {lab=x}
N 1040 -280 1120 -280 {lab=vdd}
N 700 -30 700 -50 {lab=vn}
N 700 30 700 50 {lab=vss}
N 660 0 640 0 {lab=vn}
N 700 0 780 0 {lab=vss}
N 1040 -30 1040 -50 {lab=x}
N 1040 30 1040 50 {lab=r}
N 1000 0 980 0 {lab=vn}
N 1040 0 1120 0 {lab=vss}
N 1040 250 1040 230 {lab=r}
N 1040 310 1040 330 {lab=vss}
N 1020 280 1000 280 {lab=vss}
N 1360 -310 1360 -330 {lab=vdd}
N 1360 -250 1360 -230 {lab=x}
N 1720 -310 1720 -330 {lab=vdd}
N 1720 -250 1720 -230 {lab=ilna}
N 1680 -280 1660 -280 {lab=x}
N 1720 -280 1800 -280 {lab=vdd}
N 2060 -310 2060 -330 {lab=vdd}
N 2060 -250 2060 -230 {lab=ivga1}
N 2020 -280 2000 -280 {lab=x}
N 2060 -280 2140 -280 {lab=vdd}
N 2400 -310 2400 -330 {lab=vdd}
N 2400 -250 2400 -230 {lab=ivga2}
N 2360 -280 2340 -280 {lab=x}
N 2400 -280 2480 -280 {lab=vdd}
N 2740 -310 2740 -330 {lab=vdd}
N 2740 -250 2740 -230 {lab=ibuf}
N 2700 -280 2680 -280 {lab=x}
N 2740 -280 2820 -280 {lab=vdd}
C {devices/opin.sym} -300 -340 0 0 {name=p1 lab=ilna}
C {devices/opin.sym} -300 -300 0 0 {name=p2 lab=ivga1}
C {devices/opin.sym} -300 -260 0 0 {name=p3 lab=ivga2}
C {devices/opin.sym} -300 -220 0 0 {name=p4 lab=ibuf}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=M9
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M10
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=M11
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 -280 0 0 {name=M4
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -280 0 0 {name=M3
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M1
W=80
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M2
W=320
L=1
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1040 280 2 1 {name=Rs W=1 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -280 2 1 {name=Cx model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -280 0 0 {name=M5
W=25
L=1
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -280 0 0 {name=M6
W=25
L=1
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -280 0 0 {name=M7
W=25
L=1
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -280 0 0 {name=M8
W=25
L=1
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=st}
C {devices/lab_pin.sym} -40 -280 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 100 -280 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l5 lab=st}
C {devices/lab_pin.sym} 20 50 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -40 0 0 0 {name=l7 lab=vn}
C {devices/lab_pin.sym} 100 0 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} 360 50 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l11 lab=st}
C {devices/lab_pin.sym} 440 0 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l14 lab=vn}
C {devices/lab_pin.sym} 640 -280 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 780 -280 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1040 -230 0 1 {name=l18 lab=x}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l21 lab=vn}
C {devices/lab_pin.sym} 700 50 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 640 0 0 0 {name=l23 lab=vn}
C {devices/lab_pin.sym} 780 0 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l26 lab=r}
C {devices/lab_pin.sym} 980 0 0 0 {name=l27 lab=vn}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l29 lab=r}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1360 -330 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1360 -230 0 1 {name=l33 lab=x}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l35 lab=ilna}
C {devices/lab_pin.sym} 1660 -280 0 0 {name=l36 lab=x}
C {devices/lab_pin.sym} 1800 -280 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2060 -330 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 2060 -230 0 1 {name=l39 lab=ivga1}
C {devices/lab_pin.sym} 2000 -280 0 0 {name=l40 lab=x}
C {devices/lab_pin.sym} 2140 -280 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2400 -330 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2400 -230 0 1 {name=l43 lab=ivga2}
C {devices/lab_pin.sym} 2340 -280 0 0 {name=l44 lab=x}
C {devices/lab_pin.sym} 2480 -280 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2740 -330 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2740 -230 0 1 {name=l47 lab=ibuf}
C {devices/lab_pin.sym} 2680 -280 0 0 {name=l48 lab=x}
C {devices/lab_pin.sym} 2820 -280 0 1 {name=l49 lab=vdd}
