* comparator: PMOS-input StrongARM latch, NAND SR latch, retiming latch transparent while CLK is low, D/DB drivers
.subckt comparator VDDA VSSA INP INN CLK D DB

* local clock inverter: CLKB clocks the StrongARM and the retiming latch
xclkb_n CLKB CLK VSSA VSSA sg13_hv_nmos w=6u l=0.45u  ; drives the tail gate and four resets
xclkb_p CLKB CLK VDDA VDDA sg13_hv_pmos w=12u l=0.45u  ; twice W for equal edges

* StrongARM tail, on while CLKB is low
xsa_tail TS CLKB VDDA VDDA sg13_hv_pmos w=10u l=1u  ; weak: a longer integration keeps the latch offset small

* StrongARM input pair
* PMOS, because v2's CM falls below 0.7 V in start-up and overload, where an NMOS pair on its tail is near
* threshold: at ss_cold the old NMOS pair had not decided by the falling edge for CMs up to 0.69 V. With the weak
* tail, 8u/1u keeps the offset near the NMOS pair's and the kick on v2 below 30 mV.
xsa_inp P1 INP TS VDDA sg13_hv_pmos w=8u l=1u
xsa_inn P2 INN TS VDDA sg13_hv_pmos w=8u l=1u

* StrongARM cross-coupled latch
xsa_lp1 SAN SAP P1 VDDA sg13_hv_pmos w=8u l=0.5u  ; regeneration gm, in series with the pair
xsa_lp2 SAP SAN P2 VDDA sg13_hv_pmos w=8u l=0.5u  ; regeneration gm, in series with the pair
xsa_ln1 SAN SAP VSSA VSSA sg13_hv_nmos w=4u l=0.5u  ; restores the low side
xsa_ln2 SAP SAN VSSA VSSA sg13_hv_nmos w=4u l=0.5u  ; restores the low side

* StrongARM reset switches
xsa_rs1 SAN CLKB VSSA VSSA sg13_hv_nmos w=1u l=0.45u  ; discharge while CLK is low
xsa_rs2 SAP CLKB VSSA VSSA sg13_hv_nmos w=1u l=0.45u  ; discharge while CLK is low
xsa_rs3 P1 CLKB VSSA VSSA sg13_hv_nmos w=1u l=0.45u  ; clears the input-pair drains: no memory
xsa_rs4 P2 CLKB VSSA VSSA sg13_hv_nmos w=1u l=0.45u  ; clears the input-pair drains: no memory

* StrongARM output inverters: equal, state-independent loads on SAN and SAP; SB and RB are active low
xsa_is_n SB SAP VSSA VSSA sg13_hv_nmos w=1u l=0.45u  ; small: light load on the latch node
xsa_is_p SB SAP VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; twice W for equal edges
xsa_ir_n RB SAN VSSA VSSA sg13_hv_nmos w=1u l=0.45u  ; small: light load on the latch node
xsa_ir_p RB SAN VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; twice W for equal edges

* NAND SR latch: SB low (INP > INN) sets Q; both high during reset: hold
xsr_q_pa Q SB VDDA VDDA sg13_hv_pmos w=4u l=0.45u  ; parallel PMOS of NAND(SB, QB)
xsr_q_pb Q QB VDDA VDDA sg13_hv_pmos w=4u l=0.45u  ; parallel PMOS
xsr_q_na Q SB SRQ1 VSSA sg13_hv_nmos w=4u l=0.45u  ; series NMOS
xsr_q_nb SRQ1 QB VSSA VSSA sg13_hv_nmos w=4u l=0.45u  ; series NMOS
xsr_qb_pa QB RB VDDA VDDA sg13_hv_pmos w=4u l=0.45u  ; parallel PMOS of NAND(RB, Q)
xsr_qb_pb QB Q VDDA VDDA sg13_hv_pmos w=4u l=0.45u  ; parallel PMOS
xsr_qb_na QB RB SRQB1 VSSA sg13_hv_nmos w=4u l=0.45u  ; series NMOS
xsr_qb_nb SRQB1 Q VSSA VSSA sg13_hv_nmos w=4u l=0.45u  ; series NMOS

