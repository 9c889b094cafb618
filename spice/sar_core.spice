* ------------------------------------------------------------------------------
* sar_core.spice   analog core of the converter
* ------------------------------------------------------------------------------

.subckt sar_core
+ VINP VINN VREF VDDA VSSA SAMPLE CAL CMP_CLK DP10 DP9
+ DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN10
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ TRIM_HM4 TRIM_HM3 TRIM_HM2 TRIM_HM1 TRIM_HM0 TRIM_ML4 TRIM_ML3 TRIM_ML2 TRIM_ML1 TRIM_ML0
+ TRIM_OS5 TRIM_OS4 TRIM_OS3 TRIM_OS2 TRIM_OS1 TRIM_OS0 CMPP CMPN

* capacitor array
XARRAY
+ TOP_P X1_P X2_P TOP_N X1_N X2_N BH_P5 BH_P4 BH_P3 BH_P2
+ BH_P1 BH_P0 BM_P1 BM_P0 BL_P1 BL_P0 BCAL_P BTHM_P4 BTHM_P3 BTHM_P2
+ BTHM_P1 BTHM_P0 BTML_P4 BTML_P3 BTML_P2 BTML_P1 BTML_P0 BH_N5 BH_N4 BH_N3
+ BH_N2 BH_N1 BH_N0 BM_N1 BM_N0 BL_N1 BL_N0 BCAL_N BTHM_N4 BTHM_N3
+ BTHM_N2 BTHM_N1 BTHM_N0 BTML_N4 BTML_N3 BTML_N2 BTML_N1 BTML_N0 VSSA
+ tsc_array

* sampling switches
* H2 and H1 of each half follow its input while sampling
XSWP VINP TOP_P X1_P X2_P BH_P2 BH_P1 SAMPLE VDDA VSSA boot_switch
XSWN VINN TOP_N X1_N X2_N BH_N2 BH_N1 SAMPLE VDDA VSSA boot_switch
XREL SAMPLE REL RELB VDDA VSSA cs_release

* calibration ties
XCALVCM VREF CAL TOP_P X1_P X2_P TOP_N X1_N X2_N VDDA VSSA cal_vcm

* off-plate bias of the trim banks
XTRIMBIAS VREF SAMPLE CAL VB TIEB VDDA VSSA trim_bias

* comparator and its bias
XCMP TOP_P TOP_N CMP_CLK TRIM_OS5 TRIM_OS4 TRIM_OS3 TRIM_OS2 TRIM_OS1 TRIM_OS0 IBIAS CMPP CMPN VDDA VSSA comparator
XBIAS IBIAS VDDA VSSA bias

* bottom-plate drivers, half P
* scale is each plate's load in Cu
XDRVP10 DP10 BH_P5 VREF VDDA VSSA sw_driver scale=32
XDRVP9 DP9 BH_P4 VREF VDDA VSSA sw_driver scale=16
XDRVP8 DP8 BH_P3 VREF VDDA VSSA sw_driver scale=8
XDRVP7 DP7 REL RELB BH_P2 VREF VDDA VSSA sw_driver_rel scale=4
XDRVP6 DP6 REL RELB BH_P1 VREF VDDA VSSA sw_driver_rel scale=2
XDRVP5 DP5 BH_P0 VREF VDDA VSSA sw_driver scale=1
XDRVP4 DP4 BM_P1 VREF VDDA VSSA sw_driver scale=2
XDRVP3 DP3 BM_P0 VREF VDDA VSSA sw_driver scale=1
XDRVP2 DP2 BL_P1 VREF VDDA VSSA sw_driver scale=2
XDRVP1 DP1 BL_P0 VREF VDDA VSSA sw_driver scale=1
XDRVP0 DP0 BCAL_P VREF VDDA VSSA sw_driver scale=1

