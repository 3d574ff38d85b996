* VGA2 input device as the load of VGA1: transconductor, replica, and every cascode-side unit conducting
* (VGA2 at its highest code), so its Miller input term is the one that the chain has at code 31.
* The output units drain into a DC feed and a MIM to port 2; the transfer does not depend on VGA1's code.
XMr_v2 ivga2 ivga2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMt_v2 a2 v2_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMc_v2 v2_out v2_cas a2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMd_v2 vdd_d2 v2_cas a2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30.8 nf=22 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMsw_v2 v2_out v2_cas s2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=28
XRcas_v2 vdd_ip v2_cas 0 sky130_fd_pr__res_high_po W=0.69 L=6 mult=1 m=1
XCcas_v2 v2_cas 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
xlm2 s2 a2 0 coil l={lm2}
Cw_a2 a2 0 {cw_a2}
Cw_s2 s2 0 {cw_s2}

* PORT 2
xld2 v2_out vdd_v2 0 coil l=5n
Cw_v2_out v2_out 0 25f
XCout_v2 v2_out p2 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
