v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -900 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} 40 -860 0 0 {name=p2 lab=clk_in}
C {devices/iopin.sym} 40 -820 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 40 -780 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} 40 -740 0 0 {name=p5 lab=vddl}
C {devices/opin.sym} 40 -700 0 0 {name=p6 lab=clk_out}
C {devices/opin.sym} 40 -660 0 0 {name=p7 lab=rst_n}
C {devices/opin.sym} 40 -620 0 0 {name=p8 lab=iso_n}
C {devices/opin.sym} 40 -580 0 0 {name=p9 lab=ready}
T {POWER-DOWN BUFFER} 200 -980 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 300 -900 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 260 -900 240 -900 {lab=pd}
C {devices/lab_pin.sym} 240 -900 0 0 {name=l10 lab=pd}
N 340 -900 360 -900 {lab=pd_b}
C {devices/lab_pin.sym} 360 -900 0 1 {name=l11 lab=pd_b}
C {sky130_stdcells/inv_2.sym} 500 -900 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 460 -900 440 -900 {lab=pd_b}
C {devices/lab_pin.sym} 440 -900 0 0 {name=l12 lab=pd_b}
N 540 -900 560 -900 {lab=pd_drive}
C {devices/lab_pin.sym} 560 -900 0 1 {name=l13 lab=pd_drive}
T {HEADER AND VDDL DISCHARGE} 700 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -880 0 0 {name=M1
L=0.15
W=10
nf=2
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
N 820 -850 820 -830 {lab=vddl}
C {devices/lab_pin.sym} 820 -830 3 0 {name=l14 lab=vddl}
N 780 -880 760 -880 {lab=pd_drive}
C {devices/lab_pin.sym} 760 -880 0 0 {name=l15 lab=pd_drive}
N 820 -910 820 -930 {lab=vdd}
C {devices/lab_pin.sym} 820 -930 1 0 {name=l16 lab=vdd}
N 820 -880 840 -880 {lab=vdd}
C {devices/lab_pin.sym} 840 -880 0 1 {name=l17 lab=vdd}
T {W=10: vddl reaches 0.9 vdd in 52 ns with 20 pF
at slow_cold and inrush stays under 2 mA, hvt for leakage} 900 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -720 0 0 {name=M2
L=1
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
N 820 -750 820 -770 {lab=vddl}
C {devices/lab_pin.sym} 820 -770 1 0 {name=l18 lab=vddl}
N 780 -720 760 -720 {lab=pd_drive}
C {devices/lab_pin.sym} 760 -720 0 0 {name=l19 lab=pd_drive}
N 820 -690 820 -670 {lab=vss}
C {devices/lab_pin.sym} 820 -670 3 0 {name=l20 lab=vss}
N 820 -720 840 -720 {lab=vss}
C {devices/lab_pin.sym} 840 -720 0 1 {name=l21 lab=vss}
T {L=1: discharges vddl in power-down, so no logic
output or detector input rests mid-rail. Kept weak
to limit the crossover current at pd edges} 900 -740 0 0 0.25 0.25 {}
T {VDDL DETECTOR} 200 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -540 0 0 {name=M3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 -510 320 -490 {lab=pmid}
C {devices/lab_pin.sym} 320 -490 3 0 {name=l22 lab=pmid}
N 280 -540 260 -540 {lab=vddl}
C {devices/lab_pin.sym} 260 -540 0 0 {name=l23 lab=vddl}
N 320 -570 320 -590 {lab=vdd}
C {devices/lab_pin.sym} 320 -590 1 0 {name=l24 lab=vdd}
N 320 -540 340 -540 {lab=vdd}
C {devices/lab_pin.sym} 340 -540 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 0 0 {name=M4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 -390 320 -370 {lab=vddl_low}
C {devices/lab_pin.sym} 320 -370 3 0 {name=l26 lab=vddl_low}
N 280 -420 260 -420 {lab=vddl}
C {devices/lab_pin.sym} 260 -420 0 0 {name=l27 lab=vddl}
N 320 -450 320 -470 {lab=pmid}
C {devices/lab_pin.sym} 320 -470 1 0 {name=l28 lab=pmid}
N 320 -420 340 -420 {lab=vdd}
C {devices/lab_pin.sym} 340 -420 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 -480 0 0 {name=M5
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 480 -450 480 -430 {lab=vss}
C {devices/lab_pin.sym} 480 -430 3 0 {name=l30 lab=vss}
N 440 -480 420 -480 {lab=vddl_low}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l31 lab=vddl_low}
N 480 -510 480 -530 {lab=pmid}
C {devices/lab_pin.sym} 480 -530 1 0 {name=l32 lab=pmid}
N 480 -480 500 -480 {lab=vdd}
C {devices/lab_pin.sym} 500 -480 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M6
L=0.5
W=1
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
N 320 -330 320 -350 {lab=vddl_low}
C {devices/lab_pin.sym} 320 -350 1 0 {name=l34 lab=vddl_low}
N 280 -300 260 -300 {lab=vddl}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l35 lab=vddl}
N 320 -270 320 -250 {lab=nmid}
C {devices/lab_pin.sym} 320 -250 3 0 {name=l36 lab=nmid}
N 320 -300 340 -300 {lab=vss}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=M7
L=2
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
N 320 -210 320 -230 {lab=nmid}
C {devices/lab_pin.sym} 320 -230 1 0 {name=l38 lab=nmid}
N 280 -180 260 -180 {lab=vddl}
C {devices/lab_pin.sym} 260 -180 0 0 {name=l39 lab=vddl}
N 320 -150 320 -130 {lab=foot}
C {devices/lab_pin.sym} 320 -130 3 0 {name=l40 lab=foot}
N 320 -180 340 -180 {lab=vss}
C {devices/lab_pin.sym} 340 -180 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=M9
L=0.15
W=1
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
N 320 -90 320 -110 {lab=foot}
C {devices/lab_pin.sym} 320 -110 1 0 {name=l42 lab=foot}
N 280 -60 260 -60 {lab=pd_b}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l43 lab=pd_b}
N 320 -30 320 -10 {lab=vss}
C {devices/lab_pin.sym} 320 -10 3 0 {name=l44 lab=vss}
N 320 -60 340 -60 {lab=vss}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -420 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
N 180 -390 180 -370 {lab=vddl_low}
C {devices/lab_pin.sym} 180 -370 3 0 {name=l46 lab=vddl_low}
N 140 -420 120 -420 {lab=pd_b}
C {devices/lab_pin.sym} 120 -420 0 0 {name=l47 lab=pd_b}
N 180 -450 180 -470 {lab=vdd}
C {devices/lab_pin.sym} 180 -470 1 0 {name=l48 lab=vdd}
N 180 -420 200 -420 {lab=vdd}
C {devices/lab_pin.sym} 200 -420 0 1 {name=l49 lab=vdd}
T {M9 and M10 force the detector to its low state in power-down.
A short sleep leaves vddl above the falling threshold, and
the next release must still wait for the rising one.} 20 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -240 0 0 {name=M8
L=0.15
W=12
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
N 480 -270 480 -290 {lab=vdd}
C {devices/lab_pin.sym} 480 -290 1 0 {name=l50 lab=vdd}
N 440 -240 420 -240 {lab=vddl_low}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l51 lab=vddl_low}
N 480 -210 480 -190 {lab=nmid}
C {devices/lab_pin.sym} 480 -190 3 0 {name=l52 lab=nmid}
N 480 -240 500 -240 {lab=vss}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l53 lab=vss}
T {Schmitt trigger on vdd. M8 over M7 (W=12 against 0.42/2)
sets the rising threshold to 0.91 to 0.95 vdd, and M6 (1/0.5)
keeps its mismatch near 0.005 vdd. M5 (L=4) against M3 sets
the falling threshold to 0.43 to 0.6 vdd. No current flows
once vddl rests at either rail.} 520 -150 0 0 0.25 0.25 {}
T {RESET, SYNCHRONIZER AND CLOCK GATE} 1050 -680 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 1150 -430 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1090 -450 1070 -450 {lab=vddl_low}
C {devices/lab_pin.sym} 1070 -450 0 0 {name=l54 lab=vddl_low}
N 1090 -410 1070 -410 {lab=pd}
C {devices/lab_pin.sym} 1070 -410 0 0 {name=l55 lab=pd}
N 1210 -430 1230 -430 {lab=rst_n}
C {devices/lab_pin.sym} 1230 -430 0 1 {name=l56 lab=rst_n}
C {sky130_stdcells/and2_1.sym} 1150 -540 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1090 -560 1070 -560 {lab=clk_in}
C {devices/lab_pin.sym} 1070 -560 0 0 {name=l57 lab=clk_in}
N 1090 -520 1070 -520 {lab=pd_b}
C {devices/lab_pin.sym} 1070 -520 0 0 {name=l58 lab=pd_b}
N 1210 -540 1230 -540 {lab=clk_awake}
C {devices/lab_pin.sym} 1230 -540 0 1 {name=l59 lab=clk_awake}
T {stops the clock at the input in power-down, where
its toggling would cost 0.4 uA in the flop and latch} 1230 -630 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrtp_1.sym} 1150 -300 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1060 -320 1040 -320 {lab=clk_awake}
C {devices/lab_pin.sym} 1040 -320 0 0 {name=l60 lab=clk_awake}
N 1060 -300 1040 -300 {lab=vdd}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l61 lab=vdd}
N 1060 -280 1040 -280 {lab=rst_n}
C {devices/lab_pin.sym} 1040 -280 0 0 {name=l62 lab=rst_n}
N 1240 -320 1240 -340 {lab=enable}
C {devices/lab_pin.sym} 1240 -340 1 0 {name=l63 lab=enable}
T {enable changes after the rising clock edge, so the gate latch
(open while the clock is low) takes a settled level} 1270 -250 0 0 0.25 0.25 {}
C {sky130_stdcells/dlclkp_1.sym} 1150 -140 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1060 -150 1040 -150 {lab=clk_awake}
C {devices/lab_pin.sym} 1040 -150 0 0 {name=l64 lab=clk_awake}
N 1060 -130 1040 -130 {lab=enable}
C {devices/lab_pin.sym} 1040 -130 0 0 {name=l65 lab=enable}
N 1240 -150 1240 -170 {lab=clk_gated}
C {devices/lab_pin.sym} 1240 -170 1 0 {name=l66 lab=clk_gated}
C {sky130_stdcells/and2_1.sym} 1450 -140 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1390 -160 1370 -160 {lab=clk_gated}
C {devices/lab_pin.sym} 1370 -160 0 0 {name=l67 lab=clk_gated}
N 1390 -120 1370 -120 {lab=pd_b}
C {devices/lab_pin.sym} 1370 -120 0 0 {name=l68 lab=pd_b}
N 1510 -140 1530 -140 {lab=clk_out}
C {devices/lab_pin.sym} 1530 -140 0 1 {name=l69 lab=clk_out}
T {holds clk_out low in power-down even if clk_in stops high} 1550 -100 0 0 0.25 0.25 {}
T {OUTPUTS} 1750 -680 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_4.sym} 1850 -520 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1810 -520 1790 -520 {lab=enable}
C {devices/lab_pin.sym} 1790 -520 0 0 {name=l70 lab=enable}
N 1890 -520 1910 -520 {lab=iso_n}
C {devices/lab_pin.sym} 1910 -520 0 1 {name=l71 lab=iso_n}
T {buf_4: iso_n enables every clamp} 1930 -540 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_2.sym} 1850 -420 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1810 -420 1790 -420 {lab=enable}
C {devices/lab_pin.sym} 1790 -420 0 0 {name=l72 lab=enable}
N 1890 -420 1910 -420 {lab=ready}
C {devices/lab_pin.sym} 1910 -420 0 1 {name=l73 lab=ready}
