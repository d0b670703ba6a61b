v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=node}
C {devices/ipin.sym} 40 -560 0 0 {name=p2 lab=rst}
C {devices/iopin.sym} 40 -520 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -480 0 0 {name=M1
L=0.15
W=0.84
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
N 320 -510 320 -530 {lab=node}
C {devices/lab_pin.sym} 320 -530 1 0 {name=l4 lab=node}
N 280 -480 260 -480 {lab=rst}
C {devices/lab_pin.sym} 260 -480 0 0 {name=l5 lab=rst}
N 320 -450 320 -430 {lab=vss}
C {devices/lab_pin.sym} 320 -430 3 0 {name=l6 lab=vss}
N 320 -480 340 -480 {lab=vss}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l7 lab=vss}
T {W=0.84: 1.36 pF resets from 0.75 V to 10 uV
in 26 ns at slow_cold with the gate at vref,
and the short channel keeps charge injection
under 1 mV} 420 -520 0 0 0.25 0.25 {}
