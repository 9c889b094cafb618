* ==============================================================================
* comparator.spice   preamp, StrongARM latch, hold latch, offset trim
* ==============================================================================

.subckt comparator INP INN CLK OS5 OS4 OS3 OS2 OS1 OS0 IBIAS OUTP OUTN VDDA VSSA

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------
* PM is the drain of the INP device, so it falls when INP rises.

xmtail  TAIL  IBIAS VSSA VSSA sg13_lv_nmos w=16u l=2u ng=8 as=4.64p ad=4.64p ps=32.58u pd=32.58u $ 8 fingers of the bias diode
xminp   PM    INP   TAIL VSSA sg13_lv_nmos w=6u l=1u as=1.74p ad=1.74p ps=12.58u pd=12.58u $ offset against input capacitance
xminn   PP    INN   TAIL VSSA sg13_lv_nmos w=6u l=1u as=1.74p ad=1.74p ps=12.58u pd=12.58u $ offset against input capacitance
xrloadp VDDA  PM    VSSA  rhigh w=2u l=51u                                         $ tracks the bias resistor
xrloadn VDDA  PP    VSSA  rhigh w=2u l=51u                                         $ tracks the bias resistor

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* LN falls when PP is above PM, that is when INP is above INN.

xmclk   SA    CLK   VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u     $ evaluate switch
xmsap   XN    PP    SA   VSSA sg13_lv_nmos w=4u l=0.3u as=1.16p ad=1.16p ps=8.58u pd=8.58u      $ latch offset over preamp gain
xmsan   XP    PM    SA   VSSA sg13_lv_nmos w=4u l=0.3u as=1.16p ad=1.16p ps=8.58u pd=8.58u      $ latch offset over preamp gain
xmcnn   LN    LP    XN   VSSA sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u     $ regeneration
xmcnp   LP    LN    XP   VSSA sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u     $ regeneration
xmcpn   LN    LP    VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u    $ regeneration
xmcpp   LP    LN    VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u    $ regeneration
xmrln   LN    CLK   VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ reset
xmrlp   LP    CLK   VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ reset
xmrxn   XN    CLK   VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ reset, clears memory
xmrxp   XP    CLK   VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ reset, clears memory

* About 300 fF on each of XN and XP stretches the latch's integration window from
* 12-32 ps to 0.5-1.7 ns, which filters the preamp's noise above a few hundred MHz
* and lowers the latch's own. It costs about 7 uA of reset charge at 1 MS/s.
xcxn    XN    VSSA  cap_cmim w=14.14u l=14.14u
xcxp    XP    VSSA  cap_cmim w=14.14u l=14.14u

* ------------------------------------------------------------------------------
* Hold latch
* ------------------------------------------------------------------------------
* LP and LN drive equal inverters so that the held state does not load one
* side more than the other, which gave the latch a memory of the last decision.
* The NOR pair holds while both inverter outputs are low during reset.

xmbln   LNB   LN    VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmblp   LNB   LN    VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmbpn   LPB   LP    VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmbpp   LPB   LP    VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

xmopa   OUTP  LPB   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmopb   OUTP  OUTN  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmopc   NOP   LPB   VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ series pair
xmopd   OUTP  OUTN  NOP  VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ series pair
xmona   OUTN  LNB   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmonb   OUTN  OUTP  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmonc   NON   LNB   VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ series pair
xmond   OUTN  OUTP  NON  VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ series pair

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------
* Every bit has a binary-weighted current sink on each preamp output, and the
* bit turns on the PM sink when set and the PP sink when clear. The trim thus
* spans -63 to +63 units in steps of 2. Both sinks stay connected so that PM
* and PP carry equal capacitance at every code, because the latch kickback
* turns any difference into offset. The reference leg uses rppd while the
* preamp current comes from rhigh. Their ratio falls with temperature and
* offsets the rise of the preamp's I/gm.

xrtref  VDDA  TREF  VSSA  rppd w=0.5u l=1100u                                      $ about 1.7 uA at tt
xmtref  TREF  TREF  VSSA VSSA sg13_lv_nmos w=30.5u l=4u ng=61 as=8.85p ad=8.85p ps=61.58u pd=61.58u $ 61 units, sets the trim step

* Sinks on PM, bit set
xmtp0   PM    GP0   VSSA VSSA sg13_lv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ 1 unit
xmtp1   PM    GP1   VSSA VSSA sg13_lv_nmos w=1u l=4u ng=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 2 units
xmtp2   PM    GP2   VSSA VSSA sg13_lv_nmos w=2u l=4u ng=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 4 units
xmtp3   PM    GP3   VSSA VSSA sg13_lv_nmos w=4u l=4u ng=8 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 8 units
xmtp4   PM    GP4   VSSA VSSA sg13_lv_nmos w=8u l=4u ng=16 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ 16 units
xmtp5   PM    GP5   VSSA VSSA sg13_lv_nmos w=16u l=4u ng=32 as=4.64p ad=4.64p ps=32.58u pd=32.58u $ 32 units

* Sinks on PP, bit clear
xmtn0   PP    GN0   VSSA VSSA sg13_lv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ 1 unit
xmtn1   PP    GN1   VSSA VSSA sg13_lv_nmos w=1u l=4u ng=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 2 units
xmtn2   PP    GN2   VSSA VSSA sg13_lv_nmos w=2u l=4u ng=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 4 units
xmtn3   PP    GN3   VSSA VSSA sg13_lv_nmos w=4u l=4u ng=8 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 8 units
xmtn4   PP    GN4   VSSA VSSA sg13_lv_nmos w=8u l=4u ng=16 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ 16 units
xmtn5   PP    GN5   VSSA VSSA sg13_lv_nmos w=16u l=4u ng=32 as=4.64p ad=4.64p ps=32.58u pd=32.58u $ 32 units

* Sink gate switches
xmgp0   GP0   OS0  TREF VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmzp0   GP0   OSB0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgn0   GN0   OSB0 TREF VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmzn0   GN0   OS0  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgp1   GP1   OS1  TREF VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmzp1   GP1   OSB1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgn1   GN1   OSB1 TREF VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmzn1   GN1   OS1  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgp2   GP2   OS2  TREF VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmzp2   GP2   OSB2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgn2   GN2   OSB2 TREF VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmzn2   GN2   OS2  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgp3   GP3   OS3  TREF VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmzp3   GP3   OSB3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgn3   GN3   OSB3 TREF VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmzn3   GN3   OS3  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgp4   GP4   OS4  TREF VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmzp4   GP4   OSB4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgn4   GN4   OSB4 TREF VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmzn4   GN4   OS4  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgp5   GP5   OS5  TREF VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmzp5   GP5   OSB5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgn5   GN5   OSB5 TREF VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmzn5   GN5   OS5  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* Code inverters
xmi0n   OSB0  OS0   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmi0p   OSB0  OS0   VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmi1n   OSB1  OS1   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmi1p   OSB1  OS1   VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmi2n   OSB2  OS2   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmi2p   OSB2  OS2   VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmi3n   OSB3  OS3   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmi3p   OSB3  OS3   VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmi4n   OSB4  OS4   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmi4p   OSB4  OS4   VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmi5n   OSB5  OS5   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmi5p   OSB5  OS5   VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

.ends comparator
