.subckt tiamp VDD VSS IB IN1 IN2 INM OUT

* bias
XM1 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference diode, 1 uA/um
XM2 bias_p IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies IB
XM3 bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pmos unit, overdrive near 0.35 V
XM4 tail_g bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ feeds the tail diode
XM5 tail_g tail_g VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ half a tail, same density
XM6 casc_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ feeds the cascode bias
XR1 casc_n casc_n_low VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ about 0.25 V across XM24 and XM25
XM7 casc_n_low casc_n_low VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica of XM22
XM8 casc_p IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies IB
XR2 VDD casc_p_top VSS sky130_fd_pr__res_high_po w=0.35 l=45 $ sets 0.45 V across the fold sources
XM9 casc_p casc_p casc_p_top casc_p_top sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica of XM20

* pair a, split tails
XM10 fold_p IN1 src_a1 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ weak inversion for headroom
XM11 fold_m INM src_a2 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ matches XM10
XR3 src_a1 src_a2 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ linear over 150 mV at 20 uA
XM12 src_a1 tail_g VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=4 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ saturates within 0.1 V, matching
XM13 src_a2 tail_g VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=4 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ matches XM12

* pair b, split tails
XM14 fold_p IN2 src_b1 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ matches XM10
XM15 fold_m INM src_b2 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ matches XM10
XR4 src_b1 src_b2 VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ matches XR3
XM16 src_b1 tail_g VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=4 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ matches XM12
XM17 src_b2 tail_g VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=4 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ matches XM12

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
XM27 OUT bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ six units
XR5 stage1 zero VSS sky130_fd_pr__res_high_po w=1.41 l=7.5 $ 2.2k, zero in the left half-plane at ff
XC1 zero OUT sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, sets the loop bandwidth and its noise
XC2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, shunts first-stage noise above the loop

.ends
