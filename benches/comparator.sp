ALKIF comparator bench
*------------------------------------------------------------------------------
* comparator.sp   ramp delay, supply and tail headroom of the comparator
*------------------------------------------------------------------------------

.option method=gear

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

* VBP comes from a copy of the bias cell's diode, so that the drawn
* comparator's own configuration needs no other block.
vdd      vdd      0  {vdd}
vddb     vddb     0  {vdd}
vddl     vddl     0  {vdd}
vhalf    half     0  {vdd/2}
ibias    vbp      0  1u
xdiode   vbp vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* Comparator and load
*------------------------------------------------------------------------------

* INP stands for VMEM, INN for a string tap
vinp     inp      ramp  0
vramp    ramp     0  pwl(0 0 1 0)
vth      thsrc    0  0.5
rth      thsrc    inn   30k
xcmp     vdd 0 inp inn vbp comp comparator

* One-shot set input: a kit NAND2 with its other input high
xload    comp vddl 0 0 vddl vddl compb sky130_fd_sc_hd__nand2_1

*------------------------------------------------------------------------------
* Tail replica
*------------------------------------------------------------------------------

* One P unit at the tail's own current density and V_SD gives V_DSAT.
vddr     vddr     0  {vdd}
vrep     drep     0  1
xrep     drep vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control

let lag_worst = 0
let supply_worst = 0
let cin_worst = 0
let margin_least = 1e6

foreach level 375m 500m 621m

*------------------------------------------------------------------------------
* Static trip level
*------------------------------------------------------------------------------

  alter vth dc = $level
  let low = $level - 0.1
  let high = $level + 0.1
  dc vinp $&low $&high 0.0001
  meas dc vtrip when v(comp)=v(half) rise=1
  let offset = (vtrip - $level) * 1000
  echo "offset_{$level}_mv = $&offset"
  set trip = "$&vtrip"

*------------------------------------------------------------------------------
* Tail headroom with the pair balanced
*------------------------------------------------------------------------------

  alter vinp dc = $level
  op
  let vsd = v(vdd) - v(xcmp.tail)
  let vtail = v(xcmp.tail)
  set sourcedrain = "$&vsd"
  alter vrep dc = $&vtail
  op
  let vdsat = abs(@m.xrep.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin = ($sourcedrain - vdsat) * 1000
  echo "tail_margin_{$level}_mv = $&margin"
  if margin < margin_least
    let margin_least = margin
  end

*------------------------------------------------------------------------------
* Ramps from 0 V at the slopes of 100 nA, 2 uA and 5 uA on 2 pF
*------------------------------------------------------------------------------

* Each ramp runs 50 mV past the threshold, beyond the largest trip offset of
* the crossings (+32 mV at fs, 85 C, 1.62 V).

  foreach rate 100n 2u 5u
    let slope = $rate / 2p
    let tpeak = 10n + ($level + 0.05) / slope
    let tdrop = tpeak + 100n
    let tzero = tdrop + 1n
    let tstop = tzero + 200n
    let vpeak = $level + 0.05
    let tkick = tzero + 150n
    set peak = "$&tpeak"
    set drop = "$&tdrop"
    set kick = "$&tkick"
    alter vinp dc = 0
    alter @vramp[pwl] = [ 0 0 10n 0 $&tpeak $&vpeak $&tdrop $&vpeak $&tzero 0 ]
    tran 0.5n $&tstop 0 0.5n
    meas tran tcross when v(inp)=$trip rise=1
    meas tran tout when v(comp)=v(half) rise=1
    let delay = (tout - tcross) * 1e9
    echo "delay_{$rate}_{$level}_ns = $&delay"
    if delay > lag_worst
      let lag_worst = delay
    end
    if $rate = 2u
      meas tran tlow when v(inp)=0.1 rise=1
      meas tran thigh when v(inp)=0.35 rise=1
      meas tran qin integ i(vinp) from=tlow to=thigh
      let cin = abs(qin) / 0.25 * 1e15
      echo "cin_{$level}_ff = $&cin"
      if cin > cin_worst
        let cin_worst = cin
      end
      meas tran iidle avg i(vdd) from=20n to=tcross
      meas tran ion avg i(vdd) from=$peak to=$drop
      let supply = -iidle * 1e6
      let supply_on = -ion * 1e6
      echo "supply_{$level}_ua = $&supply"
      echo "supply_on_{$level}_ua = $&supply_on"
      if supply > supply_worst
        let supply_worst = supply
      end
    end
    if $rate = 5u
      meas tran vkick find v(inn) at=$kick
      let settle = abs(vkick - $level) * 1000
      echo "inn_error_150ns_{$level}_mv = $&settle"
    end
  end
end

* worst of the three levels
echo "lag_ns = $&lag_worst"
echo "supply_ua = $&supply_worst"
echo "tail_margin_mv = $&margin_least"
echo "cin_ff = $&cin_worst"
.endc

.end
