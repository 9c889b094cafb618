* ------------------------------------------------------------------------------
* trim_bias.spice   off-plate bias and tie enable of the trim banks
* ------------------------------------------------------------------------------

.subckt trim_bias VREF SAMPLE CAL VB TIEB VDDA VSSA
* tie enable, low while the array samples
XMP1 TIEN1 SAMPLE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP2 TIEB CAL TIEN1 VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN1 TIEB SAMPLE VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN2 TIEB CAL VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* off-plate bias, 0.4 VREF
* taken from VREF because the plates' swing in calibration scales with VREF;
* five 20 kOhm units leave 24 kOhm, which recharges every off plate of both
* banks (about 0.9 pF) within 25 ns, so no decoupling is needed. The string
* draws its 10 uA only while the plates are tied.
XMEN RTOP TIEB VREF VREF sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR1 RTOP RB1 VSSA rhigh w=0.5u l=7.1u
XR2 RB1 RB2 VSSA rhigh w=0.5u l=7.1u
XR3 RB2 VB VSSA rhigh w=0.5u l=7.1u
XR4 VB RB4 VSSA rhigh w=0.5u l=7.1u
XR5 RB4 VSSA VSSA rhigh w=0.5u l=7.1u
.ends trim_bias
