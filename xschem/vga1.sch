v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica, 1/20 of XMt} -440 80 0 0 0.2 0.2 {}
T {125 uA gives 2.5 mA} -440 100 0 0 0.2 0.2 {}
T {off dummy that closes the replica's drain} -440 280 0 0 0.2 0.2 {}
T {in the transconductor's drawn row} -440 300 0 0 0.2 0.2 {}
T {transconductor, 2.5 mA} -60 80 0 0 0.2 0.2 {}
T {main cascode, 10 units} -250 -175 0 0 0.2 0.2 {}
T {dump device, 1 unit} 380 -175 0 0 0.2 0.2 {}
T {cascode gate RC, RF ground} -520 -400 0 0 0.2 0.2 {}
T {like the switch gates} -520 -380 0 0 0.2 0.2 {}
T {G0, 1 unit} 800 -290 0 0 0.2 0.2 {}
T {G1, 2 units} 800 -550 0 0 0.2 0.2 {}
T {pin RC, 2.4 kohm and 1 pF, 2.5 ns} 580 -30 0 0 0.2 0.2 {}
T {1 pF is over 20x the switch gates} 580 -10 0 0 0.2 0.2 {}
T {unit lvt W=12 L=0.15. 12 um units hold node A within 16 mV} 800 -640 0 0 0.2 0.2 {}
T {over the codes, and lvt leaves A its headroom} 800 -620 0 0 0.2 0.2 {}
T {one instance per unit so that mismatch acts on each} 800 -600 0 0 0.2 0.2 {}
N -340 0 -310 0 {lab=vss}
N -340 30 -340 50 {lab=vss}
N -340 -30 -340 -60 {lab=ib}
N -340 -60 -340 -80 {lab=ib}
N -400 -60 -340 -60 {lab=ib}
N -400 0 -400 -60 {lab=ib}
N -380 0 -400 0 {lab=ib}
N -20 0 -40 0 {lab=in}
N 20 0 50 0 {lab=vss}
N 20 30 20 50 {lab=vss}
N 20 -30 20 -80 {lab=a}
N 20 -80 20 -130 {lab=a}
N -60 -80 20 -80 {lab=a}
N 20 -80 140 -80 {lab=a}
N 140 -80 280 -80 {lab=a}
N 280 -80 280 -130 {lab=a}
N -20 -160 -40 -160 {lab=cas}
N 20 -160 50 -160 {lab=vss}
N 20 -190 20 -210 {lab=out}
N 240 -160 220 -160 {lab=cas}
N 280 -160 310 -160 {lab=vss}
N 280 -190 280 -210 {lab=vdump}
N -440 -300 -460 -300 {lab=vss}
N -420 -270 -420 -250 {lab=cas}
N -420 -250 -420 -230 {lab=cas}
N -420 -250 -360 -250 {lab=cas}
N 660 -200 640 -200 {lab=vss}
N 680 -170 680 -160 {lab=g0i}
N 680 -160 680 -150 {lab=g0i}
N 680 -160 720 -160 {lab=g0i}
N 820 -160 800 -160 {lab=g0i}
N 860 -160 890 -160 {lab=vss}
N 860 -190 860 -230 {lab=out}
N 860 -130 860 -90 {lab=s}
N 800 -230 860 -230 {lab=out}
N 800 -90 860 -90 {lab=s}
N 660 -460 640 -460 {lab=vss}
N 680 -430 680 -420 {lab=g1i}
N 680 -420 680 -410 {lab=g1i}
N 680 -420 720 -420 {lab=g1i}
N 820 -420 800 -420 {lab=g1i}
N 860 -420 890 -420 {lab=vss}
N 860 -450 860 -490 {lab=out}
N 860 -390 860 -350 {lab=s}
N 1000 -420 980 -420 {lab=g1i}
N 1040 -420 1070 -420 {lab=vss}
N 1040 -450 1040 -490 {lab=out}
N 1040 -390 1040 -350 {lab=s}
N 800 -490 860 -490 {lab=out}
N 800 -350 860 -350 {lab=s}
N 860 -490 1040 -490 {lab=out}
N 860 -350 1040 -350 {lab=s}
C {devices/ipin.sym} -700 -660 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -700 -630 0 0 {name=p2 lab=ib}
C {devices/iopin.sym} -700 -600 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -700 -570 0 0 {name=p4 lab=s}
C {devices/opin.sym} -700 -540 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -700 -510 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -700 -480 0 0 {name=p7 lab=vdump}
C {devices/ipin.sym} -700 -450 0 0 {name=p8 lab=g0}
C {devices/ipin.sym} -700 -420 0 0 {name=p9 lab=g1}
C {devices/iopin.sym} -700 -390 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -360 0 0 0 {name=Mr
L=0.15
W=5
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
C {devices/lab_pin.sym} -310 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -340 50 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -340 -80 0 1 {name=l3 sig_type=std_logic lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mt
L=0.15
W=100
nf=20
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
C {devices/lab_pin.sym} -40 0 0 0 {name=l4 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 50 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 -80 0 0 {name=l7 sig_type=std_logic lab=a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -160 0 0 {name=Mc
L=0.15
W=120
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -160 0 0 {name=l9 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 50 -160 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l11 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -160 0 0 {name=Md
L=0.15
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l12 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 310 -160 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -210 0 1 {name=l14 sig_type=std_logic lab=vdump}
C {devices/lab_pin.sym} 140 -330 0 1 {name=l15 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_high_po.sym} -420 -300 2 1 {name=Rcas
W=0.69
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -420 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -460 -300 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -360 -250 0 1 {name=l19 sig_type=std_logic lab=cas}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 -200 0 0 {name=Ccas model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -420 -170 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 680 -200 2 1 {name=Rg0
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 -230 0 1 {name=l21 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l23 sig_type=std_logic lab=g0i}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -120 0 0 {name=Cg0 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -90 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -160 0 0 {name=Mg0_0
L=0.15
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -160 0 0 {name=l25 sig_type=std_logic lab=g0i}
C {devices/lab_pin.sym} 890 -160 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l28 sig_type=std_logic lab=s}
C {sky130_fd_pr/res_high_po.sym} 680 -460 2 1 {name=Rg1
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 -490 0 1 {name=l29 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 640 -460 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l31 sig_type=std_logic lab=g1i}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -380 0 0 {name=Cg1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -350 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -420 0 0 {name=Mg1_0
L=0.15
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l33 sig_type=std_logic lab=g1i}
C {devices/lab_pin.sym} 890 -420 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 -420 0 0 {name=Mg1_1
L=0.15
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l35 sig_type=std_logic lab=g1i}
C {devices/lab_pin.sym} 1070 -420 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -490 0 0 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 -350 0 0 {name=l38 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 940 -20 0 1 {name=l39 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} -360 200 0 0 {name=Mroff
L=0.15
W=5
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
C {devices/lab_pin.sym} -340 170 0 1 {name=l_roff_d sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -380 200 0 0 {name=l_roff_g sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -340 230 0 1 {name=l_roff_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -340 200 0 1 {name=l_roff_b sig_type=std_logic lab=vss}
