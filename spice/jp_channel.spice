* Jinpeak readout channel

.subckt jp_channel VDDA VSSA IN IREF OUT PD RESTORE GATE HOLD RESET ARM PEAK

xbias VDDA VSSA IREF PD RESTORE ib_csa ib_ota1 ib_ota2 ib_pdh v_bl v_fb jp_bias
xcsa VDDA VSSA IN b RESTORE PD ib_csa v_fb jp_csa
xshaper VDDA VSSA b shaped v_bl PD ib_ota1 ib_ota2 jp_shaper
xpdh VDDA VSSA shaped OUT GATE HOLD RESET ARM PEAK PD ib_pdh jp_pdh_core

* Estimated wire loads between the blocks
cw_b b VSSA 60f
cw_shaped shaped VSSA 80f
cw_bl v_bl VSSA 150f
cw_fb v_fb VSSA 20f
cw_ib_csa ib_csa VSSA 40f
cw_ib_ota1 ib_ota1 VSSA 40f
cw_ib_ota2 ib_ota2 VSSA 40f
cw_ib_pdh ib_pdh VSSA 40f
cw_out OUT VSSA 50f
.ends
