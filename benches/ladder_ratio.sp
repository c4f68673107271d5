Gruldo ladder ratio

* Drive vout through the regulator's source resistance, beside the on-chip load
Vout vout_source 0 1.2
Rsource vout_source vout 10
XCload vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1

Xladder vout 0 fb tap_rise tap_fall gruldo_ladder

* Load fb as the amplifier's input does through its normal-mode switch (about 112 fF at tt),
* and the power-good taps as the comparator's tap switches do
XCfb fb 0 sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 MF=1
XCrise tap_rise 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
XCfall tap_fall 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

.control
set num_threads=1
op
let setpoint = 0.6 * v(vout) / v(fb)
echo "setpoint = $&setpoint"
.endc
.end
