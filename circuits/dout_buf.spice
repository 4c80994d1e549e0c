* dout_buf: output driver of the bitstream D into the DOUT pin
.subckt dout_buf VDDA VSSA D DOUT

* first stage
xb1_n DO1 D VSSA VSSA sg13_hv_nmos w=1u l=0.45u  ; small load on the comparator's D
xb1_p DO1 D VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; twice W for equal edges

* output stage
xb2_n DOUT DO1 VSSA VSSA sg13_hv_nmos w=4u l=0.45u  ; drives the 50 fF pad load
xb2_p DOUT DO1 VDDA VDDA sg13_hv_pmos w=8u l=0.45u  ; twice W for equal edges

* wire estimate
CW_DO1 DO1 VSSA 2f

.ends dout_buf
