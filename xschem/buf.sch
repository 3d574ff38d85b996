v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -360 -420 0 0 0.4 0.4 {}
T {INPUT} -60 -420 0 0 0.4 0.4 {}
T {3.2 pF, VGA2 output
into the source} -40 75 0 0 0.2 0.2 {}
T {GATE BIAS} 280 -420 0 0 0.4 0.4 {}
T {gate held at VDD} 300 -205 0 0 0.2 0.2 {}
T {RF ground} 300 75 0 0 0.2 0.2 {}
T {COMMON GATE} 620 -420 0 0 0.4 0.4 {}
T {about 58 ohm drain load, sets S22} 660 -205 0 0 0.2 0.2 {}
T {1/gm about 40 ohm} 640 75 0 0 0.2 0.2 {}
T {tail, 28 times Mr, 3.5 mA} 640 355 0 0 0.2 0.2 {}
T {OUTPUT} 960 -420 0 0 0.4 0.4 {}
T {9.8 pF output DC block} 980 75 0 0 0.2 0.2 {}
T {estimated wire load} 980 -205 0 0 0.2 0.2 {}
T {estimated wire load} 980 355 0 0 0.2 0.2 {}
T {TAIL BIAS} -60 150 0 0 0.4 0.4 {}
T {replica} -40 355 0 0 0.2 0.2 {}
T {tail gate filter} 300 355 0 0 0.2 0.2 {}
T {tail gate decoupling} 300 635 0 0 0.2 0.2 {}
N 0 -30 0 -50 {lab=in}
N 0 30 0 50 {lab=src}
N 340 -310 340 -330 {lab=vdd}
N 340 -250 340 -230 {lab=gb}
N 320 -280 300 -280 {lab=vss}
N 340 -30 340 -50 {lab=gb}
N 340 30 340 50 {lab=vss}
N 700 -310 700 -330 {lab=vload}
N 700 -250 700 -230 {lab=d}
N 700 -30 700 -50 {lab=d}
N 700 30 700 50 {lab=src}
N 660 0 640 0 {lab=gb}
N 700 0 780 0 {lab=vss}
N 700 250 700 230 {lab=src}
N 700 310 700 330 {lab=vss}
N 660 280 640 280 {lab=tb}
N 700 280 780 280 {lab=vss}
N 1020 -30 1020 -50 {lab=d}
N 1020 30 1020 50 {lab=out}
N 1020 -310 1020 -330 {lab=d}
N 1020 -250 1020 -230 {lab=vss}
N 1020 250 1020 230 {lab=src}
N 1020 310 1020 330 {lab=vss}
N 20 250 20 230 {lab=ib}
N 20 310 20 330 {lab=vss}
N -20 280 -40 280 {lab=ib}
N 20 280 100 280 {lab=vss}
N 340 250 340 230 {lab=ib}
N 340 310 340 330 {lab=tb}
N 320 280 300 280 {lab=vss}
N 340 530 340 510 {lab=tb}
N 340 590 340 610 {lab=vss}
C {devices/ipin.sym} -280 -340 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -300 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -280 -260 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -300 -220 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=vload}
C {devices/iopin.sym} -300 -140 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cin model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 340 -280 2 1 {name=Rg W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=Cg model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 700 -280 2 1 {name=Rl W=5 L=6 model=res_generic_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=Mcg
W=60
L=0.15
nf=12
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
C {sky130_fd_pr/nfet_01v8.sym} 680 280 0 0 {name=Mt
W=140
L=0.3
nf=28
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 0 0 0 {name=Cout model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/capa.sym} 1020 -280 0 0 {name=Cwd m=1 value=15f}
C {devices/capa.sym} 1020 280 0 0 {name=Cws m=1 value=10f}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=Mr
W=5
L=0.3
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
C {sky130_fd_pr/res_high_po.sym} 340 280 2 1 {name=Rt W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 560 0 0 {name=Ct model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 lab=src}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 340 -230 0 1 {name=l4 lab=gb}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l6 lab=gb}
C {devices/lab_pin.sym} 340 50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l8 lab=vload}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l9 lab=d}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l10 lab=d}
C {devices/lab_pin.sym} 700 50 0 1 {name=l11 lab=src}
C {devices/lab_pin.sym} 640 0 0 0 {name=l12 lab=gb}
C {devices/lab_pin.sym} 780 0 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 700 230 0 1 {name=l14 lab=src}
C {devices/lab_pin.sym} 700 330 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 640 280 0 0 {name=l16 lab=tb}
C {devices/lab_pin.sym} 780 280 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l18 lab=d}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l20 lab=d}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l22 lab=src}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 230 0 1 {name=l24 lab=ib}
C {devices/lab_pin.sym} 20 330 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} -40 280 0 0 {name=l26 lab=ib}
C {devices/lab_pin.sym} 100 280 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 340 230 0 1 {name=l28 lab=ib}
C {devices/lab_pin.sym} 340 330 0 1 {name=l29 lab=tb}
C {devices/lab_pin.sym} 300 280 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 340 510 0 1 {name=l31 lab=tb}
C {devices/lab_pin.sym} 340 610 0 1 {name=l32 lab=vss}
