comparator bench: decision time, input capacitance in both phases, tail headroom, offset trim, current
* ==============================================================================
* comparator.sp   comparator and bias testbench at one corner
* ==============================================================================

.include spice/comparator.spice
.include spice/bias.spice

.option method=gear reltol=1e-4

.param tclk  = 62.5n
.param thigh = 31.1n
.param tedge = 100p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Separate sources so that each current can be read on its own.

vdda   vdda   0 {vdd}
vbias  vddb   0 {vdd}
vcin   vddc   0 {vdd}
vdig   vddd   0 {vdd}

xbias  ibias  vddb 0 bias

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* First rising edge of CLK at 5 ns, then every 62.5 ns, high for half a period.

vck    ck0 0 pulse(0 {vdd} 5n {tedge} {tedge} {thigh} {tclk})

xck1n  ck1  ck0  0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xck1p  ck1  ck0  vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
xck2n  clk  ck1  0    0    sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
xck2p  clk  ck1  vddd vddd sg13_lv_pmos w=2u   l=0.13u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* seq is the 1 mV test pattern in mV, one value per cycle and changed early in
* the reset phase. The offset search sets seqgain to 0 and drives vsearch.

vseq    seq     0 pwl(0 -1  40n -1  40.1n 1  102.5n 1  102.6n -1  165n -1  165.1n 1)
vseqg   seqgain 0 dc 1
vsearch search  0 dc 0

bsp    sp  0 v = {vcm} + 0.5*(1m*v(seq)*v(seqgain) + v(search))
bsn    sn  0 v = {vcm} - 0.5*(1m*v(seq)*v(seqgain) + v(search))
rinp   sp  inp 500
rinn   sn  inn 500
ctopp  inp 0   3.5p
ctopn  inn 0   3.5p

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------

vos5   os5s 0 dc {vdd}
vos4   os4s 0 dc 0
vos3   os3s 0 dc 0
vos2   os2s 0 dc 0
vos1   os1s 0 dc 0
vos0   os0s 0 dc 0
ros5   os5s os5 1k
ros4   os4s os4 1k
ros3   os3s os3 1k
ros2   os2s os2 1k
ros1   os1s os1 1k
ros0   os0s os0 1k

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

xdut   inp inn clk os5 os4 os3 os2 os1 os0 ibias outp outn vdda 0 comparator

xlpn   loadp outp 0    0    sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xlpp   loadp outp vddd vddd sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xlnn   loadn outn 0    0    sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xlnp   loadn outn vddd vddd sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* ------------------------------------------------------------------------------
* Input capacitance copy
* ------------------------------------------------------------------------------
* A second comparator with INP driven through 100 ohm steps by 5 mV at 12 ns
* into the second evaluation phase, after its latch has settled. The charge
* drawn over the next 15 ns includes the preamp's Miller charge. A second 5 mV
* step comes with the falling clock, as the DAC moves while the latch resets.
* The reset kickback draws charge of its own, so the same window of the first
* reset phase, which has no step, is subtracted.

vcinp  cps 0 pwl(0 {vcm} 79.5n {vcm} 79.6n {vcm+5m} 98.7n {vcm+5m} 98.8n {vcm+10m})
vcinn  cns 0 dc {vcm}
rcinp  cps cinp 100
rcinn  cns cinn 100

xcck1n cck1 ck0  0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcck1p cck1 ck0  vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
xcck2n cclk cck1 0    0    sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
xcck2p cclk cck1 vddd vddd sg13_lv_pmos w=2u   l=0.13u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u

xcin   cinp cinn cclk os5 os4 os3 os2 os1 os0 ibias coutp coutn vddc 0 comparator

.control
set num_threads=1

* ==============================================================================
* Transient at 16 MHz
* ==============================================================================

tran 20p 260n

* Decision time
* CLK rises at 67.5 ns (+1 mV, OUTP rises), 130 ns (-1 mV, OUTN rises) and
* 192.5 ns (+1 mV). Measure output goes to /dev/null because signoff reads
* every "name = value" line as a figure.
let half = v(vdda)[0]/2
meas tran tc1 when v(clk)=half rise=2 > /dev/null
meas tran tp1 when v(outp)=half rise=1 from=67n > /dev/null
meas tran tc2 when v(clk)=half rise=3 > /dev/null
meas tran tn2 when v(outn)=half rise=1 from=129n > /dev/null
meas tran tc3 when v(clk)=half rise=4 > /dev/null
meas tran tp3 when v(outp)=half rise=1 from=192n > /dev/null
let t_dec_ns = 1e9*max(max(tp1 - tc1, tn2 - tc2), tp3 - tc3)

* Input capacitance
meas tran qcin integ i(vcinp) from=79.4n to=94.5n > /dev/null
let cin_ff = -1e15*qcin/5m
meas tran qrst integ i(vcinp) from=98.7n to=113.8n > /dev/null
meas tran qref integ i(vcinp) from=36.2n to=51.3n > /dev/null
let cin_reset_ff = -1e15*(qrst - qref)/5m

