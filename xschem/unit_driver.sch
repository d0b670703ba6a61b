v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=rowsup}
C {devices/ipin.sym} 40 -580 0 0 {name=p6 lab=rowdn}
C {devices/ipin.sym} 40 -560 0 0 {name=p2 lab=colb}
C {devices/iopin.sym} 40 -520 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 40 -480 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} 40 -460 0 0 {name=p7 lab=foot}
C {devices/opin.sym} 40 -440 0 0 {name=p5 lab=out}
T {INVERTER ON THE ROW SUPPLY} 200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -520 0 0 {name=M1
L=0.15
W=0.42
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
N 280 -520 260 -520 {lab=colb}
C {devices/lab_pin.sym} 260 -520 0 0 {name=l7 lab=colb}
N 320 -550 320 -570 {lab=rowsup}
C {devices/lab_pin.sym} 320 -570 1 0 {name=l8 lab=rowsup}
N 320 -520 340 -520 {lab=vdd}
C {devices/lab_pin.sym} 340 -520 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=M2
L=0.15
W=0.42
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
N 280 -380 260 -380 {lab=colb}
C {devices/lab_pin.sym} 260 -380 0 0 {name=l11 lab=colb}
N 320 -350 320 -330 {lab=foot}
C {devices/lab_pin.sym} 320 -330 3 0 {name=l12 lab=foot}
N 320 -380 340 -380 {lab=vss}
C {devices/lab_pin.sym} 340 -380 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -380 0 0 {name=M3
L=0.15
W=0.42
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
N 520 -410 520 -430 {lab=out}
C {devices/lab_pin.sym} 520 -430 1 0 {name=l14 lab=out}
N 480 -380 460 -380 {lab=rowdn}
C {devices/lab_pin.sym} 460 -380 0 0 {name=l15 lab=rowdn}
N 520 -350 520 -330 {lab=vss}
C {devices/lab_pin.sym} 520 -330 3 0 {name=l16 lab=vss}
N 520 -380 540 -380 {lab=vss}
C {devices/lab_pin.sym} 540 -380 0 1 {name=l17 lab=vss}
T {M3 minimum size: holds the unit low while its
row is deselected in authenticate mode. Without
it a unit in the selected column floats. rowdn
stays low in convert mode, so M3 costs no energy there} 600 -300 0 0 0.25 0.25 {}
T {M1 minimum size, hvt, body on vdd: off by
vdd - vref or more, one unit (4 fF) needs no
speed, and its gate is charged every conversion} 640 -560 0 0 0.25 0.25 {}
T {M2 minimum size: it alone pulls the unit down
in convert mode, and its gate is charged every
conversion. With vref across it in power-down it
leaks about 10 pA at fast_hot, against 1 nA.
Its source is the row's foot, whose own device
sets the MSB edge} 640 -460 0 0 0.25 0.25 {}
T {The row supply falls only for a deselected
row in authenticate mode, so this inverter
decodes row and column, and M3 grounds the
deselected rows. In convert mode colb alone
moves} 640 -700 0 0 0.25 0.25 {}
