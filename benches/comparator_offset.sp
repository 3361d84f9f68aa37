ALKIF comparator offset bench
*------------------------------------------------------------------------------
* comparator_offset.sp   input offset at 0.5 V, one mismatch draw a run
*------------------------------------------------------------------------------

.param mc_mm_switch=1

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

vdd      vdd      0  {vdd}
vddb     vddb     0  {vdd}
vhalf    half     0  {vdd/2}
ibias    ibias    0  1u
xbias    vddb 0 ibias vbp vbn bias

*------------------------------------------------------------------------------
* Comparator at the mid threshold
*------------------------------------------------------------------------------

vinp     inp      0  0.5
vth      thsrc    0  0.5
rth      thsrc    inn   30k
xcmp     vdd 0 inp inn vbp comp comparator

.control
dc vinp 0.35 0.65 0.0001
meas dc vtrip when v(comp)=v(half) rise=1
let offset = (vtrip - 0.5) * 1000
echo "offset_mv = $&offset"
.endc

.end