* Tail headroom, late in a reset phase with the inputs at 0.6 V +- 0.5 mV
meas tran tail_v avg v(xdut.tail) from=115n to=128n > /dev/null
let tail_vds_v = tail_v

* Currents
* The reset-phase current is static: preamp, trim DAC and trim reference.
meas tran iq avg i(vdda) from=115n to=128n > /dev/null
meas tran idut avg i(vdda) from=67.5n to=255n > /dev/null
meas tran ibs avg i(vbias) from=67.5n to=255n > /dev/null
let i_preamp_ua = -1e6*iq
let i_total_ua = -1e6*(idut + ibs)

echo "t_dec_ns = $&t_dec_ns"
echo "cin_ff = $&cin_ff"
echo "cin_reset_ff = $&cin_reset_ff"
echo "tail_vds_v = $&tail_vds_v"
echo "i_preamp_ua = $&i_preamp_ua"
echo "i_total_ua = $&i_total_ua"

let vsup = v(vdda)[0]
set supply = "$&vsup"

* ==============================================================================
* Offset trim
* ==============================================================================
* For each code the decision threshold is searched on the input difference.
* Two operating points of the preamp give a first guess, then the decision
* itself is bracketed and bisected with one evaluation per run. Only the
* codes named in the list are run, to keep the deck near three minutes.

alter vseqg dc = 0
alter vcin dc = 0
destroy all

foreach code 0 1 31 32 33 62 63
  let bits = $code
  let b5 = floor(bits/32)
  let b4 = floor(bits/16) - 2*floor(bits/32)
  let b3 = floor(bits/8) - 2*floor(bits/16)
  let b2 = floor(bits/4) - 2*floor(bits/8)
  let b1 = floor(bits/2) - 2*floor(bits/4)
  let b0 = bits - 2*floor(bits/2)
  let v5 = $supply*b5
  let v4 = $supply*b4
  let v3 = $supply*b3
  let v2 = $supply*b2
  let v1 = $supply*b1
  let v0 = $supply*b0
  alter vos5 dc = $&v5
  alter vos4 dc = $&v4
  alter vos3 dc = $&v3
  alter vos2 dc = $&v2
  alter vos1 dc = $&v1
  alter vos0 dc = $&v0

  * first guess from the preamp
  alter vsearch dc = 0
  op
  let d0v = v(xdut.pp)-v(xdut.pm)
  set d0 = "$&d0v"
  alter vsearch dc = 2m
  op
  let d1v = v(xdut.pp)-v(xdut.pm)
  let guess = -$d0*2m/(d1v - $d0)
  let lo = guess - 0.3m
  let hi = guess + 0.3m
  set lo = "$&lo"
  set hi = "$&hi"
  destroy all

  * bracket
  let widen = 0
  set ok = 0
  while $ok = 0
    alter vsearch dc = $lo
    tran 20p 15n
    let dlo = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
    set dlo = "$&dlo"
    alter vsearch dc = $hi
    tran 20p 15n
    let dhi = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
    if ($dlo < 0) & (dhi > 0)
      set ok = 1
    else
      let lo = $lo - 1m
      let hi = $hi + 1m
      set lo = "$&lo"
      set hi = "$&hi"
    end
    destroy all
    let widen = widen + 1
    if widen > 4
      echo "error: no decision bracket at code $code"
      quit 1
    end
  end

  * bisection
  repeat 5
    let mid = ($lo + $hi)/2
    alter vsearch dc = $&mid
    set mid = "$&mid"
    tran 20p 15n
    let d = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
    if abs(d) < $supply/2
      echo "error: no decision at code $code"
      quit 1
    end
    if d > 0
      set hi = "$mid"
    else
      set lo = "$mid"
    end
    destroy all
  end
  let th = ($lo + $hi)/2
  set th$code = "$&th"
end

* Input-referred trim relative to code 32, positive towards OUTP = 1
let os0  = -1e3*($th0  - $th32)
let os1  = -1e3*($th1  - $th32)
let os31 = -1e3*($th31 - $th32)
let os33 = -1e3*($th33 - $th32)
let os62 = -1e3*($th62 - $th32)
let os63 = -1e3*($th63 - $th32)
let os_range_lo_mv = os0
let os_range_hi_mv = os63
let os_step_mv = max(max(max(os1 - os0, 0 - os31), os33), os63 - os62)
let os_step_min_mv = min(min(min(os1 - os0, 0 - os31), os33), os63 - os62)
echo "os_range_lo_mv = $&os_range_lo_mv"
echo "os_range_hi_mv = $&os_range_hi_mv"
echo "os_step_mv = $&os_step_mv"
echo "os_step_min_mv = $&os_step_min_mv"
.endc

.end
