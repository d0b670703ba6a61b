v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -140 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {CLOCK INVERTER} -200 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 -300 0 0 {name=MPCK
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -130 -270 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -170 -300 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} -130 -330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -130 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -150 -180 0 0 {name=MNCK
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -130 -210 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -170 -180 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} -130 -150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -130 -180 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W=1/0.5: sharp clkb edge for the tail and four reset gates} -90 -160 0 0 0.20 0.20 {}
T {TAIL AND INPUT PAIR} 150 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -360 0 0 {name=MTAIL
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 270 -330 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 230 -360 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 270 -390 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -360 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {W=2: holds the tail near vdd, so the latch keeps its headroom at 0.75 V common mode} 310 -340 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -240 0 0 {name=MINN
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 170 -210 0 0 {name=l13 sig_type=std_logic lab=dp}
C {lab_pin.sym} 130 -240 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 170 -270 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 170 -240 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {lvt W=4 L=1: pair headroom at 0.75 V and slow_cold, long L for gm/Id at 0 V common mode, 4 um2 keeps the input near 20 fF in evaluation and 6 fF in reset} 210 -220 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -240 0 0 {name=MINP
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -210 0 0 {name=l17 sig_type=std_logic lab=dn}
C {lab_pin.sym} 380 -240 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -270 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -240 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {LATCH} 150 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -60 0 0 {name=MLPP
W=16
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 170 -30 0 0 {name=l21 sig_type=std_logic lab=latp}
C {lab_pin.sym} 130 -60 0 0 {name=l22 sig_type=std_logic lab=latn}
C {lab_pin.sym} 170 -90 0 0 {name=l23 sig_type=std_logic lab=dp}
C {lab_pin.sym} 170 -60 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {lvt W=16 L=1: starts regeneration while the pair is still saturated, area for the same reason as the NMOS} 210 -40 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MLPN
W=16
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l25 sig_type=std_logic lab=latn}
C {lab_pin.sym} 380 -60 0 0 {name=l26 sig_type=std_logic lab=latp}
C {lab_pin.sym} 420 -90 0 0 {name=l27 sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 -60 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 80 0 0 {name=MLNP
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 50 0 0 {name=l29 sig_type=std_logic lab=latp}
C {lab_pin.sym} 130 80 0 0 {name=l30 sig_type=std_logic lab=latn}
C {lab_pin.sym} 170 110 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 80 0 0 {name=l32 sig_type=std_logic lab=vss}
T {W=8 L=1: latch mismatch reaches the input through a first-phase gain below 1 near 0 V} 210 100 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MLNN
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 50 0 0 {name=l33 sig_type=std_logic lab=latn}
C {lab_pin.sym} 380 80 0 0 {name=l34 sig_type=std_logic lab=latp}
C {lab_pin.sym} 420 110 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 80 0 0 {name=l36 sig_type=std_logic lab=vss}
T {RESET} 650 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -240 0 0 {name=MRDP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 670 -270 0 0 {name=l37 sig_type=std_logic lab=dp}
C {lab_pin.sym} 630 -240 0 0 {name=l38 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 670 -210 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 -240 0 0 {name=l40 sig_type=std_logic lab=vss}
T {minimum width: clears the latch nodes well within the reset half cycle} 710 -220 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -240 0 0 {name=MRDN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 870 -270 0 0 {name=l41 sig_type=std_logic lab=dn}
C {lab_pin.sym} 830 -240 0 0 {name=l42 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 870 -210 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -240 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 -60 0 0 {name=MROP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 670 -90 0 0 {name=l45 sig_type=std_logic lab=latp}
C {lab_pin.sym} 630 -60 0 0 {name=l46 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 670 -30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 -60 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -60 0 0 {name=MRON
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 870 -90 0 0 {name=l49 sig_type=std_logic lab=latn}
C {lab_pin.sym} 830 -60 0 0 {name=l50 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 870 -30 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -60 0 0 {name=l52 sig_type=std_logic lab=vss}
T {OUTPUT BUFFERS} 1100 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MBP1P
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -270 0 0 {name=l100 sig_type=std_logic lab=midp}
C {lab_pin.sym} 1080 -300 0 0 {name=l101 sig_type=std_logic lab=latp}
C {lab_pin.sym} 1120 -330 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -300 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -180 0 0 {name=MBN1P
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -210 0 0 {name=l104 sig_type=std_logic lab=midp}
C {lab_pin.sym} 1080 -180 0 0 {name=l105 sig_type=std_logic lab=latp}
C {lab_pin.sym} 1120 -150 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -180 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -40 0 0 {name=MBP2P
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -10 0 0 {name=l108 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 -40 0 0 {name=l109 sig_type=std_logic lab=midp}
C {lab_pin.sym} 1120 -70 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -40 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=MBN2P
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 50 0 0 {name=l112 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 80 0 0 {name=l113 sig_type=std_logic lab=midp}
C {lab_pin.sym} 1120 110 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 80 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -300 0 0 {name=MBP1N
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 -270 0 0 {name=l116 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1430 -300 0 0 {name=l117 sig_type=std_logic lab=latn}
C {lab_pin.sym} 1470 -330 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1470 -300 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -180 0 0 {name=MBN1N
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 -210 0 0 {name=l120 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1430 -180 0 0 {name=l121 sig_type=std_logic lab=latn}
C {lab_pin.sym} 1470 -150 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 -180 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -40 0 0 {name=MBP2N
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 -10 0 0 {name=l124 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1430 -40 0 0 {name=l125 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1470 -70 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1470 -40 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 80 0 0 {name=MBN2N
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 50 0 0 {name=l128 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1430 80 0 0 {name=l129 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1470 110 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 80 0 0 {name=l131 sig_type=std_logic lab=vss}
T {first stage 1/0.42 on each latch node: trips above the common-mode rise of both nodes and loads each with the same 2 fF} 1100 260 0 0 0.20 0.20 {}
T {second stage 2/1: drives the logic input and its wire in well under 1 ns} 1100 290 0 0 0.20 0.20 {}
