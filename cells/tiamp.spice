.subckt tiamp VDD VSS IB PD KICK KICK_B IN IN1 IN2 INM OUT

* bias
XM1 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ reference diode, small so IB rises with its current
XM2 bias_p IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ four copies of IB
XM3 bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=10.6 l=1 nf=2 ad=1.537 as=3.074 pd=11.18 ps=22.36 $ 40 uA at the density of XM18
XM4 tail_g bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 20 uA into the tail diode, l as XM18 for the tail ratio
XM5 tail_g tail_g VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ one tail, same density
XM6 casc_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=5.4 l=1 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96 $ 20 uA, casc_n settles in 15 ns
XR1 casc_n casc_n_low VSS sky130_fd_pr__res_high_po w=0.35 l=15 $ about 0.25 V across XM24 and XM25
XM7 casc_n_low casc_n_low VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ replica of XM22 at twice its current
XM8 casc_p IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copies IB
XR2 VDD casc_p_top VSS sky130_fd_pr__res_high_po w=0.35 l=45 $ sets 0.45 V across the fold sources
XM9 casc_p casc_p casc_p_top casc_p_top sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica of XM20

* start-up boost
* KICK is high from PD release until READY, once and for at most the bias cell's READY delay, never
* while RST alone holds CLR. In that window a kick mirror pulls bias_p down with about 60 times the
* bias current and tail_g up with about 24 times, and switched short diodes catch each line near its
* operating point. From their own copies of 10 to 40 uA the lines would take hundreds of ns. The kick
* draws nothing without IB.
XM28 kick_p KICK kick_s VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ switch
XM29 kick_s IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 120 uA, 5.8 uA/um at the IB voltage
XM30 kick_p kick_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ kick diode
XM31 kick_n kick_p VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matches XM30
XM32 kick_n kick_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches XM29
XM33 bias_p kick_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 600 uA
XM34 catch_p KICK bias_p VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ switch, passes the low bias_p
XM35 catch_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ lands the folds near 1.4 times their current
XM36 tail_g kick_p VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 240 uA, a faster tail kick left THR far off after READY
XM37 tail_g KICK catch_n VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ switch
XM38 catch_n tail_g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=540 l=0.5 nf=54 ad=78.3 as=81.2 pd=555.66 ps=576.24 $ 1.7 uA/um lands the tails near their current
XM39 kick_p KICK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the kick
XM40 kick_n KICK_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the kick

* output precharge
* During the kick OUT is tied to IN through 1 kohm and starts near the centre of the eye. Once
* biased, the loop overrides this path. It is open while RST is held, so IN is not loaded then.
XM41 OUT KICK rest VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt passes mid-rail at ss
XM42 OUT KICK_B rest VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes IN above mid-rail
XR6 rest IN VSS sky130_fd_pr__res_high_po w=1.41 l=4.34 $ 1k, holds OUT while the bias comes up
XM43 stage1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds XM26 off in power-down

* output stage bias
* XM27 takes its gate from its own diode rather than from bias_p, which the kick pulls far down. Driven
* from bias_p, XM27 lifted THR by 0.3 to 0.5 V during the kick or after it, and THR's swing then disturbed
* the comparator's bias line after READY. The gate is low-passed, to keep the IB line's noise out of THR.
XM45 own_p IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copies IB, 10 uA
XM46 own_p own_p VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=1 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ one sixth of XM27, which then carries 60 uA
XR7 own_p load_g VSS sky130_fd_pr__res_high_po w=0.35 l=32 $ 30k, 15 ns with XC3
XC3 load_g VDD sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF

* pair a, split tails
XM10 fold_p IN1 src_a1 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ weak inversion for headroom
XM11 fold_m INM src_a2 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ matches XM10
XR3 src_a1 src_a2 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ linear over 150 mV at 20 uA
XM12 src_a1 tail_g VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ l 5 keeps the tails within 1.3 % with 0.3 V between their drains, saturates within 0.1 V
XM13 src_a2 tail_g VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ matches XM12

* pair b, split tails
XM14 fold_p IN2 src_b1 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ matches XM10
XM15 fold_m INM src_b2 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ matches XM10
XR4 src_b1 src_b2 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ matches XR3
XM16 src_b1 tail_g VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ matches XM12
XM17 src_b2 tail_g VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ matches XM12

* folded cascode
XM18 fold_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 50 uA, area for matching
XM19 fold_m bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ matches XM18
XM20 stage1 casc_p fold_p fold_p sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ well on source, no body effect
XM21 mirror casc_p fold_m fold_m sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XM20
XM22 mirror casc_n mirror_s1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, 10 uA
XM23 stage1 casc_n mirror_s2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XM22
XM24 mirror_s1 mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=6 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ area traded against the mirror pole
XM25 mirror_s2 mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=6 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matches XM24

* second stage
XM26 OUT stage1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 60 uA, low output impedance above the loop
XM27 OUT load_g VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 60 uA, short for a light bias_p
XR5 stage1 zero VSS sky130_fd_pr__res_high_po w=1.41 l=18 $ 5.2k, zero below the crossover for margin at ff with VDD at 1.62 V
XC1 zero OUT sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 $ 2 pF, sets the loop bandwidth and its noise
XC2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, shunts first-stage noise and comparator kickback

.ends