* retiming latch gates: SG = NAND(Q, CLKB), RG = NAND(QB, CLKB)
xrt_s_na SG Q RTS1 VSSA sg13_hv_nmos w=2u l=0.45u  ; series NMOS
xrt_s_nb RTS1 CLKB VSSA VSSA sg13_hv_nmos w=2u l=0.45u  ; series NMOS, clocked
xrt_s_pa SG Q VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; parallel PMOS
xrt_s_pb SG CLKB VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; parallel PMOS
xrt_r_na RG QB RTR1 VSSA sg13_hv_nmos w=2u l=0.45u  ; series NMOS
xrt_r_nb RTR1 CLKB VSSA VSSA sg13_hv_nmos w=2u l=0.45u  ; series NMOS, clocked
xrt_r_pa RG QB VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; parallel PMOS
xrt_r_pb RG CLKB VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; parallel PMOS

* retiming NAND latch: L = NAND(SG, LB), LB = NAND(RG, L); the rising side leads
xrt_l_na L SG RTL1 VSSA sg13_hv_nmos w=2u l=0.45u  ; series NMOS
xrt_l_nb RTL1 LB VSSA VSSA sg13_hv_nmos w=2u l=0.45u  ; series NMOS
xrt_l_pa L SG VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; parallel PMOS
xrt_l_pb L LB VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; parallel PMOS
xrt_lb_na LB RG RTLB1 VSSA sg13_hv_nmos w=2u l=0.45u  ; series NMOS
xrt_lb_nb RTLB1 L VSSA VSSA sg13_hv_nmos w=2u l=0.45u  ; series NMOS
xrt_lb_pa LB RG VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; parallel PMOS
xrt_lb_pb LB L VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; parallel PMOS

* output drivers, first stage
xdrv_d1n DI L VSSA VSSA sg13_hv_nmos w=2u l=0.45u  ; light load on the latch
xdrv_d1p DI L VDDA VDDA sg13_hv_pmos w=4u l=0.45u  ; light load on the latch
xdrv_b1n DBI LB VSSA VSSA sg13_hv_nmos w=2u l=0.45u  ; light load on the latch
xdrv_b1p DBI LB VDDA VDDA sg13_hv_pmos w=4u l=0.45u  ; light load on the latch

* output drivers, final stage: strong pull-up, weaker pull-down, crossing above mid-rail
xdrv_d2n D DI VSSA VSSA sg13_hv_nmos w=4u l=0.45u  ; slow fall: D and DB never both low
xdrv_d2p D DI VDDA VDDA sg13_hv_pmos w=16u l=0.45u  ; fast rise into both DACs and dout_buf
xdrv_b2n DB DBI VSSA VSSA sg13_hv_nmos w=4u l=0.45u  ; slow fall: D and DB never both low
xdrv_b2p DB DBI VDDA VDDA sg13_hv_pmos w=16u l=0.45u  ; fast rise into both DACs and dout_buf

* wiring capacitance, estimated for a compact cell (about 10 um of Metal1/Metal2 a latch node)
* The latch and stack nodes need it in simulation as well: without charge there, the step control lets a slow
* decision's Newton iterates run away (to 1e12 V, where PSP returns NaN).
CW_SAN SAN VSSA 5f  ; four drains, four gates and the reset switch
CW_SAP SAP VSSA 5f
CW_P1 P1 VSSA 2f
CW_P2 P2 VSSA 2f
CW_TS TS VSSA 2f
CW_SB SB VSSA 2f
CW_RB RB VSSA 2f
CW_Q Q VSSA 2f
CW_QB QB VSSA 2f
CW_SRQ1 SRQ1 VSSA 1f
CW_SRQB1 SRQB1 VSSA 1f
CW_SG SG VSSA 2f
CW_RG RG VSSA 2f
CW_RTS1 RTS1 VSSA 1f
CW_RTR1 RTR1 VSSA 1f
CW_L L VSSA 2f
CW_LB LB VSSA 2f
CW_RTL1 RTL1 VSSA 1f
CW_RTLB1 RTLB1 VSSA 1f
CW_DI DI VSSA 2f
CW_DBI DBI VSSA 2f
CW_CLKB CLKB VSSA 2f

.ends comparator
