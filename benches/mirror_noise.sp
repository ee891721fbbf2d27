mirror_noise: current noise of one output mirror at full scale, and the ratio trim's share of it
.include ../spice/bretrim_inmirror.sp
.include ../spice/bretrim_outmirror.sp
.param vdd=1.8

* SUPPLIES AND REFERENCE
* IREF and the array's 256 units are ideal, so this is the mirror's own noise with
* the input mirror's: the array's units add theirs at the input, as at code 0.
VDD VDD 0 {vdd}
IREF IREF 0 16u
RREF IREF 0 20meg
VT0 T0 0 0
VT4 T4 0 {vdd}
XIM VDD 0 IREF T0 T0 T0 T0 T4 VBP VCP VRI bretrim_inmirror

* MIRROR AT FULL CURRENT, TRIM AT ITS MIDDLE CODE
VM0 M0 0 0
VM1 M1 0 {vdd}
IIN VDD IN DC 256u AC 1
XOM VDD 0 VBP VRI IN OUT M0 M0 M0 M0 M0 M0 M1 bretrim_outmirror

* PIN
* A noiseless 1 ohm sense resistor turns the pin's current noise into volts, A/rtHz
* read as V/rtHz.
RSENSE OUT PIN 1 noisy=0
VPIN PIN 0 1.5

.control
set num_threads=1
noise v(out,pin) iin dec 20 10 10meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata mirror_noise.txt all
.endc
.end
