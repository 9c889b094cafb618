* ------------------------------------------------------------------------------
* cs_release.spice   release timing of the input-scaling plates
* ------------------------------------------------------------------------------

* REL rises with SAMPLE and falls a delay after it, so the released drivers
* take their plates back only once the boosted gate has fallen and the top
* switch is open.
.subckt cs_release SAMPLE REL RELB VDDA VSSA

* delay line, four long-channel inverters, about 6 ns at every corner
XMP1 D1 SAMPLE VDDA VDDA sg13_lv_pmos w=0.3u l=2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN1 D1 SAMPLE VSSA VSSA sg13_lv_nmos w=0.15u l=2u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMP2 D2 D1 VDDA VDDA sg13_lv_pmos w=0.3u l=2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN2 D2 D1 VSSA VSSA sg13_lv_nmos w=0.15u l=2u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMP3 D3 D2 VDDA VDDA sg13_lv_pmos w=0.3u l=2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN3 D3 D2 VSSA VSSA sg13_lv_nmos w=0.15u l=2u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMP4 D4 D3 VDDA VDDA sg13_lv_pmos w=0.3u l=2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN4 D4 D3 VSSA VSSA sg13_lv_nmos w=0.15u l=2u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* RELB = NOR(SAMPLE, delayed SAMPLE)
XMP5 RN SAMPLE VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP6 RELB D4 RN VDDA sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN5 RELB SAMPLE VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN6 RELB D4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* REL
XMP7 REL RELB VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN7 REL RELB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends cs_release
