cof_offset: comparator offset at common mode near 0 V over the C_OF half range
.options reltol=1e-4 abstol=1e-15 vntol=1e-9 chgtol=1e-18

* COMMON MODE AND CLOCK
.param vcm=0 period=62.5n

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}

* COMPARATOR UNDER TEST
vinp inpsrc 0 dc {vcm}
vinn innsrc 0 dc {vcm}
rinp inpsrc inp 1k
rinn innsrc inn 1k
cinp inp 0 1.42p
cinn inn 0 1.42p
vclk clksrc 0 pulse(0 {vdd} {period/2} 0.3n 0.3n {period/2-0.3n} {period})
rclk clksrc clk 100
xdut inp inn clk outp outn vdd vss comparator
xlp outp vdd vss logic_load
xln outn vdd vss logic_load

* C_OF STEP
* The DAC core with a second comparator as its load, held in reset. Every plate but cof_p_0 is low.
vlow lowsrc 0 0
rlow lowsrc low 50
vstep stepsrc 0 pwl(0 0 100n 0 101n {vref})
rstep stepsrc step 200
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
vrst rst 0 pwl(0 {vdd} 40n {vdd} 41n 0)
xrtp top_p rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrtn top_n rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrbp br_p rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrbn br_n rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xload top_p top_n vss loutp loutn vdd vss comparator

.subckt logic_load in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
cw in vss 1f
.ends

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Search state lives in the constant plot, so it outlives each transient.
let low = -0.1
let high = 0.1
let count = 0
let threshold = 0
let common_mode = 0
save v(top_p) v(top_n) v(outp) v(outn) v(inp) v(vdd)
tran 0.2n 200n

* STEP
wrdata cof_step.txt v(top_p) v(top_n)
let threshold = v(vdd)[0] / 2
let common_mode = v(inp)[0]
destroy all

* SEARCH
* A binary search over the input difference, one fresh two-cycle transient a step. The sources
* change by alter, so the mismatch drawn at parse time holds for the whole search. Each step
* writes its input, both outputs and the transient's last time point, which the post script
* checks before it takes the offset.
echo "step middle outp outn end" > cof_search.txt
while count < 14
  let middle = (low + high) / 2
  let plus = common_mode + middle / 2
  let minus = common_mode - middle / 2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 0.5n 59n
  meas tran decision find v(outp) at=56n
  meas tran other find v(outn) at=56n
  let last = time[length(time) - 1]
  echo "$&count $&middle $&decision $&other $&last" >> cof_search.txt
  if decision > threshold
    let high = middle
  else
    let low = middle
  end
  destroy all
  let count = count + 1
end
.endc
.end
