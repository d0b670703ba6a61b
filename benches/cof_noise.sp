cof_noise: C_OF step at the comparator input against the comparator input-referred noise
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-18

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}

* BOTTOM PLATES
* Every plate but cof_p_0 sits low, as in authenticate mode after discharge.
vlow lowsrc 0 0
rlow lowsrc low 50
vstep stepsrc 0 pwl(0 0 100n 0 101n {vref})
rstep stepsrc step 200

* DAC CORE
xdac top_p top_n br_p br_n low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low step low low low low low low
+ low low
+ vss cdac_core

* TOP-PLATE AND BRIDGE RESET
vrst rst 0 pwl(0 {vdd} 40n {vdd} 41n 0)
xrtp top_p rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrtn top_n rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrbp br_p rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrbn br_n rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* COMPARATOR ON THE ARRAY
* Held in reset through the step, then fired once to time its integration phase.
vclk clksrc 0 pwl(0 0 200n 0 200.3n {vdd} 231n {vdd} 231.3n 0)
rclk clksrc clk 100
xcmp top_p top_n clk outp outn vdd vss comparator
xlp outp vdd vss logic_load
xln outn vdd vss logic_load

* NOISE FIXTURE
* A second comparator in evaluation, frozen at the end of its integration phase by noiseless
* loads on its integration nodes. 3 kohm holds dp and dn near 0.3 V at typical, where the latch
* PMOS starts to conduct. The inputs see the array as capacitance only.
vcm cm 0 0
rfp cm fp 1G noisy=0
cfp fp 0 1.42p
vac fp np dc 0 ac 1
rfn cm nn 1G noisy=0
cfn nn 0 1.42p
xnoise np nn vdd noutp noutn vdd vss comparator
rzp xnoise.dp 0 3k noisy=0
rzn xnoise.dn 0 3k noisy=0
xnlp noutp vdd vss logic_load
xnln noutn vdd vss logic_load

.subckt logic_load in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
cw in vss 1f
.ends

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(top_p) v(top_n) v(xcmp.latp) v(xcmp.latn) v(clk) v(vdd)
tran 0.1n 240n
wrdata cof_noise_tran.txt v(top_p) v(top_n) v(xcmp.latp) v(xcmp.latn) v(clk) v(vdd)

* INTEGRATION TIME
* Taken to end when the latch common mode reaches 0.4 V, near where the latch NMOS turn on.
* The latch nodes are read inside the cell, ahead of its output buffers. The post script
* measures it again from the waveforms and holds the noise band's edge to it.
let clk_mid = v(clk) - v(vdd) / 2
let out_sum = v(xcmp.latp) + v(xcmp.latn)
meas tran t_clk when clk_mid=0 rise=1
meas tran t_latch when out_sum=0.8 rise=1
let f_noise = 1 / (2 * (t_latch - t_clk))

* NOISE
* Input-referred density of the frozen comparator from 1 MHz to 1/(2 t_int), the noise
* bandwidth of an integrator open for t_int. Slower noise counts as offset.
delete all
noise v(xnoise.dp,xnoise.dn) vac dec 20 1meg $&f_noise
setplot noise1
wrdata cof_noise_spectrum.txt inoise_spectrum
setplot noise2
echo "inoise_total $&inoise_total" > cof_noise_total.txt
.endc
.end
