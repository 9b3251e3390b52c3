.subckt comparator VDD VSS IB PD CLR CLR_B INP INN OUT

* bias
XM1 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ reference diode, 1 uA/um, 20 uA for the line's settling
XM2 tail1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=360 l=0.5 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02 $ 360 uA within 0.2 V at ss, for the lower first-stage loads
XM3 tail2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ 240 uA
XM4 tail3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 160 uA, for the drawn output stage's wiring

* first preamp
XM5 pre_n INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ area for 1.5 mV rms of comparator offset, noise
XM6 pre_p INN tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ matches XM5
XR1 VDD pre_n VSS sky130_fd_pr__res_high_po w=1.41 l=8 $ 2.2k, a faster pole under the kick capacitors and the drawn wiring
XR2 VDD pre_p VSS sky130_fd_pr__res_high_po w=1.41 l=8 $ matches XR1

* kick cancellation
* At every input edge XM6 puts charge on INN through Cgd and, as tail1 moves, through Cgs, which
* moved THR by 1.3 mV. XC1 returns it from pre_n, whose swing is opposite to that of pre_p.
XC1 INN pre_n sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 64 fF, 40 fF for Cgd and 24 fF for Cgs at 40 mV swing
XC2 INP pre_p sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ matches XC1, keeps the edges symmetric

* second preamp
XM7 mid_n pre_p tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ speed, offset divided by the first gain
XM8 mid_p pre_n tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matches XM7
XR3 VDD mid_n VSS sky130_fd_pr__res_high_po w=1.41 l=14.5 $ 3.7k, the drop of 5.5k at 160 uA
XR4 VDD mid_p VSS sky130_fd_pr__res_high_po w=1.41 l=14.5 $ matches XR3

* output stage
XM9 diode_p mid_p tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ speed
XM10 diode_n mid_n tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches XM9
XM11 diode_p diode_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt for headroom at ss
XM12 diode_n diode_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches XM11
XM13 swing diode_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 160 uA pull-up, l 0.5 for leakage
XM14 sink diode_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches XM12
XM15 sink sink VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same length as the pmos mirror
XM16 swing sink VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 160 uA, output resistance sets the trip offset

* power-down
* CLR gates only the output NOR. The stages keep running while CLR is high, so that nothing steps
* on the bias line when CLR falls; at ss 85 C that step was still settling 20 ns after READY.
XM17 sink PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns XM16 off, else it leaks 2 uA at ff
XM18 swing PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ defines swing in power-down

* output gate
XM19 swing_b swing VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on swing
XM20 swing_b swing VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt for leakage
XM21 OUT swing_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edges under 0.2 ns into buf_2
XM22 OUT CLR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds OUT low
XM23 nor_mid CLR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, twice the width
XM24 OUT swing_b nor_mid VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM23

.ends
