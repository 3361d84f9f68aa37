ALKIF trim DAC mismatch bench
*------------------------------------------------------------------------------
* trim_dac_matching.sp   threshold at every code, one mismatch draw
*------------------------------------------------------------------------------

.param mc_mm_switch=1
.param vref_v = 1.000

xdut vdd 0 vref code5 code4 code3 code2 code1 code0 vth trim_dac

*------------------------------------------------------------------------------
* Supplies and reference
*------------------------------------------------------------------------------

vdd     vdd      0 {vdd}
vref    vref_src 0 {vref_v}
rvref   vref_src vref 100

*------------------------------------------------------------------------------
* Code bits through buffer output resistance
*------------------------------------------------------------------------------

vbit5 bit5 0 0
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
rbit5 bit5 code5 1k
rbit4 bit4 code4 1k
rbit3 bit3 code3 1k
rbit2 bit2 code2 1k
rbit1 bit1 code1 1k
rbit0 bit0 code0 1k

cload vth 0 50f

*------------------------------------------------------------------------------
* Code sweep
*------------------------------------------------------------------------------

.control
save vth vdd
op
setplot const
let supply = op1.v(vdd)
let levels = vector(64)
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
  let const.code = const.code + 1
end
setplot const

let steps       = levels[1,63] - levels[0,62]
let monotonic   = vecmin(steps) gt 0
let step_min_mv = vecmin(steps) * 1e3
let step_max_mv = vecmax(steps) * 1e3
print monotonic step_min_mv step_max_mv
.endc

.end
