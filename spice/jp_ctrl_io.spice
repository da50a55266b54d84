* Jinpeak controller with its pin buffers

* The controller runs in Icarus under d_cosim. Its outputs reach the analog
* pins through kit buffers at transistor level, so edges and loads are real.
.subckt jp_ctrl_io VDDD VSSD CLK RST_N ENABLE
+ HC7 HC6 HC5 HC4 HC3 HC2 HC1 HC0 WC9 WC8 WC7 WC6 WC5 WC4 WC3 WC2 WC1 WC0
+ PEAK PD RESTORE GATE HOLD RESET ARM VALID

* PEAK input buffer, the logic's load on the comparator
xbpeak PEAK VSSD VSSD VDDD VDDD peak_b sky130_fd_sc_hd__buf_1

* Bridges into the logic
aadc [CLK RST_N ENABLE HC7 HC6 HC5 HC4 HC3 HC2 HC1 HC0 WC9 WC8 WC7 WC6 WC5 WC4 WC3 WC2 WC1 WC0 peak_b]
+ [dclk drst den dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 dpeak] jp_adc
.model jp_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})

acore [dclk drst den dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 dpeak]
+ [dpd drestore dgate dhold dreset darm dvalid] jp_ctrl_model

* Bridges out, with kit output buffers
adac [dpd drestore dgate dhold dreset darm dvalid] [pd_l restore_l gate_l hold_l reset_l arm_l valid_l] jp_dac
.model jp_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
xopd pd_l VSSD VSSD VDDD VDDD PD sky130_fd_sc_hd__buf_2
xorestore restore_l VSSD VSSD VDDD VDDD RESTORE sky130_fd_sc_hd__buf_2
xogate gate_l VSSD VSSD VDDD VDDD GATE sky130_fd_sc_hd__buf_2
xohold hold_l VSSD VSSD VDDD VDDD HOLD sky130_fd_sc_hd__buf_2
xoreset reset_l VSSD VSSD VDDD VDDD RESET sky130_fd_sc_hd__buf_2
xoarm arm_l VSSD VSSD VDDD VDDD ARM sky130_fd_sc_hd__buf_2
xovalid valid_l VSSD VSSD VDDD VDDD VALID sky130_fd_sc_hd__buf_2
.ends
