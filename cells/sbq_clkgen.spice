* sbq_clkgen two-phase clock generator

* inverter
.subckt sbq_clkgen_inv in out vdd vss wnmos=0.42 wpmos=0.84 lnmos=0.15 lpmos=0.15
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wnmos} l={lnmos} ad={0.29*wnmos} as={0.29*wnmos} pd={2*(wnmos+0.29)} ps={2*(wnmos+0.29)}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wpmos} l={lpmos} ad={0.29*wpmos} as={0.29*wpmos} pd={2*(wpmos+0.29)} ps={2*(wpmos+0.29)}
.ends sbq_clkgen_inv

* two-input nor
* two-input nand
.subckt sbq_clkgen_nand2 a b out vdd vss
XMNA out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack, twice the minimum
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack, twice the minimum
XMPA out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter it replaces
XMPB out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter it replaces
.ends sbq_clkgen_nand2

* two-input nor
.subckt sbq_clkgen_nor2 a b out vdd vss
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack, three times the nfet
XMPB out b mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack, three times the nfet
.ends sbq_clkgen_nor2

* line driver with true and complement outputs
* The complement path goes through an always-on pass gate in place of an inverter, so both
* output stages see their input at about the same time and the pair switches together.
.subckt sbq_clkgen_drive in out outb vdd vss
Xinv in inb vdd vss sbq_clkgen_inv wnmos=0.42 wpmos=0.84 $ predriver, loaded by one output stage
XMNPASS in vdd inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches predriver delay
XMPPASS in vss inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches predriver delay
Xtrue inb out vdd vss sbq_clkgen_inv wnmos=1 wpmos=2.5 $ under 2 ns into 110 fF at ss_cold
Xcomp inp outb vdd vss sbq_clkgen_inv wnmos=1 wpmos=2.5 $ same as the true output stage
.ends sbq_clkgen_drive

* non-inverting delay
* Two minimum inverters square up the slow edge of the long-channel pair. Without them
* the pass gate of the next line driver passes a slow ramp and the complement lags.
.subckt sbq_clkgen_delay in out vdd vss
Xfirst in slow1 vdd vss sbq_clkgen_inv wnmos=0.42 wpmos=0.42 lnmos=4 lpmos=2 $ long channel sets the delay
Xsecond slow1 slow2 vdd vss sbq_clkgen_inv wnmos=0.42 wpmos=0.42 lnmos=4 lpmos=2 $ long channel sets the delay
Xsquare slow2 sharp vdd vss sbq_clkgen_inv wnmos=0.42 wpmos=0.84 $ minimum
Xout sharp out vdd vss sbq_clkgen_inv wnmos=0.42 wpmos=0.84 $ minimum
.ends sbq_clkgen_delay

.subckt sbq_clkgen clk rst pd p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vdd vss
* p1 is high while clk is high and p2 while clk is low. Each early phase falls
* ahead of its phase, and each phase rises only after the other phase has fallen
* and the feedback delay has run out.
* While pd is high the clock is gated off at the input, so the generator parks in p2
* (p2 and p2e high, p1 and p1e low) whatever clk does.

* gate and buffer the input clock: clkn = not (clk and not pd)
Xpdn pd pdn vdd vss sbq_clkgen_inv wnmos=0.42 wpmos=0.84 $ minimum input
Xclkn clk pdn clkn vdd vss sbq_clkgen_nand2 $ in place of the input inverter
Xclkp clkn clkp vdd vss sbq_clkgen_inv wnmos=0.42 wpmos=0.84 $ minimum

* gate each phase with the delayed other phase
Xnor1 clkn fb2 req1 vdd vss sbq_clkgen_nor2
Xnor2 clkp fb1 req2 vdd vss sbq_clkgen_nor2

* drive the early phases
Xdrive1e req1 p1e p1eb vdd vss sbq_clkgen_drive
Xdrive2e req2 p2e p2eb vdd vss sbq_clkgen_drive

* delay and drive the phases
Xearly1 req1 late1 vdd vss sbq_clkgen_delay
Xearly2 req2 late2 vdd vss sbq_clkgen_delay
Xdrive1 late1 p1 p1b vdd vss sbq_clkgen_drive
Xdrive2 late2 p2 p2b vdd vss sbq_clkgen_drive

* delay each phase into the other gate for the non-overlap gap
Xgap1a p1 gap1 vdd vss sbq_clkgen_delay
Xgap1b gap1 fb1 vdd vss sbq_clkgen_delay
Xgap2a p2 gap2 vdd vss sbq_clkgen_delay
Xgap2b gap2 fb2 vdd vss sbq_clkgen_delay

* buffer the reset
Xrstn rst rstn vdd vss sbq_clkgen_inv wnmos=0.42 wpmos=0.84 $ minimum input
Xrstp rstn rstp vdd vss sbq_clkgen_inv wnmos=0.42 wpmos=0.84 $ minimum
Xdrivers rstp rs rsb vdd vss sbq_clkgen_drive
.ends sbq_clkgen
