* VGA1 output device as the driver of VGA2: transconductor with its replica and gate bias, and the
* cascode-side units at VGA1's highest code (Mc and the three switch units into the output, Md into
* its dump branch), with LM1 and the A and S wire loads. The switch gates sit on the cascode gate
* net, which is VDD at DC and an RF ground, as the pin RC makes them in the chain.
XCc1 p1 v1_in sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
XRb1 ivga1 v1_in 0 sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
XMr_v1 ivga1 ivga1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMt_v1 a1 v1_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMc_v1 v1_out v1_cas a1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=120 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMd_v1 vdd_d1 v1_cas a1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMsw_v1 v1_out v1_cas s1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=3
XRcas_v1 vdd_ip v1_cas 0 sky130_fd_pr__res_high_po W=0.69 L=6 mult=1 m=1
XCcas_v1 v1_cas 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
xlm1 s1 a1 0 coil l={lm1}
Cw_a1 a1 0 {cw_a1}
Cw_s1 s1 0 {cw_s1}
