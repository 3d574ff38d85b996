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
T {main cascode, 2 units} -250 -175 0 0 0.2 0.2 {}
T {dump device, 22 units} 380 -175 0 0 0.2 0.2 {}
T {cascode gate RC, RF ground} -520 -400 0 0 0.2 0.2 {}
T {like the switch gates} -520 -380 0 0 0.2 0.2 {}
T {G2, 4 units} 800 -290 0 0 0.2 0.2 {}
T {G3, 8 units} 800 -550 0 0 0.2 0.2 {}
T {G4, 16 units} 800 -810 0 0 0.2 0.2 {}
T {pin RC, 2.4 kohm and 1 pF, 2.5 ns} 580 -30 0 0 0.2 0.2 {}
T {1 pF is over 20x the 16 G4 gates} 580 -10 0 0 0.2 0.2 {}
T {unit lvt W=1.4 L=0.15 at about 0.18 V overdrive at tt.} 800 -900 0 0 0.2 0.2 {}
T {A wider unit loses the 15 to 16 step to 20 mV of pin skew.} 800 -880 0 0 0.2 0.2 {}
T {one instance per unit so that mismatch acts on each} 800 -860 0 0 0.2 0.2 {}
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
N 680 -170 680 -160 {lab=g2i}
N 680 -160 680 -150 {lab=g2i}
N 680 -160 720 -160 {lab=g2i}
N 820 -160 800 -160 {lab=g2i}
N 860 -160 890 -160 {lab=vss}
N 860 -190 860 -230 {lab=out}
N 860 -130 860 -90 {lab=s}
N 1000 -160 980 -160 {lab=g2i}
N 1040 -160 1070 -160 {lab=vss}
N 1040 -190 1040 -230 {lab=out}
N 1040 -130 1040 -90 {lab=s}
N 1180 -160 1160 -160 {lab=g2i}
N 1220 -160 1250 -160 {lab=vss}
N 1220 -190 1220 -230 {lab=out}
N 1220 -130 1220 -90 {lab=s}
N 1360 -160 1340 -160 {lab=g2i}
N 1400 -160 1430 -160 {lab=vss}
N 1400 -190 1400 -230 {lab=out}
N 1400 -130 1400 -90 {lab=s}
N 800 -230 860 -230 {lab=out}
N 800 -90 860 -90 {lab=s}
N 860 -230 1040 -230 {lab=out}
N 860 -90 1040 -90 {lab=s}
N 1040 -230 1220 -230 {lab=out}
N 1040 -90 1220 -90 {lab=s}
N 1220 -230 1400 -230 {lab=out}
N 1220 -90 1400 -90 {lab=s}
N 660 -460 640 -460 {lab=vss}
N 680 -430 680 -420 {lab=g3i}
N 680 -420 680 -410 {lab=g3i}
N 680 -420 720 -420 {lab=g3i}
N 820 -420 800 -420 {lab=g3i}
N 860 -420 890 -420 {lab=vss}
N 860 -450 860 -490 {lab=out}
N 860 -390 860 -350 {lab=s}
N 1000 -420 980 -420 {lab=g3i}
N 1040 -420 1070 -420 {lab=vss}
N 1040 -450 1040 -490 {lab=out}
N 1040 -390 1040 -350 {lab=s}
N 1180 -420 1160 -420 {lab=g3i}
N 1220 -420 1250 -420 {lab=vss}
N 1220 -450 1220 -490 {lab=out}
N 1220 -390 1220 -350 {lab=s}
N 1360 -420 1340 -420 {lab=g3i}
N 1400 -420 1430 -420 {lab=vss}
N 1400 -450 1400 -490 {lab=out}
N 1400 -390 1400 -350 {lab=s}
N 1540 -420 1520 -420 {lab=g3i}
N 1580 -420 1610 -420 {lab=vss}
N 1580 -450 1580 -490 {lab=out}
N 1580 -390 1580 -350 {lab=s}
N 1720 -420 1700 -420 {lab=g3i}
N 1760 -420 1790 -420 {lab=vss}
N 1760 -450 1760 -490 {lab=out}
N 1760 -390 1760 -350 {lab=s}
N 1900 -420 1880 -420 {lab=g3i}
N 1940 -420 1970 -420 {lab=vss}
N 1940 -450 1940 -490 {lab=out}
N 1940 -390 1940 -350 {lab=s}
N 2080 -420 2060 -420 {lab=g3i}
N 2120 -420 2150 -420 {lab=vss}
N 2120 -450 2120 -490 {lab=out}
N 2120 -390 2120 -350 {lab=s}
N 800 -490 860 -490 {lab=out}
N 800 -350 860 -350 {lab=s}
N 860 -490 1040 -490 {lab=out}
N 860 -350 1040 -350 {lab=s}
N 1040 -490 1220 -490 {lab=out}
N 1040 -350 1220 -350 {lab=s}
N 1220 -490 1400 -490 {lab=out}
N 1220 -350 1400 -350 {lab=s}
N 1400 -490 1580 -490 {lab=out}
N 1400 -350 1580 -350 {lab=s}
N 1580 -490 1760 -490 {lab=out}
N 1580 -350 1760 -350 {lab=s}
N 1760 -490 1940 -490 {lab=out}
N 1760 -350 1940 -350 {lab=s}
N 1940 -490 2120 -490 {lab=out}
N 1940 -350 2120 -350 {lab=s}
N 660 -720 640 -720 {lab=vss}
N 680 -690 680 -680 {lab=g4i}
N 680 -680 680 -670 {lab=g4i}
N 680 -680 720 -680 {lab=g4i}
N 820 -680 800 -680 {lab=g4i}
N 860 -680 890 -680 {lab=vss}
N 860 -710 860 -750 {lab=out}
N 860 -650 860 -610 {lab=s}
N 1000 -680 980 -680 {lab=g4i}
N 1040 -680 1070 -680 {lab=vss}
N 1040 -710 1040 -750 {lab=out}
N 1040 -650 1040 -610 {lab=s}
N 1180 -680 1160 -680 {lab=g4i}
N 1220 -680 1250 -680 {lab=vss}
N 1220 -710 1220 -750 {lab=out}
N 1220 -650 1220 -610 {lab=s}
N 1360 -680 1340 -680 {lab=g4i}
N 1400 -680 1430 -680 {lab=vss}
N 1400 -710 1400 -750 {lab=out}
N 1400 -650 1400 -610 {lab=s}
N 1540 -680 1520 -680 {lab=g4i}
N 1580 -680 1610 -680 {lab=vss}
N 1580 -710 1580 -750 {lab=out}
N 1580 -650 1580 -610 {lab=s}
N 1720 -680 1700 -680 {lab=g4i}
N 1760 -680 1790 -680 {lab=vss}
N 1760 -710 1760 -750 {lab=out}
N 1760 -650 1760 -610 {lab=s}
N 1900 -680 1880 -680 {lab=g4i}
N 1940 -680 1970 -680 {lab=vss}
N 1940 -710 1940 -750 {lab=out}
N 1940 -650 1940 -610 {lab=s}
N 2080 -680 2060 -680 {lab=g4i}
N 2120 -680 2150 -680 {lab=vss}
N 2120 -710 2120 -750 {lab=out}
N 2120 -650 2120 -610 {lab=s}
N 2260 -680 2240 -680 {lab=g4i}
N 2300 -680 2330 -680 {lab=vss}
N 2300 -710 2300 -750 {lab=out}
N 2300 -650 2300 -610 {lab=s}
N 2440 -680 2420 -680 {lab=g4i}
N 2480 -680 2510 -680 {lab=vss}
N 2480 -710 2480 -750 {lab=out}
N 2480 -650 2480 -610 {lab=s}
N 2620 -680 2600 -680 {lab=g4i}
N 2660 -680 2690 -680 {lab=vss}
N 2660 -710 2660 -750 {lab=out}
N 2660 -650 2660 -610 {lab=s}
N 2800 -680 2780 -680 {lab=g4i}
N 2840 -680 2870 -680 {lab=vss}
N 2840 -710 2840 -750 {lab=out}
N 2840 -650 2840 -610 {lab=s}
N 2980 -680 2960 -680 {lab=g4i}
N 3020 -680 3050 -680 {lab=vss}
N 3020 -710 3020 -750 {lab=out}
N 3020 -650 3020 -610 {lab=s}
N 3160 -680 3140 -680 {lab=g4i}
N 3200 -680 3230 -680 {lab=vss}
N 3200 -710 3200 -750 {lab=out}
N 3200 -650 3200 -610 {lab=s}
N 3340 -680 3320 -680 {lab=g4i}
N 3380 -680 3410 -680 {lab=vss}
N 3380 -710 3380 -750 {lab=out}
N 3380 -650 3380 -610 {lab=s}
N 3520 -680 3500 -680 {lab=g4i}
N 3560 -680 3590 -680 {lab=vss}
N 3560 -710 3560 -750 {lab=out}
N 3560 -650 3560 -610 {lab=s}
N 800 -750 860 -750 {lab=out}
N 800 -610 860 -610 {lab=s}
N 860 -750 1040 -750 {lab=out}
N 860 -610 1040 -610 {lab=s}
N 1040 -750 1220 -750 {lab=out}
N 1040 -610 1220 -610 {lab=s}
N 1220 -750 1400 -750 {lab=out}
N 1220 -610 1400 -610 {lab=s}
N 1400 -750 1580 -750 {lab=out}
N 1400 -610 1580 -610 {lab=s}
N 1580 -750 1760 -750 {lab=out}
N 1580 -610 1760 -610 {lab=s}
N 1760 -750 1940 -750 {lab=out}
N 1760 -610 1940 -610 {lab=s}
N 1940 -750 2120 -750 {lab=out}
N 1940 -610 2120 -610 {lab=s}
N 2120 -750 2300 -750 {lab=out}
N 2120 -610 2300 -610 {lab=s}
N 2300 -750 2480 -750 {lab=out}
N 2300 -610 2480 -610 {lab=s}
N 2480 -750 2660 -750 {lab=out}
N 2480 -610 2660 -610 {lab=s}
N 2660 -750 2840 -750 {lab=out}
N 2660 -610 2840 -610 {lab=s}
N 2840 -750 3020 -750 {lab=out}
N 2840 -610 3020 -610 {lab=s}
N 3020 -750 3200 -750 {lab=out}
N 3020 -610 3200 -610 {lab=s}
N 3200 -750 3380 -750 {lab=out}
N 3200 -610 3380 -610 {lab=s}
N 3380 -750 3560 -750 {lab=out}
N 3380 -610 3560 -610 {lab=s}
C {devices/ipin.sym} -700 -660 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -700 -630 0 0 {name=p2 lab=ib}
C {devices/iopin.sym} -700 -600 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -700 -570 0 0 {name=p4 lab=s}
C {devices/opin.sym} -700 -540 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -700 -510 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -700 -480 0 0 {name=p7 lab=vdump}
C {devices/ipin.sym} -700 -450 0 0 {name=p8 lab=g2}
C {devices/ipin.sym} -700 -420 0 0 {name=p9 lab=g3}
C {devices/ipin.sym} -700 -390 0 0 {name=p10 lab=g4}
C {devices/iopin.sym} -700 -360 0 0 {name=p11 lab=vss}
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
W=2.8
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
C {devices/lab_pin.sym} -40 -160 0 0 {name=l9 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 50 -160 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l11 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -160 0 0 {name=Md
L=0.15
W=30.8
nf=22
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
C {sky130_fd_pr/res_high_po.sym} 680 -200 2 1 {name=Rg2
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 -230 0 1 {name=l21 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l23 sig_type=std_logic lab=g2i}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -120 0 0 {name=Cg2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -90 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -160 0 0 {name=Mg2_0
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 800 -160 0 0 {name=l25 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 890 -160 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 -160 0 0 {name=Mg2_1
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 980 -160 0 0 {name=l27 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 1070 -160 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -160 0 0 {name=Mg2_2
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 1160 -160 0 0 {name=l29 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 1250 -160 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -160 0 0 {name=Mg2_3
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 1340 -160 0 0 {name=l31 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 1430 -160 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l34 sig_type=std_logic lab=s}
C {sky130_fd_pr/res_high_po.sym} 680 -460 2 1 {name=Rg3
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 -490 0 1 {name=l35 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 640 -460 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l37 sig_type=std_logic lab=g3i}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -380 0 0 {name=Cg3 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -350 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -420 0 0 {name=Mg3_0
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 800 -420 0 0 {name=l39 sig_type=std_logic lab=g3i}
C {devices/lab_pin.sym} 890 -420 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 -420 0 0 {name=Mg3_1
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 980 -420 0 0 {name=l41 sig_type=std_logic lab=g3i}
C {devices/lab_pin.sym} 1070 -420 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -420 0 0 {name=Mg3_2
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 1160 -420 0 0 {name=l43 sig_type=std_logic lab=g3i}
C {devices/lab_pin.sym} 1250 -420 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -420 0 0 {name=Mg3_3
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 1340 -420 0 0 {name=l45 sig_type=std_logic lab=g3i}
C {devices/lab_pin.sym} 1430 -420 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -420 0 0 {name=Mg3_4
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 1520 -420 0 0 {name=l47 sig_type=std_logic lab=g3i}
C {devices/lab_pin.sym} 1610 -420 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -420 0 0 {name=Mg3_5
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 1700 -420 0 0 {name=l49 sig_type=std_logic lab=g3i}
C {devices/lab_pin.sym} 1790 -420 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -420 0 0 {name=Mg3_6
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 1880 -420 0 0 {name=l51 sig_type=std_logic lab=g3i}
C {devices/lab_pin.sym} 1970 -420 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -420 0 0 {name=Mg3_7
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 2060 -420 0 0 {name=l53 sig_type=std_logic lab=g3i}
C {devices/lab_pin.sym} 2150 -420 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -490 0 0 {name=l55 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 -350 0 0 {name=l56 sig_type=std_logic lab=s}
C {sky130_fd_pr/res_high_po.sym} 680 -720 2 1 {name=Rg4
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 -750 0 1 {name=l57 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 640 -720 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -680 0 1 {name=l59 sig_type=std_logic lab=g4i}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -640 0 0 {name=Cg4 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -610 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -680 0 0 {name=Mg4_0
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 800 -680 0 0 {name=l61 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 890 -680 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 -680 0 0 {name=Mg4_1
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 980 -680 0 0 {name=l63 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 1070 -680 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -680 0 0 {name=Mg4_2
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 1160 -680 0 0 {name=l65 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 1250 -680 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -680 0 0 {name=Mg4_3
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 1340 -680 0 0 {name=l67 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 1430 -680 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -680 0 0 {name=Mg4_4
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 1520 -680 0 0 {name=l69 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 1610 -680 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -680 0 0 {name=Mg4_5
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 1700 -680 0 0 {name=l71 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 1790 -680 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -680 0 0 {name=Mg4_6
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 1880 -680 0 0 {name=l73 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 1970 -680 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -680 0 0 {name=Mg4_7
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 2060 -680 0 0 {name=l75 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 2150 -680 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 -680 0 0 {name=Mg4_8
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 2240 -680 0 0 {name=l77 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 2330 -680 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 -680 0 0 {name=Mg4_9
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 2420 -680 0 0 {name=l79 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 2510 -680 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 -680 0 0 {name=Mg4_10
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 2600 -680 0 0 {name=l81 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 2690 -680 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2820 -680 0 0 {name=Mg4_11
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 2780 -680 0 0 {name=l83 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 2870 -680 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -680 0 0 {name=Mg4_12
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 2960 -680 0 0 {name=l85 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 3050 -680 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 -680 0 0 {name=Mg4_13
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 3140 -680 0 0 {name=l87 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 3230 -680 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 -680 0 0 {name=Mg4_14
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 3320 -680 0 0 {name=l89 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 3410 -680 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3540 -680 0 0 {name=Mg4_15
L=0.15
W=1.4
nf=1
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
C {devices/lab_pin.sym} 3500 -680 0 0 {name=l91 sig_type=std_logic lab=g4i}
C {devices/lab_pin.sym} 3590 -680 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -750 0 0 {name=l93 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 -610 0 0 {name=l94 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 940 -20 0 1 {name=l95 sig_type=std_logic lab=s}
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
