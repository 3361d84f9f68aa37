* ALKIF power: pin currents at 5 uA with the clock stopped
*------------------------------------------------------------------------------
* power.sp   Mean supply, reference and bias power
*------------------------------------------------------------------------------

.include ../spice/alkif_neuron.spice
.include fixture.spice
.include modes_default.spice

* supplies and references (vddl feeds the bench logic and loads only)
vdd    vdd   0 {vdd}
vddl   vddl  0 {vdd}
vrefs  vrefs 0 {vref}
ibias  ibias 0 1u

.param ipix = 5u

ipix   iin 0 {ipix}

* calibrated state, logic idle
vcal   cal_d   0 0
vc5    code5_d 0 {vdd}
vc4    code4_d 0 0
vc3    code3_d 0 0
vc2    code2_d 0 0
vc1    code1_d 0 0
vc0    code0_d 0 0

.ic v(xdut.vmem) = 0

.control
save i(vdd) i(vrefs) v(vref) v(spike)
tran 1n 2.6u

* ten periods at 5 MHz after the first spike
meas tran ivdd   avg i(vdd)   from=0.6u to=2.6u
meas tran ivref  avg i(vrefs) from=0.6u to=2.6u
meas tran vref_v avg v(vref)  from=0.6u to=2.6u
meas tran tfirst when v(spike)=0.9 rise=2
meas tran tlast  when v(spike)=0.9 rise=11

* The pixel current flows through the synapse input branch from VDD, so it is
* taken off. The bias current also comes from VDD and is counted there at the
* full supply. The parked 2 uA calibration sink stays in.
let vdd_ua   = (-ivdd) * 1e6
let vref_ua  = (-ivref) * 1e6
let total_uw = (vdd_ua - @ipix[dc] * 1e6) * @vdd[dc] + vref_ua * vref_v
echo "vdd_ua = $&vdd_ua"
echo "vref_ua = $&vref_ua"
let rate_mhz = 9 / (tlast - tfirst) * 1e-6
echo "rate_mhz = $&rate_mhz"
echo "total_uw = $&total_uw"
.endc
.end