* bottom-plate drivers, half N
XDRVN10 DN10 BH_N5 VREF VDDA VSSA sw_driver scale=32
XDRVN9 DN9 BH_N4 VREF VDDA VSSA sw_driver scale=16
XDRVN8 DN8 BH_N3 VREF VDDA VSSA sw_driver scale=8
XDRVN7 DN7 REL RELB BH_N2 VREF VDDA VSSA sw_driver_rel scale=4
XDRVN6 DN6 REL RELB BH_N1 VREF VDDA VSSA sw_driver_rel scale=2
XDRVN5 DN5 BH_N0 VREF VDDA VSSA sw_driver scale=1
XDRVN4 DN4 BM_N1 VREF VDDA VSSA sw_driver scale=2
XDRVN3 DN3 BM_N0 VREF VDDA VSSA sw_driver scale=1
XDRVN2 DN2 BL_N1 VREF VDDA VSSA sw_driver scale=2
XDRVN1 DN1 BL_N0 VREF VDDA VSSA sw_driver scale=1
XDRVN0 DN0 BCAL_N VREF VDDA VSSA sw_driver scale=1

* trim switches, half P
XTRIMTHMP4 BTHM_P4 TRIM_HM4 VB TIEB VDDA VSSA trim_switch
XTRIMTHMP3 BTHM_P3 TRIM_HM3 VB TIEB VDDA VSSA trim_switch
XTRIMTHMP2 BTHM_P2 TRIM_HM2 VB TIEB VDDA VSSA trim_switch
XTRIMTHMP1 BTHM_P1 TRIM_HM1 VB TIEB VDDA VSSA trim_switch
XTRIMTHMP0 BTHM_P0 TRIM_HM0 VB TIEB VDDA VSSA trim_switch
XTRIMTMLP4 BTML_P4 TRIM_ML4 VB TIEB VDDA VSSA trim_switch
XTRIMTMLP3 BTML_P3 TRIM_ML3 VB TIEB VDDA VSSA trim_switch
XTRIMTMLP2 BTML_P2 TRIM_ML2 VB TIEB VDDA VSSA trim_switch
XTRIMTMLP1 BTML_P1 TRIM_ML1 VB TIEB VDDA VSSA trim_switch
XTRIMTMLP0 BTML_P0 TRIM_ML0 VB TIEB VDDA VSSA trim_switch

* trim switches, half N
XTRIMTHMN4 BTHM_N4 TRIM_HM4 VB TIEB VDDA VSSA trim_switch
XTRIMTHMN3 BTHM_N3 TRIM_HM3 VB TIEB VDDA VSSA trim_switch
XTRIMTHMN2 BTHM_N2 TRIM_HM2 VB TIEB VDDA VSSA trim_switch
XTRIMTHMN1 BTHM_N1 TRIM_HM1 VB TIEB VDDA VSSA trim_switch
XTRIMTHMN0 BTHM_N0 TRIM_HM0 VB TIEB VDDA VSSA trim_switch
XTRIMTMLN4 BTML_N4 TRIM_ML4 VB TIEB VDDA VSSA trim_switch
XTRIMTMLN3 BTML_N3 TRIM_ML3 VB TIEB VDDA VSSA trim_switch
XTRIMTMLN2 BTML_N2 TRIM_ML2 VB TIEB VDDA VSSA trim_switch
XTRIMTMLN1 BTML_N1 TRIM_ML1 VB TIEB VDDA VSSA trim_switch
XTRIMTMLN0 BTML_N0 TRIM_ML0 VB TIEB VDDA VSSA trim_switch

* estimated wire loads outside the drawn array
* the array's own wiring comes with its extraction; these cover the runs from
* its edge pins to the comparator, the sampling switches and the calibration ties
XWTOPP TOP_P VSSA cparasitic c=10f
XWX1P X1_P VSSA cparasitic c=3f
XWX2P X2_P VSSA cparasitic c=3f
XWTOPN TOP_N VSSA cparasitic c=10f
XWX1N X1_N VSSA cparasitic c=3f
XWX2N X2_N VSSA cparasitic c=3f
.ends sar_core
