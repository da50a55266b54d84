* Jinpeak CR-RC4 shaper

* CR differentiator and SK1
* C_D, R_D and SK1 are solved as one third-order network with a triple pole
* at 1/250 ns, because the CR node's impedance adds to SK1's input resistor.
* Values include the resistors' parasitic capacitance and the OTA's finite
* bandwidth, fitted in ac at tt. OTA_OUT and OUT are separate ports only so
* that a testbench can break the loop between them; jp_shaper ties them.
.subckt jp_shaper_sk1 VDDA VSSA IN OTA_OUT OUT V_BL PD IB
xcd cr IN sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58 MF=1 m=1
xrd cr V_BL VSSA sky130_fd_pr__res_high_po W=0.69 L=175.55 mult=1 m=1
xr1 cr mid VSSA sky130_fd_pr__res_high_po W=0.69 L=269.98 mult=1 m=1
xr2 mid inp VSSA sky130_fd_pr__res_high_po W=0.69 L=104.89 mult=1 m=1
xc1 mid OUT sky130_fd_pr__cap_mim_m3_1 W=31.43 L=31.43 MF=1 m=1
xc2 inp VSSA sky130_fd_pr__cap_mim_m3_1 W=45.26 L=45.26 MF=1 m=1
xota VDDA VSSA inp inn OTA_OUT PD IB jp_ota

* gain divider, K1 = 2.45
xrf OUT inn VSSA sky130_fd_pr__res_high_po W=0.69 L=121.85 mult=1 m=1
xrg inn V_BL VSSA sky130_fd_pr__res_high_po W=0.69 L=83.69 mult=1 m=1
.ends jp_shaper_sk1

* SK2 with R1 = R2 and C1/C2 = 0.452
* K2 sits at 2.34 rather than 2.45 to cancel the Q rise from the OTA's phase
* lag, so the pole pair stays double at 1/250 ns.
.subckt jp_shaper_sk2 VDDA VSSA IN OTA_OUT OUT V_BL PD IB
xr1 IN mid VSSA sky130_fd_pr__res_high_po W=0.69 L=298.19 mult=1 m=1
xr2 mid inp VSSA sky130_fd_pr__res_high_po W=0.69 L=298.19 mult=1 m=1
xc1 mid OUT sky130_fd_pr__cap_mim_m3_1 W=23.62 L=23.62 MF=1 m=1
xc2 inp VSSA sky130_fd_pr__cap_mim_m3_1 W=35.21 L=35.21 MF=1 m=1
xota VDDA VSSA inp inn OTA_OUT PD IB jp_ota

* gain divider, K2 = 2.34
xrf OUT inn VSSA sky130_fd_pr__res_high_po W=0.69 L=112.57 mult=1 m=1
xrg inn V_BL VSSA sky130_fd_pr__res_high_po W=0.69 L=83.69 mult=1 m=1
.ends jp_shaper_sk2

.subckt jp_shaper VDDA VSSA IN OUT V_BL PD IB1 IB2
xsk1 VDDA VSSA IN sk1_out sk1_out V_BL PD IB1 jp_shaper_sk1
xsk2 VDDA VSSA sk1_out OUT OUT V_BL PD IB2 jp_shaper_sk2
.ends jp_shaper
