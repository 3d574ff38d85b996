* Buffer as the load of VGA2: the common-gate device with its tail, gate and drain load, and its
* output MIM into port 2, with the bias and wire loads of the leaf. Nothing of it depends on VGA2's code.
XCin_buf v2_out buf_src sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
XRg_buf vdd_ip buf_gb 0 sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
XCg_buf buf_gb 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XRl_buf vdd_buf buf_d sky130_fd_pr__res_generic_po W=5 L=6 m=1
XMcg_buf buf_d buf_gb buf_src 0 sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMt_buf buf_src buf_tb 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=140 nf=28 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCout_buf buf_d p2 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
Cwd_buf buf_d 0 15f
Cws_buf buf_src 0 10f
XMr_buf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRt_buf ibuf buf_tb 0 sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
XCt_buf buf_tb 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
Cw_rfout p2 0 30f
