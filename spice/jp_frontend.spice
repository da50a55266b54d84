* Jinpeak front end: bias, charge amplifier and shaper

.subckt jp_frontend VDDA VSSA IN IREF SHAPED V_BL PD RESTORE POL IB_PDH
xbias VDDA VSSA IREF PD RESTORE ib_csa ib_ota1 ib_ota2 IB_PDH V_BL v_fb jp_bias
xcsa VDDA VSSA IN b RESTORE PD ib_csa v_fb jp_csa
xshaper VDDA VSSA b SHAPED V_BL PD ib_ota1 ib_ota2 jp_shaper

* Estimated wire loads between the blocks
cw_b b VSSA 60f
cw_shaped SHAPED VSSA 80f
cw_bl V_BL VSSA 150f
cw_fb v_fb VSSA 20f
cw_ib_csa ib_csa VSSA 40f
cw_ib_ota1 ib_ota1 VSSA 40f
cw_ib_ota2 ib_ota2 VSSA 40f
cw_ib_pdh IB_PDH VSSA 40f
.ends
