* ------------------------------------------------------------------------------
* boot_switch.spice   bootstrapped sampling switch with X1, X2 ties
* ------------------------------------------------------------------------------

.subckt boot_switch VIN TOP X1 X2 CS2 CS1 SAMPLE VDDA VSSA
* clock phases
XMPI SAMPLEB SAMPLE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMNI SAMPLEB SAMPLE VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* boot capacitor, 300 fF against about 40 fF on the gate node keeps Vgs near 0.88 VDDA
XCB CBT CBB cap_cmim w=14u l=14u

* precharge while off
* CBB to ground, CBT to VDDA; XMP3 turns itself off once the gate rises above VDDA
XMN2 CBB SAMPLEB VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP3 CBT GATE VDDA CBT sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* gate discharge
* XMN7 cascodes XMN4 so neither sees the boosted gate across it
XMN7 GATE VDDA GDIS VSSA sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN4 GDIS SAMPLEB VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* boost path
* XMP8 joins CBT to the gate once CTL is pulled to CBB; XMP5 holds it off while idle
XMP8 GATE CTL CBT CBT sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP5 CTL SAMPLE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN6 CTL SAMPLE CBB VSSA sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN9 CBB GATE VIN VSSA sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* sampling switches
* XMS sized for under 200 Ohm at 1.1 V input, ss_cold, with body effect
XMS VIN GATE TOP VSSA sg13_lv_nmos w=12u l=0.13u ng=4 as=1.2p ad=1.2p ps=15u pd=15u
* X1 and X2 ties only equalise the floating nodes, so small
XMX1 TOP GATE X1 VSSA sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMX2 TOP GATE X2 VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* input scaling
* H2 and H1 bottom plates follow VIN while sampling, so TOP keeps VIN(1 - 6 Cu/C_T);
* each sized to the top switch's RC, 12 um on 2.7 pF against 1 um on 160 fF and 0.5 um on 80 fF
XMC2 VIN GATE CS2 VSSA sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMC1 VIN GATE CS1 VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends boot_switch
