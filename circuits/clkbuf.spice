* clkbuf: clock receiver and drivers, CLK in phase with CLKIN, CLKB inverted
.subckt clkbuf VDDA VSSA CLKIN CLK CLKB

* input inverter
xin_n CI CLKIN VSSA VSSA sg13_hv_nmos w=2u l=0.45u  ; small load on the 50 Ohm source
xin_p CI CLKIN VDDA VDDA sg13_hv_pmos w=4u l=0.45u  ; twice W for equal edges

* CLK driver
xclk_n CLK CI VSSA VSSA sg13_hv_nmos w=6u l=0.45u  ; drives the comparator clock input
xclk_p CLK CI VDDA VDDA sg13_hv_pmos w=12u l=0.45u  ; twice W for equal edges

* CLKB driver
xclkb1_n CB1 CI VSSA VSSA sg13_hv_nmos w=2u l=0.45u  ; restores CI to CLKIN's phase
xclkb1_p CB1 CI VDDA VDDA sg13_hv_pmos w=4u l=0.45u  ; twice W for equal edges
xclkb_n CLKB CB1 VSSA VSSA sg13_hv_nmos w=6u l=0.45u  ; same drive as CLK
xclkb_p CLKB CB1 VDDA VDDA sg13_hv_pmos w=12u l=0.45u  ; twice W for equal edges

* wire estimates
CW_CI CI VSSA 2f
CW_CB1 CB1 VSSA 2f

.ends clkbuf
