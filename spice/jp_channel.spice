* Jinpeak readout channel

.subckt jp_channel VDDA VSSA IN IREF OUT PD RESTORE GATE HOLD RESET ARM PEAK

* Positive charge until the mode pins reach the channel
xfront VDDA VSSA IN IREF shaped v_bl PD RESTORE VSSA ib_pdh jp_frontend
xpdh VDDA VSSA shaped OUT GATE HOLD RESET ARM PEAK PD ib_pdh jp_pdh_core

cw_out OUT VSSA 50f
.ends
