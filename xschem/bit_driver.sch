v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -600 0 0 {name=p1 lab=dn}
C {devices/iopin.sym} 40 -560 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} 40 -520 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 40 -480 0 0 {name=p4 lab=vss}
C {devices/opin.sym} 40 -440 0 0 {name=p5 lab=out}
T {INVERTER FROM VREF} 200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -520 0 0 {name=M1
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
model=pfet_01v8_hvt
spiceprefix=X
}
N 320 -490 320 -470 {lab=out}
C {devices/lab_pin.sym} 320 -470 3 0 {name=l6 lab=out}
N 280 -520 260 -520 {lab=dn}
C {devices/lab_pin.sym} 260 -520 0 0 {name=l7 lab=dn}
N 320 -550 320 -570 {lab=vref}
C {devices/lab_pin.sym} 320 -570 1 0 {name=l8 lab=vref}
N 320 -520 340 -520 {lab=vref}
C {devices/lab_pin.sym} 340 -520 0 1 {name=l9 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=M2
L=0.15
W=1.5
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
N 320 -410 320 -430 {lab=out}
C {devices/lab_pin.sym} 320 -430 1 0 {name=l10 lab=out}
N 280 -380 260 -380 {lab=dn}
C {devices/lab_pin.sym} 260 -380 0 0 {name=l11 lab=dn}
N 320 -350 320 -330 {lab=vss}
C {devices/lab_pin.sym} 320 -330 3 0 {name=l12 lab=vss}
N 320 -380 340 -380 {lab=vss}
C {devices/lab_pin.sym} 340 -380 0 1 {name=l13 lab=vss}
T {W=5: 128 units (450 fF at slow_cold)
rise to 0.1 LSB in 8 ns. hvt because at
1.7 V the gate sits only 0.2 V above vref,
which leaves a plain pfet leaking 4 nA at 85 C} 420 -540 0 0 0.25 0.25 {}
T {W=1.5: the same bit falls to 0.1 LSB
in 3 ns at slow_cold} 420 -400 0 0 0.25 0.25 {}
T {dn at vdd holds M1 off by
vdd - vref (0.2 V or more)} 420 -620 0 0 0.25 0.25 {}
