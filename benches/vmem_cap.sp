ALKIF VMEM node capacitance
*------------------------------------------------------------------------------
* vmem_cap.sp   Whole VMEM node's charge per volt at 2 uA
*------------------------------------------------------------------------------

.include ../spice/alkif_neuron.spice
.include fixture.spice
.include modes_default.spice

* supplies and references (vddl feeds the bench logic and loads only)
vdd    vdd   0 {vdd}
vddl   vddl  0 {vdd}
vrefs  vrefs 0 {vref}
ibias  ibias 0 1u

.param ipix = 2u

* pixel sink
ipix   iin 0 {ipix}

* Code 63 puts the trip near 0.62 V, so the neuron never fires on the way
* from 0.1 to 0.4 V.
vcal   cal_d   0 0
vc5    code5_d 0 {vdd}
vc4    code4_d 0 {vdd}
vc3    code3_d 0 {vdd}
vc2    code2_d 0 {vdd}
vc1    code1_d 0 {vdd}
vc0    code0_d 0 {vdd}

.ic v(xdut.vmem) = 0
.csparam ipix = {ipix}

.control
set noaskquit
save v(xdut.vmem) v(spike)
tran 0.1n 520n 0 0.25n
meas tran tlow  when v(xdut.vmem)=0.1 rise=1
meas tran thigh when v(xdut.vmem)=0.4 rise=1
meas tran spikes max v(spike)
let ramp = thigh - tlow
echo "ipix_a = $&ipix"
echo "ramp_s = $&ramp"
echo "ramp_dv_v = 0.3"
echo "spike_max_v = $&spikes"
.endc

.end
