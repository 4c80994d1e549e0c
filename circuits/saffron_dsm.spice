* saffron_dsm: second-order CT delta-sigma modulator, top level

.subckt saffron_dsm VDDA VSSA VDDD INP INN VCMI VREF IBIAS CLK T0 T1 T2 T3 DOUT

* bias, trim and clock
Xbias VDDA VSSA IBIAS IBN VCM1 VCM2 bias
Xtrim VDDA VDDD VSSA T0 T1 T2 T3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 IBN CHG trim_ls
Xclk VDDA VSSA CLK CLKI CLKBI clkbuf

* first integrator (Caprio quad), resonator fed back into its outputs
Xint1 VDDA VSSA INP INN V1P V1N REPT REPB VCMI VCM1 IBN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ V1P V1N int1_core
XC1 V1P V1N c1_float

* second integrator, C2 with the loop-delay zero Rz split around it
Xint2 VDDA VSSA V1P V1N V2P V2N V1P V1N VCM2 IBN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 int2_core
XC2 V2P V2N VSSA
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 c2_rz

* reference current and feedback DACs
Xvtoi VDDA VSSA VREF REPT REPB IBN VBD1 VBD2 VBC VCMI VBH CHG VBDF vtoi
Xdrv VDDA VSSA D DB VBH G1P G1N G2P G2N dac_drive
Xdac1 VDDA VSSA V1P V1N G1P G1N VBDF dac1
Xdac2 VDDA VSSA V2P V2N G2P G2N VBDF dac2

* quantizer and output
Xcomp VDDA VSSA V2P V2N CLKI D DB comparator
Xdout VDDA VSSA D DOUT dout_buf

* wire estimates
Cw_v1p V1P VSSA 15f
Cw_v1n V1N VSSA 15f
Cw_v2p V2P VSSA 10f
Cw_v2n V2N VSSA 10f
Cw_d D VSSA 20f
Cw_db DB VSSA 20f
Cw_clk CLKI VSSA 10f
Cw_vbh VBH VSSA 10f
.ends saffron_dsm
