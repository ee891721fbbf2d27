array: deviation of the fifteen segment currents of the drawn unit array
.include ../spice/bretrim_inmirror.sp
.param vdd=1.8 vsrc=0.6

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
IREF IREF 0 16u
RREF IREF 0 20meg

* TRIM AT ITS DEFAULT CODE 16
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 0
VT4 T4 0 {vdd}
RT0 T0 TRIM0 1k
RT1 T1 TRIM1 1k
RT2 T2 TRIM2 1k
RT3 T3 TRIM3 1k
RT4 T4 TRIM4 1k

XIN VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBP VCP VRI bretrim_inmirror
XAR VDD 0 VBP VCP S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 B0 B1 B2 B3 B4 B5 SPARE bretrim_array

* SWITCH SOURCES
* Every group output is held near where an on switch holds it at tt (0.6 V, an estimate),
* each through 100 ohm and a zero-volt sense source.
VSRC NSRC 0 {vsrc}
VMS1 NSRC MS1 0
RMS1 MS1 S1 100
VMS2 NSRC MS2 0
RMS2 MS2 S2 100
VMS3 NSRC MS3 0
RMS3 MS3 S3 100
VMS4 NSRC MS4 0
RMS4 MS4 S4 100
VMS5 NSRC MS5 0
RMS5 MS5 S5 100
VMS6 NSRC MS6 0
RMS6 MS6 S6 100
VMS7 NSRC MS7 0
RMS7 MS7 S7 100
VMS8 NSRC MS8 0
RMS8 MS8 S8 100
VMS9 NSRC MS9 0
RMS9 MS9 S9 100
VMS10 NSRC MS10 0
RMS10 MS10 S10 100
VMS11 NSRC MS11 0
RMS11 MS11 S11 100
VMS12 NSRC MS12 0
RMS12 MS12 S12 100
VMS13 NSRC MS13 0
RMS13 MS13 S13 100
VMS14 NSRC MS14 0
RMS14 MS14 S14 100
VMS15 NSRC MS15 0
RMS15 MS15 S15 100
VMB0 NSRC MB0 0
RMB0 MB0 B0 100
VMB1 NSRC MB1 0
RMB1 MB1 B1 100
VMB2 NSRC MB2 0
RMB2 MB2 B2 100
VMB3 NSRC MB3 0
RMB3 MB3 B3 100
VMB4 NSRC MB4 0
RMB4 MB4 B4 100
VMB5 NSRC MB5 0
RMB5 MB5 B5 100
VMSPARE NSRC MSPARE 0
RMSPARE MSPARE SPARE 100

.control
op
* The sense sources see each group's current flowing into their negative side.
let total = 0
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let total = total + i(vms$j)
end
let mean = -total/15
let lsb = mean/64
let worst = 0
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let error = abs(i(vms$j) + mean)/lsb
  if error gt worst
    let worst = error
  end
end
let mean_ua = mean*1e6
echo "segment_mean_ua = $&mean_ua"
echo "segment_error_lsb = $&worst"
.endc
.end
