* Budget run (design review R13): one 6.6 us decode transient with a 200 MHz carrier on the
* extracted scrfi_rx at ss_m40 (ss devices, high resistor and capacitor corners, -40 C), 0.5 ns
* maximum step. Run by `make budget` from build/budget/; the carrier is 0.2 V at the plate.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss

.include ../extracted/scrfi_rx.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.temp -40
.param atx=1.126
VDD vdd 0 3.3
VEN en 0 PWL(0 0 10n 0 10.5n 3.3)
X1 rx en wake vdd 0 scrfi_rx
XCC tx rx sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7
XCP rx 0 sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
VENV env 0 PWL(0.0000e+00 0 3.9950e-07 0 4.0000e-07 0 4.0050e-07 1 1.1000e-06 1 1.1005e-06 0 1.7000e-06 0 1.7005e-06 1 1.8000e-06 1 1.8005e-06 0 2.3000e-06 0 2.3005e-06 1 2.5000e-06 1 2.5005e-06 0 2.9000e-06 0 2.9005e-06 1 3.0000e-06 1 3.0005e-06 0 3.1000e-06 0 3.1005e-06 1 3.2000e-06 1 3.2005e-06 0 3.5000e-06 0 3.5005e-06 1 3.9000e-06 1 3.9005e-06 0 4.1000e-06 0 4.1005e-06 1 4.2000e-06 1 4.2005e-06 0 4.5000e-06 0 4.5005e-06 1 4.6000e-06 1 4.6005e-06 0 4.7000e-06 0 4.7005e-06 1 4.9000e-06 1 4.9005e-06 0 5.1000e-06 0 5.1005e-06 1 5.4000e-06 1 5.4005e-06 0 5.5000e-06 0 5.5005e-06 1 5.6000e-06 1 5.6005e-06 0 5.7000e-06 0 5.7005e-06 1 5.8000e-06 1 5.8005e-06 0 6.0000e-06 0 6.0005e-06 1 6.5000e-06 1 6.5005e-06 0 6.6000e-06 0 6.6005e-06 1 6.7000e-06 1 6.7005e-06 0 6.8005e-06 0 6.8010e-06 0)
BTX tx 0 V = atx*v(env)*sin(1.2566371e9*time)
.control
set num_threads=1
tran 0.5n 6.6u
wrdata decode_ss_m40.txt v(rx) v(x1.detp) v(x1.refp) v(x1.detn) v(x1.refn) v(x1.z) v(wake) v(x1.en2) v(env) i(vdd)
.endc
.end
