core bench: second trial at full scale with the MSB plate early and late
* ==============================================================================
* dac_skew.sp   charge lost on TOP under skew of the second-trial edges
* ==============================================================================

.include $ROOT/spice/sar_core.spice

.option method=gear reltol=1e-4

* level is the differential input, skew the MSB edge against the others
.param level = 1.0
.param skew  = 0
.param tsamp = 20n
.param topen = 255n
.param tone  = 317.5n
.param ttwo  = 380n
.param never = 1

* the high half drops its MSB: P for a positive input, N for a negative one
.param tdp10 = {level > 0 ? ttwo + skew : never}
.param tdn10 = {level > 0 ? never : ttwo + skew}

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vdda   vdda   0 {vdd}
vddd   vddd   0 {vdd}
vssa   vssa   0 0
vrefs  vrefs  0 {vref}
rref   vrefs  vref 10
cref   vref   0 1n

vsp    srcp 0 {vcm + level/2}
vsn    srcn 0 {vcm - level/2}
rinp   srcp vinp 50
rinn   srcn vinn 50

* ------------------------------------------------------------------------------
* Digital inputs, each a 100 ps source through two inverters
* ------------------------------------------------------------------------------

.subckt buf2 in out vddd vssa
xmp1 mid in  vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
xmn1 mid in  vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp2 out mid vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
xmn2 out mid vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends buf2

* sampling, then the first trial raises only L0 of N
vsample ssample 0 pwl(0 0 {tsamp} 0 {tsamp+0.1n} {vdd} {topen} {vdd} {topen+0.1n} 0)
vcal    scal    0 0
vcmpclk scmpclk 0 0

* H5 of both halves high while sampling
vdp10 sdp10 0 pwl(0 {vdd} {tdp10} {vdd} {tdp10+0.1n} 0)
vdn10 sdn10 0 pwl(0 {vdd} {tdn10} {vdd} {tdn10+0.1n} 0)

* second trial: H3 to L0 of P rise, H4 of N rises and its L0 falls back
vdp9  sdp9  0 0
vrise srise 0 pwl(0 0 {ttwo} 0 {ttwo+0.1n} {vdd})
vdp0  sdp0  0 0
vdn1  sdn1  0 pwl(0 0 {tone} 0 {tone+0.1n} {vdd} {ttwo} {vdd} {ttwo+0.1n} 0)
vlow  slow  0 0
vhigh shigh 0 {vdd}

xbsample ssample sample  vddd vssa buf2
xbcal    scal    cal     vddd vssa buf2
xbcmpclk scmpclk cmp_clk vddd vssa buf2
xbdp10   sdp10   dp10    vddd vssa buf2
xbdp9    sdp9    dp9     vddd vssa buf2
xbdp8    srise   dp8     vddd vssa buf2
xbdp7    srise   dp7     vddd vssa buf2
xbdp6    srise   dp6     vddd vssa buf2
xbdp5    srise   dp5     vddd vssa buf2
xbdp4    srise   dp4     vddd vssa buf2
xbdp3    srise   dp3     vddd vssa buf2
xbdp2    srise   dp2     vddd vssa buf2
xbdp1    srise   dp1     vddd vssa buf2
xbdp0    sdp0    dp0     vddd vssa buf2
xbdn10   sdn10   dn10    vddd vssa buf2
xbdn9    srise   dn9     vddd vssa buf2
xbdn8    slow    dn8     vddd vssa buf2
xbdn7    slow    dn7     vddd vssa buf2
xbdn6    slow    dn6     vddd vssa buf2
xbdn5    slow    dn5     vddd vssa buf2
xbdn4    slow    dn4     vddd vssa buf2
xbdn3    slow    dn3     vddd vssa buf2
xbdn2    slow    dn2     vddd vssa buf2
xbdn1    sdn1    dn1     vddd vssa buf2
xbdn0    slow    dn0     vddd vssa buf2

* trims at mid-code (16), offset trim at 32
xbhm4 shigh hm4 vddd vssa buf2
xbhm3 slow  hm3 vddd vssa buf2
xbhm2 slow  hm2 vddd vssa buf2
xbhm1 slow  hm1 vddd vssa buf2
xbhm0 slow  hm0 vddd vssa buf2
xbml4 shigh ml4 vddd vssa buf2
xbml3 slow  ml3 vddd vssa buf2
xbml2 slow  ml2 vddd vssa buf2
xbml1 slow  ml1 vddd vssa buf2
xbml0 slow  ml0 vddd vssa buf2
xbos5 shigh os5 vddd vssa buf2
xbos4 slow  os4 vddd vssa buf2
xbos3 slow  os3 vddd vssa buf2
xbos2 slow  os2 vddd vssa buf2
xbos1 slow  os1 vddd vssa buf2
xbos0 slow  os0 vddd vssa buf2

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------

xcore vinp vinn vref vdda vssa sample cal cmp_clk
+ dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ hm4 hm3 hm2 hm1 hm0 ml4 ml3 ml2 ml1 ml0 os5 os4 os3 os2 os1 os0
+ cmpp cmpn sar_core

.control
set num_threads=1
save v(xcore.top_p) v(xcore.top_n) v(vdda)

* ==============================================================================
* Six runs: both signs, MSB on time, 0.25 ns early and 0.25 ns late
* ==============================================================================
* The step of the held difference over the second trial is 256 LSB. A run
* whose TOP leaves the off range of a switch loses charge there, so its step
* differs from the on-time run's. Measure output goes to /dev/null because
* signoff reads every "name = value" line as a figure.

let lost = 0
let top_lo = 10
let top_hi = -10
let step_ref = 0
foreach lvl 1.0 -1.0
  foreach sk 0 -0.25n 0.25n
    alterparam level = $lvl
    alterparam skew = $sk
    reset
    tran 20p 420n 0 uic
    let diff = v(xcore.top_p) - v(xcore.top_n)
    meas tran before find diff at=379n > /dev/null
    meas tran after find diff at=410n > /dev/null
    meas tran pmin min v(xcore.top_p) from=256n to=420n > /dev/null
    meas tran nmin min v(xcore.top_n) from=256n to=420n > /dev/null
    meas tran pmax max v(xcore.top_p) from=256n to=420n > /dev/null
    meas tran nmax max v(xcore.top_n) from=256n to=420n > /dev/null
    let step = after - before
    if $sk = 0
      let step_ref = step
    else
      let loss = 256 * abs(step - step_ref) / abs(step_ref)
      if loss > lost
        let lost = loss
      end
    end
    if pmin < top_lo
      let top_lo = pmin
    end
    if nmin < top_lo
      let top_lo = nmin
    end
    if pmax > top_hi
      let top_hi = pmax
    end
    if nmax > top_hi
      let top_hi = nmax
    end
    echo "# level $lvl skew $sk step $&step lsb_step $&step_ref top $&pmin $&pmax $&nmin $&nmax"
  end
end

let charge_lost_lsb = lost
let skew_top_min_v = top_lo
let skew_top_over_vdda_v = top_hi - v(vdda)[0]
echo "charge_lost_lsb = $&charge_lost_lsb"
echo "skew_top_min_v = $&skew_top_min_v"
echo "skew_top_over_vdda_v = $&skew_top_over_vdda_v"
.endc

.end
