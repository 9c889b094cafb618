* ------------------------------------------------------------------------------
* sw_driver_rel.spice   bottom-plate driver that releases its plate
* ------------------------------------------------------------------------------

* Same output stage and scale as sw_driver. While REL is high both output
* devices are off, so the input-scaling switch can carry the plate to VIN.
* The plate can sit 0.1 V above VREF then, which leaves the PMOS drain
* junction far below conduction.
.subckt sw_driver_rel IN REL RELB OUT VREF VDDA VSSA scale=1
.param wbp={0.3u*max(1, scale/8)} wbn={0.3u*max(1, scale/8)}
.param wop={0.25u*scale} won={max(0.15u, 0.125u*scale)}

* predriver, NAND for the PMOS and NOR for the NMOS
* series devices are doubled so both gates switch with the inverter's edge
XMP1 GP IN VDDA VDDA sg13_lv_pmos w={wbp} l=0.13u as={wbp*0.29u} ad={wbp*0.29u} ps={2*(wbp+0.29u)} pd={2*(wbp+0.29u)}
XMP2 GP RELB VDDA VDDA sg13_lv_pmos w={wbp} l=0.13u as={wbp*0.29u} ad={wbp*0.29u} ps={2*(wbp+0.29u)} pd={2*(wbp+0.29u)}
XMN1 GP IN GPN VSSA sg13_lv_nmos w={wbn} l=0.13u as={wbn*0.29u} ad={wbn*0.29u} ps={2*(wbn+0.29u)} pd={2*(wbn+0.29u)}
XMN2 GPN RELB VSSA VSSA sg13_lv_nmos w={wbn} l=0.13u as={wbn*0.29u} ad={wbn*0.29u} ps={2*(wbn+0.29u)} pd={2*(wbn+0.29u)}

XMP3 GNP REL VDDA VDDA sg13_lv_pmos w={2*wbp} l=0.13u as={2*wbp*0.29u} ad={2*wbp*0.29u} ps={2*(2*wbp+0.29u)} pd={2*(2*wbp+0.29u)}
XMP4 GN IN GNP VDDA sg13_lv_pmos w={2*wbp} l=0.13u as={2*wbp*0.29u} ad={2*wbp*0.29u} ps={2*(2*wbp+0.29u)} pd={2*(2*wbp+0.29u)}
XMN3 GN IN VSSA VSSA sg13_lv_nmos w={wbn/2} l=0.13u as={wbn*0.145u} ad={wbn*0.145u} ps={wbn+0.58u} pd={wbn+0.58u}
XMN4 GN REL VSSA VSSA sg13_lv_nmos w={wbn/2} l=0.13u as={wbn*0.145u} ad={wbn*0.145u} ps={wbn+0.58u} pd={wbn+0.58u}

* output stage on VREF
XMP5 OUT GP VREF VREF sg13_lv_pmos w={wop} l=0.13u as={wop*0.29u} ad={wop*0.29u} ps={2*(wop+0.29u)} pd={2*(wop+0.29u)}
XMN5 OUT GN VSSA VSSA sg13_lv_nmos w={won} l=0.13u as={won*0.29u} ad={won*0.29u} ps={2*(won+0.29u)} pd={2*(won+0.29u)}
.ends sw_driver_rel
