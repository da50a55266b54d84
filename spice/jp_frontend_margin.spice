* Jinpeak front end with margin: bias, charge amplifier and shaper

.subckt jp_frontend_margin VDDA VSSA IN IREF SHAPED V_BL PD RESTORE POL IB_PDH
xbias VDDA VSSA IREF PD RESTORE ib_csa ib_ota1 ib_ota2 ib_ota3 IB_PDH ib_hold V_BL jp_bias_margin
xcsa VDDA VSSA IN b pz RESTORE PD POL ib_csa jp_csa_margin
xshaper VDDA VSSA b pz SHAPED V_BL PD ib_ota1 ib_ota2 ib_ota3 ib_hold jp_shaper_margin

* Estimated wire loads between the blocks
cw_b b VSSA 60f
cw_pz pz VSSA 30f
cw_shaped SHAPED VSSA 80f
cw_bl V_BL VSSA 150f
cw_ib_csa ib_csa VSSA 40f
cw_ib_ota1 ib_ota1 VSSA 40f
cw_ib_ota2 ib_ota2 VSSA 40f
cw_ib_ota3 ib_ota3 VSSA 40f
cw_ib_hold ib_hold VSSA 40f
cw_ib_pdh IB_PDH VSSA 40f
.ends
