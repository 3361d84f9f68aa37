ALKIF trim DAC bench
*------------------------------------------------------------------------------
* trim_dac.sp   Trim DAC levels, linearity, settling and reference current
*------------------------------------------------------------------------------

.param vref_v = 1.000
.param t_up   = 100n
.param t_down = 500n
.param edge   = 100p

xdut vdd 0 vref code5 code4 code3 code2 code1 code0 vth trim_dac

*------------------------------------------------------------------------------
* Supplies and reference
*------------------------------------------------------------------------------

vdd     vdd      0 {vdd}
vref    vref_src 0 {vref_v}
rvref   vref_src vref 100

*------------------------------------------------------------------------------
* Code bits
*------------------------------------------------------------------------------

vbit5 bit5 0 dc 0 pwl(0 0 {t_up} 0 {t_up+edge} {vdd} {t_down} {vdd} {t_down+edge} 0)
vbit4 bit4 0 dc 0 pwl(0 0 {t_up} 0 {t_up+edge} {vdd} {t_down} {vdd} {t_down+edge} 0)
vbit3 bit3 0 dc 0 pwl(0 0 {t_up} 0 {t_up+edge} {vdd} {t_down} {vdd} {t_down+edge} 0)
vbit2 bit2 0 dc 0 pwl(0 0 {t_up} 0 {t_up+edge} {vdd} {t_down} {vdd} {t_down+edge} 0)
vbit1 bit1 0 dc 0 pwl(0 0 {t_up} 0 {t_up+edge} {vdd} {t_down} {vdd} {t_down+edge} 0)
vbit0 bit0 0 dc 0 pwl(0 0 {t_up} 0 {t_up+edge} {vdd} {t_down} {vdd} {t_down+edge} 0)

* Standard-cell buffer output resistance
rbit5 bit5 code5 1k
rbit4 bit4 code4 1k
rbit3 bit3 code3 1k
rbit2 bit2 code2 1k
rbit1 bit1 code1 1k
rbit0 bit0 code0 1k

*------------------------------------------------------------------------------
* Load
*------------------------------------------------------------------------------

cload vth 0 50f

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

.control
set noaskquit
save vth vref vdd xdut.tap0 xdut.tap1 xdut.tap2 xdut.tap3 xdut.tap4 xdut.tap5 xdut.tap6 xdut.tap7
+ xdut.tap8 xdut.tap9 xdut.tap10 xdut.tap11 xdut.tap12 xdut.tap13 xdut.tap14 xdut.tap15
+ xdut.tap16 xdut.tap17 xdut.tap18 xdut.tap19 xdut.tap20 xdut.tap21 xdut.tap22 xdut.tap23
+ xdut.tap24 xdut.tap25 xdut.tap26 xdut.tap27 xdut.tap28 xdut.tap29 xdut.tap30 xdut.tap31
+ xdut.tap32 xdut.tap33 xdut.tap34 xdut.tap35 xdut.tap36 xdut.tap37 xdut.tap38 xdut.tap39
+ xdut.tap40 xdut.tap41 xdut.tap42 xdut.tap43 xdut.tap44 xdut.tap45 xdut.tap46 xdut.tap47
+ xdut.tap48 xdut.tap49 xdut.tap50 xdut.tap51 xdut.tap52 xdut.tap53 xdut.tap54 xdut.tap55
+ xdut.tap56 xdut.tap57 xdut.tap58 xdut.tap59 xdut.tap60 xdut.tap61 xdut.tap62 xdut.tap63
+ vref#branch

* Code sweep
op
setplot const
let supply = op1.v(vdd)
let levels = vector(64)
let taps   = vector(64)
let vrefs  = vector(64)
let iref   = vector(64)
let code   = 0
while code lt 64
  let bits   = code
  let weight = 32
  foreach bit 5 4 3 2 1 0
    if bits ge weight
      alter vbit$bit dc = $&supply
      let const.bits = const.bits - const.weight
    else
      alter vbit$bit dc = 0
    end
    let const.weight = const.weight / 2
  end
  op
  let const.levels[const.code] = v(vth)
  let const.taps[const.code]   = v(xdut.tap$&code)
  let const.vrefs[const.code]  = v(vref)
  let const.iref[const.code]   = -i(vref)
  let const.code = const.code + 1
end
setplot const

* Linearity against the end-point line
let lsb       = (levels[63] - levels[0]) / 63
let steps     = levels[1,63] - levels[0,62]
let dnl       = steps / lsb - 1
let ideal     = levels[0] + lsb * vector(64)
let inl       = (levels - ideal) / lsb
let leak      = levels - taps
let expected  = vrefs * (96 + vector(64)) / 256

let vth_code0_v      = levels[0]
let vth_code32_v     = levels[32]
let vth_code63_v     = levels[63]
let dnl_worst_lsb    = vecmax(abs(dnl))
let inl_worst_lsb    = vecmax(abs(inl))
let monotonic        = vecmin(steps) gt 0
let error_worst_mv   = vecmax(abs(levels - expected)) * 1e3
let leak_worst_mv    = vecmax(abs(leak)) * 1e3
let iref_ua          = vecmax(iref) * 1e6
print vth_code0_v vth_code32_v vth_code63_v dnl_worst_lsb inl_worst_lsb monotonic
print leak_worst_mv error_worst_mv iref_ua

* Full-scale steps, windows from t_up and t_down
foreach bit 5 4 3 2 1 0
  alter vbit$bit dc = 0
end
tran 0.5n 900n
let half_lsb  = const.lsb / 2
let window_up = (time gt 100n) * (time lt 500n)
let window_dn = time gt 500n
let late_up   = window_up * (abs(v(vth) - const.levels[63]) gt half_lsb) * (time - 100n)
let late_dn   = window_dn * (abs(v(vth) - const.levels[0]) gt half_lsb) * (time - 500n)
let settle_up_ns   = vecmax(late_up) * 1e9
let settle_down_ns = vecmax(late_dn) * 1e9
let settle_ns      = max(settle_up_ns, settle_down_ns)
print settle_up_ns settle_down_ns settle_ns
.endc

.end
