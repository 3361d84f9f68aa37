ALKIF bias bench
*------------------------------------------------------------------------------
* bias.sp   bias voltages and supply current of the bias cell
*------------------------------------------------------------------------------

xdut   vdd 0 ibias vbp vbn bias

*------------------------------------------------------------------------------
* Supplies and bench bias sink
*------------------------------------------------------------------------------

vdd    vdd   0 {vdd}
vddl   vddl  0 {vdd}

* 1 uA bench sink with 100 Mohm of output resistance and its cable
ibias  ibias 0 1u
rbias  ibias 0 100meg
cbias  ibias 0 1p

*------------------------------------------------------------------------------
* Loads: comparator tail and one-shot delays
*------------------------------------------------------------------------------

vinp   inp   0 0.45
vinn   inn   0 0.5
xcmp   vddl 0 inp inn vbp comp comparator
vcomp  compin 0 0
xone   vddl 0 compin vbn vbp rst spike oneshot

.nodeset v(xone.latch) = 0

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

.control
op
let vbp_v     = v(vbp)
let vbn_v     = v(vbn)
let supply_ua = -i(vdd) * 1e6
let load_ua   = -i(vddl) * 1e6
print vbp_v vbn_v supply_ua load_ua
.endc

.end
