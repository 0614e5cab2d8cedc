* a stand-in for the extracted rom256x8_path: delays_macro.spice with the test ports, the far bitline named
* after BL_TP, and every load kept
.subckt rom256x8_path CLK EN A0 A1 A2 A3 A4 A5 A6 A7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 SENSE_TP BL_TP VDD VSS

* clock
XC1 clkb__a_0_0t0 CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XC2 clkb__a_0_0t0 CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
RC1 clkb__a_0_0t0 clkb 1000
RC2 clkb clkb__a_0_0t1 1000
RC3 clkb__a_0_0t1 clkb__a_0_0t2 1000
XLCLK1 VSS clkb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XLCLK2 VSS clkb__a_0_0t1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XLCLK3 VSS clkb__a_0_0t2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XB1 xdec_bclk3 clkb__a_0_0t2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB2 xdec_bclk3 clkb__a_0_0t2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35

* predecode line and row decoder
XA1 a0b A0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XA2 a0b A0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XG1 xdec_g0p3__a_0_0t0 a0b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XG2 xdec_g0p3__a_0_0t0 a0b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
RG1 xdec_g0p3__a_0_0t0 xdec_g0p3 1000
RG2 xdec_g0p3 xdec_g0p3__a_0_0t1 1000
RG3 xdec_g0p3__a_0_0t1 xdec_g0p3__a_0_0t2 1000
XLG1 VSS xdec_g0p3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XLG2 VSS xdec_g0p3__a_0_0t1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XLG3 VSS xdec_g0p3__a_0_0t2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD1 xdec_xb xdec_g0p3__a_0_0t2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XD2 xdec_xb xdec_g0p3__a_0_0t2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XD3 xdec_x3_31__a_0_0t0 xdec_xb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XD4 xdec_x3_31__a_0_0t0 xdec_xb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
RX1 xdec_x3_31__a_0_0t0 xdec_x3_31 1000

* wordline
XW1 wn1 xdec_bclk3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XW2 wlb xdec_x3_31 wn1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XW3 wlb xdec_bclk3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XW4 wlb xdec_x3_31 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XW5 wl3_31__a_0_0t0 wlb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XW6 wl3_31__a_0_0t0 wlb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
RW1 wl3_31__a_0_0t0 wl3_31 1000
RW2 wl3_31 wl3_31__a_0_0t1 1000
RW3 wl3_31__a_0_0t1 wl3_31__a_0_0t2 1000
XLW1 VSS wl3_31 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XLW2 VSS wl3_31__a_0_0t1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XLW3 VSS wl3_31__a_0_0t2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1

* block select
XS1 bs0b A6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XS2 bs0b A6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XS3 bs0__a_0_0t0 bs0b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XS4 bs0__a_0_0t0 bs0b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
RS1 bs0__a_0_0t0 bs0 1000
RS2 bs0 bs0__a_0_0t1 1000
RS3 bs0__a_0_0t1 bs0__a_0_0t2 1000
XLB1 VSS bs0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XLB2 VSS bs0__a_0_0t1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1

* precharge clock: not (CLKB and BS0)
XE1 en1 clkb__a_0_0t2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XE2 pcn bs0__a_0_0t2 en1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XE3 pcn clkb__a_0_0t2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XE4 pcn bs0__a_0_0t2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XE5 pcx pcn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XE6 pcx pcn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XE7 pcb3__a_0_0t0 pcx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XE8 pcb3__a_0_0t0 pcx VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
RP1 pcb3__a_0_0t0 pcb3 1000
RP2 pcb3 pcb3__a_0_0t1 1000
RP3 pcb3__a_0_0t1 pcb3__a_0_0t2 1000
XLP1 VDD pcb3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XLP2 VDD pcb3__a_0_0t1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XLP3 VDD pcb3__a_0_0t2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1

* mux selects, S from SB
XM1 cs0b__a_0_0t0 A5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM2 cs0b__a_0_0t0 A5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XM3 cs0__a_0_0t0 cs0b__a_0_0t0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM4 cs0__a_0_0t0 cs0b__a_0_0t0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
RM1 cs0b__a_0_0t0 cs0b 1000
RM2 cs0b cs0b__a_0_0t1 1000
RM3 cs0b__a_0_0t1 cs0b__a_0_0t2 1000
XLMB1 bl0_14 cs0b mo0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XLMB2 bl0_12 cs0b__a_0_0t1 mo0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XLMB3 bl3_14 cs0b__a_0_0t2 mo3_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
RM4 cs0__a_0_0t0 cs0 1000
RM5 cs0 cs0__a_0_0t1 1000
RM6 cs0__a_0_0t1 cs0__a_0_0t2 1000
XLM1 bl0_15 cs0 mo0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XLM2 bl0_13 cs0__a_0_0t1 mo0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XLM3 BL_TP cs0__a_0_0t2 mo3_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
RT1 bl0_12 VSS 1000
RT2 bl0_13 VSS 1000
RT3 bl0_14 VSS 1000
RT4 bl0_15 VSS 1000
RT5 bl3_14 VSS 1000
RT6 BL_TP VSS 1000
RT7 mo0_6 VSS 1000
RT8 mo0_7 VSS 1000
RT9 mo3_7 VSS 1000

* output: the master XSENSE7_MQ is set in the high phase of a read of block 3 and cleared while BS0 is low,
* and Q0 = not (CLKB and XSENSE7_MQ)
XQ1 qs1 xdec_bclk3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XQ2 setb bs0__a_0_0t2 qs1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XQ3 setb xdec_bclk3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XQ4 setb bs0__a_0_0t2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XQ5 qs2 setb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XQ6 xsense7_mq xsense7_mqb qs2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XQ7 xsense7_mq setb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XQ8 xsense7_mq xsense7_mqb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XQ9 qs3 bs0__a_0_0t2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XQ10 xsense7_mqb xsense7_mq qs3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XQ11 xsense7_mqb bs0__a_0_0t2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XQ12 xsense7_mqb xsense7_mq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XQ13 qs4 clkb__a_0_0t2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XQ14 qn xsense7_mq qs4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XQ15 qn clkb__a_0_0t2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XQ16 qn xsense7_mq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XQ17 qx qn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XQ18 qx qn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XQ19 Q0 qx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XQ20 Q0 qx VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35

* unused outputs
RQ1 Q1 VSS 1e6
RQ2 Q2 VSS 1e6
RQ3 Q3 VSS 1e6
RQ4 Q4 VSS 1e6
RQ5 Q5 VSS 1e6
RQ6 Q6 VSS 1e6
RQ7 Q7 VSS 1e6
RTP SENSE_TP VSS 1e6
.ends rom256x8_path
