* ------------------------------------------------------------------------------
* cal_vcm.spice   calibration common mode and node ties
* ------------------------------------------------------------------------------

.subckt cal_vcm VREF CAL TOP_P X1_P X2_P TOP_N X1_N X2_N VDDA VSSA
* enable phases
XMPI CALB CAL VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMNI CALB CAL VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* divider, ten matched 1 kOhm units
* taps at 0.6 VREF for TOP and 0.4 VREF for X1, X2; 100 uA only while CAL is high.
* Disabled, every tap rises to VREF. Grounding them instead was reviewed and
* rejected: the off ties would then carry the whole swing of TOP and X in every
* conversion and leak up to 0.6 LSB at ff_hot.
XR1 VREF R1 VSSA rppd w=1u l=3.6u
XR2 R1 R2 VSSA rppd w=1u l=3.6u
XR3 R2 R3 VSSA rppd w=1u l=3.6u
XR4 R3 VCM VSSA rppd w=1u l=3.6u
XR5 VCM R5 VSSA rppd w=1u l=3.6u
XR6 R5 VCMX VSSA rppd w=1u l=3.6u
XR7 VCMX R7 VSSA rppd w=1u l=3.6u
XR8 R7 R8 VSSA rppd w=1u l=3.6u
XR9 R8 R9 VSSA rppd w=1u l=3.6u
XR10 R9 REN VSSA rppd w=1u l=3.6u
* enable switch, 40 Ohm against 10 kOhm moves VCM by about 2 mV
XMEN REN CAL VSSA VSSA sg13_lv_nmos w=10u l=0.13u ng=2 as=1.45p ad=1.45p ps=12.9u pd=12.9u

* top-plate ties
* transmission gates, because neither device alone conducts well at 0.6 V at ss_cold.
* The PMOS is twice its first size, since 8 um left the H-M code two off the
* optimum at ss_cold. Wider ties (a 24 um PMOS, or the NMOS doubled as well)
* leaked the DC levels at +-0.99 V one code further at ff_hot.
XMTNP TOP_P CAL VCM VSSA sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMTPP TOP_P CALB VCM VDDA sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=9.16u
XMTNN TOP_N CAL VCM VSSA sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMTPN TOP_N CALB VCM VDDA sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=9.16u

* floating-node ties
* NMOS only, because X1 and X2 rise above VDDA. The 0.4 VREF tap keeps the
* falling half of a boundary comparison above ground. 1 um measures 8.5 kOhm
* there at ss_cold, 4 ns on X1; a wider tie leaked 0.2 LSB out of the held X2
* at ff_hot
XMX1P X1_P CAL VCMX VSSA sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMX2P X2_P CAL VCMX VSSA sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMX1N X1_N CAL VCMX VSSA sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMX2N X2_N CAL VCMX VSSA sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends cal_vcm
