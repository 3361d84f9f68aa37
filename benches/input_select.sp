ALKIF input select bench
*------------------------------------------------------------------------------
* input_select.sp   off leakage and on drop of the input switches
*------------------------------------------------------------------------------

xdut   vdd 0 iin ical cal in input_select
xsyn   vdd 0 syn out weight1 weight0 synapse

*------------------------------------------------------------------------------
* Supply, synapse load and membrane stand-in
*------------------------------------------------------------------------------

vdd    vdd  0   {vdd}
vsyn   syn  in  0
vout   out  0   0.35

* weight 01 from a logic buffer
vweight1 weight1_drive 0 0
rweight1 weight1_drive weight1 1k
vweight0 weight0_drive 0 {vdd}
rweight0 weight0_drive weight0 1k

*------------------------------------------------------------------------------
* Pixel and calibration sinks on their lines
*------------------------------------------------------------------------------

vpix   iin  pixs 0
ipix   pixs 0    100n
cpix   iin  0    1p
vcal   ical cals 0
ical   cals 0    2u
ccal   ical 0    0.2p

* CAL from a logic buffer
vsel   seldrv 0 0
rsel   seldrv cal 1k

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

.control
* pixel selected: the synapse takes more or less than the pixel
op
let leak_pixel_na = (i(vsyn) - i(vpix)) * 1e9

* calibration selected, pixel parked
let supply = v(vdd)
alter vsel dc = $&supply
op
let leak_cal_na = (i(vsyn) - i(vcal)) * 1e9

* pixel path at 10 uA
alter vsel dc = 0
alter ipix dc = 10u
op
let drop_10u_mv = (v(in) - v(iin)) * 1e3

let leak_worst_na = max(abs(op1.leak_pixel_na), abs(op2.leak_cal_na))
print op1.leak_pixel_na op2.leak_cal_na leak_worst_na drop_10u_mv
.endc

.end
