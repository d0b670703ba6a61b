v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=vin}
C {opin.sym} -500 -260 0 0 {name=p2 lab=vout}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=smp}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 -140 0 0 {name=p5 lab=vss}
T {PHASE INVERTERS} -300 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -300 0 0 {name=MPI1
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
C {lab_pin.sym} -230 -270 0 0 {name=l1 sig_type=std_logic lab=smpb}
C {lab_pin.sym} -270 -300 0 0 {name=l2 sig_type=std_logic lab=smp}
C {lab_pin.sym} -230 -330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -250 -180 0 0 {name=MNI1
W=0.6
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
C {lab_pin.sym} -230 -210 0 0 {name=l5 sig_type=std_logic lab=smpb}
C {lab_pin.sym} -270 -180 0 0 {name=l6 sig_type=std_logic lab=smp}
C {lab_pin.sym} -230 -150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -230 -180 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -250 -60 0 0 {name=MPI2
W=0.42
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
C {lab_pin.sym} -230 -30 0 0 {name=l9 sig_type=std_logic lab=smpd}
C {lab_pin.sym} -270 -60 0 0 {name=l10 sig_type=std_logic lab=smpb}
C {lab_pin.sym} -230 -90 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 -60 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -250 60 0 0 {name=MNI2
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
C {lab_pin.sym} -230 30 0 0 {name=l13 sig_type=std_logic lab=smpd}
C {lab_pin.sym} -270 60 0 0 {name=l14 sig_type=std_logic lab=smpb}
C {lab_pin.sym} -230 90 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -230 60 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -250 180 0 0 {name=MPI3
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -230 210 0 0 {name=l17 sig_type=std_logic lab=smpbd}
C {lab_pin.sym} -270 180 0 0 {name=l18 sig_type=std_logic lab=smpd}
C {lab_pin.sym} -230 150 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 180 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -250 300 0 0 {name=MNI3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -230 270 0 0 {name=l21 sig_type=std_logic lab=smpbd}
C {lab_pin.sym} -270 300 0 0 {name=l22 sig_type=std_logic lab=smpd}
C {lab_pin.sym} -230 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -230 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {two extra stages: the capacitor bottom is grounded only after the gate has fallen, so vin is not pulled at the sampling instant} -190 320 0 0 0.20 0.20 {}
T {BOOTSTRAP CAPACITOR} 100 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MCHG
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
C {lab_pin.sym} 120 -270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 120 -330 0 0 {name=l27 sig_type=std_logic lab=boost}
C {lab_pin.sym} 120 -300 0 0 {name=l28 sig_type=std_logic lab=boost}
T {well on the boosted node: recharges an empty capacitor within 300 ns at slow_cold} 160 -280 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -240 0 0 {name=CBOOT model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 -270 0 0 {name=l29 sig_type=std_logic lab=boost}
C {lab_pin.sym} 350 -210 0 0 {name=l30 sig_type=std_logic lab=bot}
T {8 x 8 um MIM, about 140 fF: gate boost 80 to 85 % of vdd over the gate node, which MS dominates} 390 -220 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -120 0 0 {name=MBOT
W=2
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
C {lab_pin.sym} 120 -150 0 0 {name=l31 sig_type=std_logic lab=bot}
C {lab_pin.sym} 80 -120 0 0 {name=l32 sig_type=std_logic lab=smpbd}
C {lab_pin.sym} 120 -90 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -120 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 -60 0 0 {name=MIN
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
C {lab_pin.sym} 370 -90 0 0 {name=l35 sig_type=std_logic lab=bot}
C {lab_pin.sym} 330 -60 0 0 {name=l36 sig_type=std_logic lab=gate}
C {lab_pin.sym} 370 -30 0 0 {name=l37 sig_type=std_logic lab=vin}
C {lab_pin.sym} 370 -60 0 0 {name=l38 sig_type=std_logic lab=vss}
T {GATE DRIVE} 600 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MTOP
W=0.7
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
C {lab_pin.sym} 620 -270 0 0 {name=l39 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 -300 0 0 {name=l40 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 -330 0 0 {name=l41 sig_type=std_logic lab=boost}
C {lab_pin.sym} 620 -300 0 0 {name=l42 sig_type=std_logic lab=boost}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -160 0 0 {name=MOFFC
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -190 0 0 {name=l43 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 -160 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -130 0 0 {name=l45 sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 -160 0 0 {name=l46 sig_type=std_logic lab=vss}
T {lvt W=4 cascode: its source stays near vdd while the boosted gate discharges, so no off-path device sees more than 1.95 V} 660 -140 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MOFF
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -70 0 0 {name=l47 sig_type=std_logic lab=mid}
C {lab_pin.sym} 580 -40 0 0 {name=l48 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 620 -10 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -40 0 0 {name=l50 sig_type=std_logic lab=vss}
T {SAMPLING SWITCH} 900 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MS
W=6
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 0 {name=l51 sig_type=std_logic lab=vout}
C {lab_pin.sym} 880 -300 0 0 {name=l52 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 -270 0 0 {name=l53 sig_type=std_logic lab=vin}
C {lab_pin.sym} 920 -300 0 0 {name=l54 sig_type=std_logic lab=vss}
T {W=6 L=0.3: low enough on-resistance that a full-scale step through 1 kohm keeps the gate within 1.95 V of the top plate, settles 1.4 pF well inside 0.1 LSB in 187 ns} 960 -280 0 0 0.20 0.20 {}
T {DRIVE OF THE GATE-DRIVE PMOS} 600 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=MPGB
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 150 0 0 {name=l100 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 180 0 0 {name=l101 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 210 0 0 {name=l102 sig_type=std_logic lab=bot}
C {lab_pin.sym} 620 180 0 0 {name=l103 sig_type=std_logic lab=vss}
T {L=0.5: holds pgate at the capacitor bottom (vin) while tracking, so MTOP sees vdd across its oxide, and yields to CKICK at hold entry} 660 200 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MPGS
W=0.84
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
C {lab_pin.sym} 620 290 0 0 {name=l104 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 580 320 0 0 {name=l105 sig_type=std_logic lab=smp}
C {lab_pin.sym} 620 350 0 0 {name=l106 sig_type=std_logic lab=bot}
C {lab_pin.sym} 620 320 0 0 {name=l107 sig_type=std_logic lab=vss}
T {W=0.84: starts tracking by pulling pgate through MPGC to the grounded bottom plate against MPGT} 660 340 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 460 0 0 {name=MPGT
W=0.84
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
C {lab_pin.sym} 620 490 0 0 {name=l108 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 460 0 0 {name=l109 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 430 0 0 {name=l110 sig_type=std_logic lab=boost}
C {lab_pin.sym} 620 460 0 0 {name=l111 sig_type=std_logic lab=boost}
T {W=0.84, well on the boosted node: ties pgate to the capacitor top in hold and keeps it there while the pair falls after hold entry, and loses to MPGS at the start of tracking} 660 480 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 420 0 0 {name=CDLY model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 390 0 0 {name=l200 sig_type=std_logic lab=smpbd}
C {lab_pin.sym} -100 450 0 0 {name=l201 sig_type=std_logic lab=vss}
T {4 x 4 um MIM, about 32 fF, with MNI3 at L=0.5 and MPI3 at L=1: MBOT lets go of the bottom plate only once MIN holds it, grounds it 1 to 3 ns after MS and MIN have opened, and the edges of smpbd stay near the rails} -60 440 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -40 0 0 {name=MMID
W=0.42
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
C {lab_pin.sym} 320 -10 0 0 {name=l210 sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 -40 0 0 {name=l211 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 320 -70 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -40 0 0 {name=l213 sig_type=std_logic lab=vdd}
T {minimum size: holds mid at vdd while tracking, so MOFFC sees the boosted gate minus vdd and not minus vdd - Vt} 360 -20 0 0 0.20 0.20 {}
T {W=0.7: raises the gate in about 0.3 ns, before the bottom plate rises with MCHG still on} 660 -280 0 0 0.20 0.20 {}
T {0.42/0.7: pulls the gate down more slowly than MDIS, so the capacitor pair does not fall faster than MPGT can take pgate with it} 660 -20 0 0 0.20 0.20 {}
T {W=2: holds the bottom plate near ground while the gate charges from the capacitor} 160 -100 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 180 0 0 {name=MPGC
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 150 0 0 {name=l230 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 880 180 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 210 0 0 {name=l232 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 920 180 0 0 {name=l233 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=MDIS
W=2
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
C {lab_pin.sym} 920 290 0 0 {name=l234 sig_type=std_logic lab=gate}
C {lab_pin.sym} 880 320 0 0 {name=l235 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 350 0 0 {name=l236 sig_type=std_logic lab=bot}
C {lab_pin.sym} 920 320 0 0 {name=l237 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 40 0 0 {name=MCAS
W=0.42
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
C {lab_pin.sym} 920 10 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 40 0 0 {name=l241 sig_type=std_logic lab=smpd}
C {lab_pin.sym} 920 70 0 0 {name=l242 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 920 40 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 460 0 0 {name=CKICK model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 430 0 0 {name=l238 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 900 490 0 0 {name=l239 sig_type=std_logic lab=smpb}
T {W=2: holds smpb at the rails while CKICK pushes back on it} -190 -280 0 0 0.20 0.20 {}
T {HOLD ENTRY} 900 -40 0 0 0.25 0.25 {}
T {minimum size, gated by smpd: holds the cascode node at vdd in hold, and is still off while smp undershoots at hold entry} 960 60 0 0 0.20 0.20 {}
T {lvt cascode: at hold entry pgate rises to the capacitor top, up to vin + vdd, while smp is low, and MPGS alone would see that across its gate} 960 200 0 0 0.20 0.20 {}
T {W=2: pulls the gate to the bottom plate once MTOP is off, so the gate charge does not pass the capacitor top and MIN and MS open together} 960 340 0 0 0.20 0.20 {}
T {2.5 x 2.5 um MIM, about 12.5 fF: the rising smpb lifts pgate by about two thirds of vdd and turns MTOP off before the gate falls} 960 480 0 0 0.20 0.20 {}
T {W=0.6: pulls smpb back to ground when pgate, falling at the start of tracking, drags it below through CKICK} -190 -160 0 0 0.20 0.20 {}
