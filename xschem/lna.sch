v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -360 -420 0 0 0.4 0.4 {}
T {INPUT AND GATE BIAS} -60 -420 0 0 0.4 0.4 {}
T {2.9 pF input DC block} -40 -205 0 0 0.2 0.2 {}
T {about 10 kohm, noise under 0.1 dB} 300 -205 0 0 0.2 0.2 {}
T {replica, 1/32 of M1
125 uA gives 4 mA} -40 75 0 0 0.2 0.2 {}
T {1.8 pF replica decoupling} 300 75 0 0 0.2 0.2 {}
T {AMPLIFIER} 620 -420 0 0 0.4 0.4 {}
T {0.39 pF Cgs extension
sets Re(Zin) near 50 ohm with Ls} 640 75 0 0 0.2 0.2 {}
T {cascode} 980 -205 0 0 0.2 0.2 {}
T {4 mA, gm about 40 mS} 980 75 0 0 0.2 0.2 {}
T {CASCODE GATE} 1300 -420 0 0 0.4 0.4 {}
T {RC to vss keeps supply ripple
off the cascode gate} 1340 -205 0 0 0.2 0.2 {}
T {cascode gate decoupling} 1340 75 0 0 0.2 0.2 {}
T {WIRE LOADS} 1640 -420 0 0 0.4 0.4 {}
T {estimated wire load} 1660 -205 0 0 0.2 0.2 {}
T {estimated wire load} 1660 75 0 0 0.2 0.2 {}
N 0 -310 0 -330 {lab=in}
N 0 -250 0 -230 {lab=g}
N 340 -310 340 -330 {lab=ib}
N 340 -250 340 -230 {lab=g}
N 320 -280 300 -280 {lab=vss}
N 20 -30 20 -50 {lab=ib}
N 20 30 20 50 {lab=vss}
N -20 0 -40 0 {lab=ib}
N 20 0 100 0 {lab=vss}
N 340 -30 340 -50 {lab=ib}
N 340 30 340 50 {lab=vss}
N 680 -30 680 -50 {lab=g}
N 680 30 680 50 {lab=src}
N 1040 -310 1040 -330 {lab=out}
N 1040 -250 1040 -230 {lab=d1}
N 1000 -280 980 -280 {lab=cas}
N 1040 -280 1120 -280 {lab=vss}
N 1040 -30 1040 -50 {lab=d1}
N 1040 30 1040 50 {lab=src}
N 1000 0 980 0 {lab=g}
N 1040 0 1120 0 {lab=vss}
N 1380 -310 1380 -330 {lab=vdd}
N 1380 -250 1380 -230 {lab=cas}
N 1360 -280 1340 -280 {lab=vss}
N 1380 -30 1380 -50 {lab=cas}
N 1380 30 1380 50 {lab=vss}
N 1700 -310 1700 -330 {lab=out}
N 1700 -250 1700 -230 {lab=vss}
N 1700 -30 1700 -50 {lab=g}
N 1700 30 1700 50 {lab=vss}
C {devices/ipin.sym} -280 -340 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 -300 0 0 {name=p2 lab=src}
C {devices/opin.sym} -300 -260 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -280 -220 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -280 0 0 {name=Cin model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 340 -280 2 1 {name=Rb W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mr
W=5
L=0.15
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=Cb model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=Cex model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -280 0 0 {name=M2
W=160
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M1
W=160
L=0.15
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
C {sky130_fd_pr/res_high_po.sym} 1380 -280 2 1 {name=Rcas W=0.69 L=6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 0 0 0 {name=Ccas model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/capa.sym} 1700 -280 0 0 {name=Cwo m=1 value=15f}
C {devices/capa.sym} 1700 0 0 0 {name=Cwg m=1 value=10f}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l2 lab=g}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l3 lab=ib}
C {devices/lab_pin.sym} 340 -230 0 1 {name=l4 lab=g}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l6 lab=ib}
C {devices/lab_pin.sym} 20 50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -40 0 0 0 {name=l8 lab=ib}
C {devices/lab_pin.sym} 100 0 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l10 lab=ib}
C {devices/lab_pin.sym} 340 50 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l12 lab=g}
C {devices/lab_pin.sym} 680 50 0 1 {name=l13 lab=src}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 1040 -230 0 1 {name=l15 lab=d1}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l16 lab=cas}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l18 lab=d1}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l19 lab=src}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=g}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1380 -330 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1380 -230 0 1 {name=l23 lab=cas}
C {devices/lab_pin.sym} 1340 -280 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1380 -50 0 1 {name=l25 lab=cas}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l29 lab=g}
C {devices/lab_pin.sym} 1700 50 0 1 {name=l30 lab=vss}
