* LNA output device as the driver of VGA1: cascode M1 M2 with its gate bias, Ls and wire loads
* Port 1 reaches the gate through the LNA's own input MIM, which keeps the gate's DC bias.
XCin p1 lna_g sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1
XRb_lna ilna lna_g 0 sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
XMr_lna ilna ilna 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCb_lna ilna 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCex lna_g lna_src sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XM1 lna_d1 lna_g lna_src 0 sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 lna_out lna_cas lna_d1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRcas_lna vdd_ip lna_cas 0 sky130_fd_pr__res_high_po W=0.69 L=6 mult=1 m=1
XCcas_lna lna_cas 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
xls lna_src 0 0 coil l=1.0n
Cwo_lna lna_out 0 15f
Cwg_lna lna_g 0 10f
