stability_avg: loop gains of the drawn averager in its four switch states
*******************************************************************************
* stability_avg.spice    Averager loop gains, extracted, double injection
*******************************************************************************

.option num_threads=1
.csparam vdd_v = {vdd}

*==============================================================================
* Supply, reference and bias
*==============================================================================

* The averager has its own supply, so that idd_ua is its current alone.
vdd    vdd    0  {vdd}
vdda   vdda   0  {vdd}
iref   vdd    iref 10u
rref   vdd    iref 10Meg

xbias  iref ib_gain ib_avg vcm_gain vcm_avg vdd 0 vbn_ref ib_ptat bias_gen

*==============================================================================
* Switch controls through the channel's drivers
*==============================================================================

* Logic levels, set per switch state in the analyses
vs1e   s1e    0  0
vs1    s1     0  0
vs2    s2     0  0
vachop achop  0  0
vdump  dump   0  0

xd_s1e     s1e gs1e gs1e_b vdd 0 driver
xi_s1e     s1e s1e_n vdd 0 inverter
xd_s1ed    s1e_n gs1ed_b gs1ed vdd 0 driver
xd_s1      s1 gs1 gs1_b vdd 0 driver
xd_s2      s2 gs2 gs2_b vdd 0 driver
xi_achop   achop achop_n vdd 0 inverter
xd_achop_x achop gachop_x gachop_x_b vdd 0 driver
xd_achop_s achop_n gachop_s gachop_s_b vdd 0 driver
xi_dump    dump dump_n vdd 0 inverter
xd_dump    dump gdump gdump_b vdd 0 driver
xd_hold    dump_n ghold ghold_b vdd 0 driver

*==============================================================================
* Extracted averager, opened at the OTA outputs
*==============================================================================

* The copy has the drains of the output cascodes on amp_p and amp_n, so
* every load of the OTA outputs (output chopper, CMFB sensing capacitors,
* their wiring) stays on oa_p and oa_n. The core outputs sit at vcm_gain.
xavg vcm_gain vcm_gain outp outn gs1e gs1e_b gs1ed gs1ed_b gs1 gs1_b gs2 gs2_b
+ gachop_s gachop_s_b gachop_x gachop_x_b gdump gdump_b ghold ghold_b ib_avg vcm_avg vdda 0
+ amp_p oa_p amp_n oa_n vgp vgn vctrl vbn_ota averager_open

* output load, 2 pF a side as in the channel benches
.param cload=2p
cloadp outp   0  {cload}
cloadn outn   0  {cload}

* Series voltage and shunt current injection on each side, the load side
* on the positive terminal
vbp    oa_p   amp_p dc 0 ac 0
ibp    0      oa_p  dc 0 ac 0
vbn    oa_n   amp_n dc 0 ac 0
ibn    0      oa_n  dc 0 ac 0

*==============================================================================
* DC ties of the floating nodes
*==============================================================================

* Ci has no DC path outside the dump, so each virtual ground is tied to its
* own output through 1 TH, the level that the dump leaves, which leaves the
* loop untouched above 1 Hz.
ltp    vgp    outp  1T
ltn    vgn    outn  1T

* With the CMFB switches open vctrl has no DC path either. It is tied
* through 1 TH to the level that the clocked CMFB settles to, vbn plus the
* output common-mode error. The 0.3 V floor keeps the solver out of a
* false state in which vctrl goes negative.
bk     k      0  v = max(0.3, v(vbn_ota) + 0.5*(v(oa_p) + v(oa_n)) - v(vcm_avg))
lk     vctrl  k  1T

* Made by make averager-extraction from the merged extraction
.include $ROOT/build/merged/averager_open.spice

*==============================================================================
* Analyses
*==============================================================================

* Four switch states with achop straight: hold (every switch open, Ci in
* feedback through the hold switches), sample (s1 and s1e, the CMFB
* capacitors across its sensing capacitors), transfer (s2, Cs on the
* virtual grounds) and dump (s1, s1e and dump, unity feedback). Each loop
* takes a voltage and a current injection, which tools/loop_margin.tcl
* combines.
.control
set noaskquit
save v(amp_p) v(amp_n) v(oa_p) v(oa_n) v(outp) v(outn) v(vctrl) v(vbn_ota) i(vbp) i(vbn)
+ i(vdda) v(xavg.xota_tail)

* operating point in hold
op
let idd_ua = -i(vdda)*1e6
let tail_v = v(xavg.xota_tail)
let ocm_v  = 0.5*(v(outp) + v(outn))
print idd_ua tail_v ocm_v

foreach config 0 1 2 3
  alter vs1e dc = 0
  alter vs1 dc = 0
  alter vs2 dc = 0
  alter vdump dc = 0
  set name = hold
  if $config = 1
    set name = sample
    alter vs1e dc = $&vdd_v
    alter vs1 dc = $&vdd_v
  end
  if $config = 2
    set name = transfer
    alter vs2 dc = $&vdd_v
  end
  if $config = 3
    set name = dump
    alter vs1e dc = $&vdd_v
    alter vs1 dc = $&vdd_v
    alter vdump dc = $&vdd_v
  end

  * differential, then common mode in the two states of the CMFB
  * capacitors
  set signs = ( -1 1 )
  if $config > 1
    set signs = ( -1 )
  end
  foreach sign $signs
    set mode = dm
    if $sign = 1
      set mode = cm
    end

    * voltage injection
    alter vbp acmag = 1
    alter vbn acmag = $sign
    ac dec 20 1k 1g
    let tv = -(v(amp_p) + $sign*v(amp_n))/(v(oa_p) + $sign*v(oa_n))
    set voltage_plot = $curplot
    alter vbp acmag = 0
    alter vbn acmag = 0

    * current injection, 1 A a side
    alter ibp acmag = 1
    alter ibn acmag = $sign
    ac dec 20 1k 1g
    let iret = -(i(vbp) + $sign*i(vbn))/2
    let tv = {$voltage_plot}.tv
    wrdata loop_{$name}_{$mode}.txt tv iret
    alter ibp acmag = 0
    alter ibn acmag = 0
  end
end
.endc

.end
