*------------------------------------------------------------------------------
* fixture.spice   Neuron with its bench sources and loads
*------------------------------------------------------------------------------
* Each bench adds its supplies vdd and vddl, its reference vrefs and bias
* sink ibias, its pixel sink ipix (node iin), and drives the logic-side
* nodes cal_d, code5_d .. code0_d, weight1_d, weight0_d and leak2_d .. leak0_d.

.param vref = 1.0
.param ical = 2u

* reference source resistance
rref   vrefs vref 100

* column line and calibration line
cpix   iin   0 1p
ical   ical  0 {ical}
ccal   ical  0 0.2p

* logic outputs through kit buffers
xbcal  cal_d   0 0 vddl vddl cal   sky130_fd_sc_hd__buf_2
xbc5   code5_d 0 0 vddl vddl code5 sky130_fd_sc_hd__buf_2
xbc4   code4_d 0 0 vddl vddl code4 sky130_fd_sc_hd__buf_2
xbc3   code3_d 0 0 vddl vddl code3 sky130_fd_sc_hd__buf_2
xbc2   code2_d 0 0 vddl vddl code2 sky130_fd_sc_hd__buf_2
xbc1   code1_d 0 0 vddl vddl code1 sky130_fd_sc_hd__buf_2
xbc0   code0_d 0 0 vddl vddl code0 sky130_fd_sc_hd__buf_2
xbw1   weight1_d 0 0 vddl vddl weight1 sky130_fd_sc_hd__buf_2
xbw0   weight0_d 0 0 vddl vddl weight0 sky130_fd_sc_hd__buf_2
xbl2   leak2_d   0 0 vddl vddl leak2   sky130_fd_sc_hd__buf_2
xbl1   leak1_d   0 0 vddl vddl leak1   sky130_fd_sc_hd__buf_2
xbl0   leak0_d   0 0 vddl vddl leak0   sky130_fd_sc_hd__buf_2

* neuron
xdut   vdd 0 vref ibias iin ical cal code5 code4 code3 code2 code1 code0
+      weight1 weight0 leak2 leak1 leak0 spike alkif_neuron

* spike load
xload  spike 0 0 vddl vddl spike_b sky130_fd_sc_hd__inv_1

* one-shot latch cleared at the start, as a supply ramp leaves it. The
* operating point can otherwise settle at the latch's unstable mid-rail
* balance, which a noiseless transient never leaves.
.ic v(xdut.xoneshot.latch) = 0
