.subckt pair in out en vdd vss
*.PININFO in:I out:O en:I vdd:B vss:B
XM1 out en in vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 boost en vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XC1 boost out sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
.ends
